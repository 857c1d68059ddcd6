# Smooth tone envelope and shorter records

To shorten the stopband, thd and psrr runs, the tones were brought in over 10 us by the integral of a Hann
window, so that the record could start at 15 us (stopband) and 16 us (thd) in place of 22 and 25 us. The psrr
ripple was tried the same way with 12 us of settling. Each short record was compared with the long one in single
runs at tt on the decks of commit 09dc3f4.

| Figure | Short record | Long record | Moved by |
|---|---|---|---|
| stopband gain at 1.0 MHz | -52.269 dB | -52.291 dB | 0.021 dB |
| stopband gain at 1.25 MHz | -64.116 dB | -64.033 dB | 0.083 dB |
| stopband gain at 1.75 MHz | -50.317 dB | -50.329 dB | 0.012 dB |
| stopband gain at 2.375 MHz | -50.416 dB | -50.407 dB | 0.009 dB |
| THD at 100 kHz | -79.17 dBc | -83.60 dBc | 4.4 dB |

Three stopband tones moved by more than 0.01 dB and THD by far more than 0.5 dB, so the short records were
dropped. PSRR moved by up to 16 dB in single mismatch samples with 12 us of settling, so that bench kept its
abrupt ripple and 20 us from the first change.

The envelope did its part. The error comes from the start of the run, not from the tones. Every supply, bias and
phase starts at once, and that step rings the high-Q pole of biquad_hq, which decays with a time constant of
Q / (pi f0), a few microseconds. In the short THD record the harmonics 3 to 7 all sat near -88 dBc, which is that
ringing leaking into the bins, not distortion. A smooth tone cannot take it out.

The fix is to keep the long records, with the tones switched on at once as before: stopband from 22 us in a
30 us run, thd from 25 us in a 35 us run, psrr from 20 us in a 30 us run. The cut in CPU time that the short
records were meant to give is not taken, and the README's run-time table gives what the long records cost.

Once the cause was found and the runs started from the quiescent filter (design-failure note on the cold-start
ring), the stopband deck took an envelope again, over 8 us by the integral of a Blackman window, and its record
now starts at 12.05 us. The thd and psrr decks keep their long records, for the reasons given in that note.
