<!-- written by python3 -m filtertools.corners_report (make corners-report); edit the generator -->
# The filter at every corner

The model figures below come from the real-number model run with the parameters that the model bench
measured at each corner in the CI run of commit 43ba0f9 (configuration signoff/filter.toml), with biquad_hq's extracted ratios and the
designed capacitors of the other sections, the OTA's cubic term left out. The transistor figures are the
stopband bench's tones of the same run. The model's response is read on a 25 kHz grid by coherent DFT, so
its worst stopband gain over 1 to 5 MHz lies on the stopband's own peaks, which the bench's tones miss.
Generated at commit 368250c.

## Model parameters

| Corner | OTA gain | Settling error | Anti-alias leg | Anti-alias corner |
|---|---|---|---|---|
| tt | 66.73 dB | 0.01 ppm | 2001 Ohm | 3.90 MHz |
| ss_hot | 65.06 dB | 1.14 ppm | 2381 Ohm | 2.95 MHz |
| ss_cold | 68.28 dB | 0.00 ppm | 2200 Ohm | 3.18 MHz |
| ff_cold | 67.63 dB | 0.00 ppm | 1680 Ohm | 5.21 MHz |

## Stopband

| Corner | Worst model gain over 1 to 5 MHz | 1 MHz, model / transistors | 1.25 MHz, model / transistors | 1.75 MHz, model / transistors | 2.375 MHz, model / transistors |
|---|---|---|---|---|---|
| tt | -50.90 dB at 1.950 MHz | -51.67 / -51.62 dB | -66.54 / -64.05 dB | -51.20 / -50.30 dB | -51.79 / -50.45 dB |
| ss_hot | -51.51 dB at 1.900 MHz | -51.87 / -51.84 dB | -66.83 / -63.85 dB | -51.72 / -50.61 dB | -52.60 / -50.91 dB |
| ss_cold | -51.32 dB at 1.925 MHz | -51.80 / -51.75 dB | -66.75 / -64.42 dB | -51.56 / -50.66 dB | -52.35 / -50.98 dB |
| ff_cold | -50.49 dB at 1.975 MHz | -51.53 / -51.39 dB | -66.36 / -64.53 dB | -50.86 / -50.18 dB | -51.23 / -50.21 dB |

## Alias rejection

A tone near the clock or its second harmonic folds into the band once sampled. The model drives
one tone of 0.1 V peak at a time through the source, the anti-alias RC and section1's
sampling, and reads the output at the alias.

| Corner | 9.6 MHz (to 400 kHz) | 10.4 MHz (to 400 kHz) | 19.6 MHz (to 400 kHz) | 20.4 MHz (to 400 kHz) |
|---|---|---|---|---|
| tt | -8.6 dB | -9.2 dB | -14.3 dB | -14.7 dB |
| ss_hot | -10.8 dB | -11.4 dB | -16.7 dB | -17.0 dB |
| ss_cold | -10.2 dB | -10.8 dB | -16.0 dB | -16.4 dB |
| ff_cold | -6.5 dB | -7.1 dB | -11.9 dB | -12.3 dB |
