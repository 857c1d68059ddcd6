# Looser simulator tolerances for run time

The sign-off runs add up to 263 CPU minutes (README, run-time table), against 180. A 3 us start of the passband deck
at tt, as `signoff run` wrote it in the CI run of commit d8d45fe, took 29.3 s with the default tolerances, 20.6 s
with `.options trtol=20`, 19.9 s with `reltol=2e-3` and 12.4 s with both. The whole decks of the same run were
then rerun at tt with the looser options added before `.control`, and their records were measured by the same
post commands.

| Figure at tt | Default tolerances | trtol=20 | trtol=20, reltol=2e-3 |
|---|---|---|---|
| passband gain at 375 kHz | -0.0265 dB | -0.0210 dB | -0.0115 dB |
| passband gain at 500 kHz | -0.1767 dB | -0.2222 dB | -0.1675 dB |
| stopband gain at 1.25 MHz | -63.94 dB | -62.97 dB | -64.26 dB |
| THD at 100 kHz | -85.54 dBc | -69.59 dBc | -67.64 dBc |
| PSRR, sample 5 | 46.91 dB | 48.62 dB | 47.79 dB |
| run time of the passband deck | 309 s | 185 s | 187 s |

Both options cut the run time by about 40%, but the passband moves by up to 0.045 dB, the stopband by up to
1 dB and THD by 16 to 18 dB. The error is numerical noise in the sampled output, not settling, so the default
tolerances stay. The runs of both options at ff_cold were stopped once the tt figures had failed.
