# Shorter records with biquad_hq's ring fitted out

The fourth attempt at the run time of the sign-off (after the tone envelope, looser tolerances and a smooth
clock, in their own notes). The passband and hq_response tones sit at and near biquad_hq's pole, whose ring
(radius about 0.968 a clock period, a time constant of about 3 us) kept their records from 22 us in 30 us runs.
That ring is one decaying mode of a linear sampled-data filter, so a record that still carries it is the steady
state plus c z^n. filtertools.modefit fits the record once a clock period to the offset, each tone's cosine and
sine, and one complex pole with its amplitude (the pole refined by Levenberg-Marquardt from the matrix pencil's
guess and a few fixed ones, the linear terms solved at every step), and the post (`--modes 1`) and hq_response
take each tone's gain from that fit in place of the coherent DFT.

Runs: `signoff sim` of the working tree after commit 820755d, with each deck recording from 0 (passband, thd and
psrr from the quiescent filter, hq_response from its cold start as before), and the stopband deck with its
envelope cut from 8 to 4 us. Each figure below is the fit of an 80-sample record (100 for thd and psrr) from
the instant given, minus the coherent DFT of the same run's long record (passband and hq_response from
22.05 us, stopband from 12.05 us, thd from 25.05 us, psrr from 20.05 us).

| Bench, corner | Record from | Fitted minus long record |
|---|---|---|
| passband tt | 6.05 us | +0.0003, +0.0019, +0.0014, +0.0090 dB at 125, 250, 375, 500 kHz |
| passband ss_hot | 6.05 us | +0.0025, +0.0028, +0.0014, +0.0008 dB |
| passband ss_cold | 6.05 us | +0.0017, +0.0014, +0.0019, +0.0090 dB |
| passband ff_cold | 6.05 us | -0.0002, +0.0002, -0.0011, +0.0029 dB |
| hq_response tt | 5.05 us | -0.0003, -0.0009, -0.0005, -0.0013 dB |
| hq_response ff_cold | 5.05 us | +0.0017, -0.0002, -0.0017, -0.0060 dB |
| stopband tt | 5.05 us | -0.046, +0.235, 0.000, +0.018 dB at 1.0, 1.25, 1.75, 2.375 MHz |
| stopband ff_cold | 5.05 us | -0.033, +0.358, +0.005, +0.020 dB |

The plain DFT of the same short passband records is off by up to 0.54 dB at 500 kHz, so the fit does the work.
The stopband's long record in that run had its envelope shortened too and is not settled at 1.25 MHz (63 uV at
the output); against the CI run of commit fd54aa4 (8 us envelope, record from 12.05 us) the fitted figures
differ by 0.014, 0.030, 0.006 and 0.005 dB at tt and by 0.05, 0.00 and 0.00 dB at ff_cold for the first three tones, the run-to-run
spread that the cold-start note reports for those two small tones.

Taken: passband from the quiescent filter, record from 6.05 us in a 14.1 us run (was 30.1 us); hq_response
from 5.05 us in a 13 us run (was 30 us); stopband with a 4 us envelope, record from 5.05 us in a 13.1 us run
(was 20.1 us). Single runs at tt of the new decks: passband 245 s alone (worst gain -0.1668 dB against
-0.1758 dB from the long record), hq_response 251 s (hq_gain 0.0861 dB).

Not taken, or taken in part:

- THD. The fit does not separate the ring from the harmonics: 100 samples are one period of the 100 kHz tone,
  and the ring at about 520 kHz lies between the 5th and 6th harmonics, 100 kHz apart, so the fitted pole
  wanders (210 to 630 kHz) and THD read -58 to -77 dBc from records that start between 6 and 15 us, against -85.7 dBc from 25 us. A 4 us or
  6 us envelope on the tone did not help: the 4th and 5th harmonics still read about -80 dBc at 15 us (6 us
  envelope) where the long record gives -97 dBc. The thd deck keeps its 35 us run.
- PSRR. The output ripple is about 0.2 mV, and the fit of the offset's ring beside it read 0.3 to 0.5 dB from
  the long record. The long record's own figure moves by up to 1.07 dB (sample 1: 47.54, 47.51, 46.47 and
  47.01 dB from 14, 16, 18 and 20 us), so the psrr deck now starts from the quiescent filter and records from
  12.05 us in a 22.1 us run (was 30.1 us), with the plain DFT: 0.42 and 0.19 dB above the record from 20 us in
  samples 1 and 2.
- Trim, in part. Fitting a constant and one decaying mode to each offset read was tried on the saved output of
  trim samples 1 and 2 at tt. After a start, a supply step or a one-code step the fit moved by 0.1 to 3 mV
  between windows, so those reads keep their settling times and means. After the full-code steps of the span
  (+15, then -15) it held: the fit over 0.2 to 2.5 us after the step read within 0.03 mV of the same fit over
  6 us (sample 1: +0.055 and -0.096 mV from the 6 us means, sample 2: +0.055 and -0.094 mV, the means still
  carrying that much of biquad_lq's ring). The span codes now settle 2.5 us each in place of 6 us, read by the
  fit, in the trim and trim_span benches.

In the clean-clone CI run of commit 228df71, with the two configurations signed off one after the other, the
runs added up to 425.6 minutes (73 minutes of wall time), against about 760 minutes in that of commit fd54aa4;
the README's run-time table gives each bench. That is still far over 180 minutes.
