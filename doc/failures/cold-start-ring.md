# Cold start rings the high-Q pole

The passband, stopband, thd and psrr decks and the trim bench started every run from ngspice's operating point
with the clock low (phase 2 closed). In that operating point the integrator and CMFB capacitors are open, so
nothing holds the OTA outputs: they sat at 0.108 V, the virtual grounds at 0.07 to 0.09 V and the CMFB control
nodes near 0.9 V, where leakage left them. Once the clock ran, the common mode climbed to vcmo over 2 to 3 us,
and through the small asymmetry of the drawn biquad_hq that climb rang its 526 kHz pole (pole radius 0.968 a
clock period, a time constant of 3.05 us). The records had to wait 20 to 25 us for that ring.

Run: `signoff sim` at tt, on the working tree of commit 1abae35 with a scratch deck that holds the input at its
common mode and saves the differential output over 30 us. The table gives the output's distance from its final
value (-0.32 mV, the drawn block's own offset), read at each time.

| Time | Cold start | Quiescent start |
|---|---|---|
| 2 us | 11.9 mV | 0.10 mV |
| 4 us | 4.6 mV | 0.03 mV |
| 6 us | 2.0 mV | 0.02 mV |
| 8 us | 0.86 mV | 0.015 mV |
| 10 us | 0.34 mV | 0.01 mV |
| 12 us | 0.11 mV | 0.006 mV |

Fix: benches/quiescent.sp gives .ic voltages for every OTA output (vcmo), every CMFB control node (vbcm) and
every virtual ground (vcmi). The deck's control block first runs an operating point, reads vcmo, vcmi and vbcm
there (they follow the corner and the mismatch sample), sets them with alterparam and resets, so that the
transient starts from the quiescent filter. ngspice releases the .ic voltages when the transient starts.

What it bought, measured at tt by the benches' own post commands on records of the same runs:

- Stopband. With the tones brought in over 8 us by the integral of a Blackman window, a record from 12.05 us
  gives -51.693, -63.968, -50.323 and -50.483 dB at 1.0, 1.25, 1.75 and 2.375 MHz, against -51.661, -63.938,
  -50.313 and -50.483 dB from the cold start's record at 22.05 us: 0.032, 0.030, 0.0096 and 0.0001 dB apart.
  The two long records (cold start at 22.05 us and quiescent start at 22.05 us) themselves differ by 0.021,
  0.064, 0.002 and 0.002 dB, so the 1.0 and 1.25 MHz tones, 0.26 mV and 63 uV at the output, are not
  repeatable to 0.01 dB between runs that should agree. Those two tones miss the 0.01 dB that the shorter
  record was to hold; the stopband rows have 7 dB of margin, and the stopband deck now runs 20.1 us in place of
  30.1 us.
- THD. With the tone brought in the same way, the figure reads -82.2 to -80.7 dBc for records from 12 to 19 us
  and falls to -84.4 dBc from 25 us (-85.5 dBc from the cold start). Something slower than the pole's ring,
  not found yet, lifts the harmonics until about 22 us, and the same happens with a 5 us Hann envelope, so the
  shorter record would read 3 to 4 dB high, outside the 0.5 dB allowed. The thd deck keeps its cold start and
  its record from 25.05 us.
- PSRR. In mismatch samples the output's offset (14 mV at the output in sample 1) is itself a state that the
  quiescent start does not hold, and it rings the pole as the cold start did. With the ripple brought in over
  8 us, a record from 16.05 us read 0.26 and 0.03 dB higher than the cold start's record from 20.05 us in
  samples 1 and 2, and from 12.05 us 0.48 and 0.51 dB higher. The psrr deck keeps its cold start and its
  record from 20.05 us.
- Trim. The offset is read as the mean over 19 clock periods, one period of the ring, after a start or a
  supply step, and over 10 periods after a code step, which rings biquad_lq's faster pole. In samples 1 and 2
  at 27 C, 1 us means taken every microsecond after a quiescent start reached within 0.1 mV of their final
  value by 9 us when two of them are averaged. The search now starts after 8 us in place of 15 us, and each
  end of temperature after 7 us in place of 11 us.
- Passband. Its tones sit at and near the pole, and their own onset rings it as much as the cold start did
  (-0.203 dB at 500 kHz from a record at 14.05 us against -0.177 dB at 22.05 us), so the passband deck keeps
  its cold start and its record.

Left open: in the CI run of commit bfd4184 the trimmed offsets at the ends of temperature read at most 1.78 mV,
where the CI run of commit d8d45fe (cold start, 11 us) read up to 3.82 mV in sample 1 at 125 C and 1.62 V. A
scratch run of sample 1 there with code +7 (quiescent start, 19-period means) read +0.867, +0.498, +0.404,
+0.350 and +0.321 mV at 4, 6, 8, 10 and 12 us and +0.295 mV from 18 us on, while a run stopped at 7 us read
+0.146 mV both when run straight and when stopped at 4 us and resumed. The reads at the ends therefore still
carry a few tenths of a millivolt, and the 3.82 mV of the earlier run is not explained by this.
