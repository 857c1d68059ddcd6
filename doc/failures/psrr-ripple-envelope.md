# Supply ripple brought in by an envelope

The psrr deck starts from the quiescent filter, switches the 50 mV, 100 kHz ripple on at once and takes the
coherent DFT of one ripple period from 12.05 us in a 22.1 us run. To shorten it, the ripple was brought in over
4 us by a raised cosine, 0.5 - 0.5 cos(pi t / 4 us), in a behavioural supply source, which is smooth in value
and slope and sets no breakpoints of its own. The record was to start once the envelope's small ring of
biquad_hq's pole had gone.

Runs at tt in the 8 mismatch samples (`signoff sim signoff/filter.toml psrr --samples 8`): the envelope deck on
the working tree after commit ee02829, recorded from 3.9 us to 22.1 us, and the deck of commit d63169e run to
30.1 us, recorded from 11.9 us, whose record from 12.05 us is the sign-off's figure. The long record is the mean
of the nine one-period records of that run that start at 12.05, 13.05 and so on to 20.05 us, with their range.
Each figure is in dB, with its difference from the sign-off's figure and from the long record.

| Sample | Sign-off | Long record | Envelope, from 8.05 us | From 9.05 us | From 10.05 us | From 11.05 us | From 12.05 us |
|---|---|---|---|---|---|---|---|
| 1 | 47.43 | 47.37 (46.47 to 47.93) | 48.96 (+1.53, +1.59) | 47.18 (-0.25, -0.19) | 47.70 (+0.26, +0.32) | 47.99 (+0.55, +0.61) | 47.45 (+0.01, +0.07) |
| 2 | 49.80 | 49.61 (49.44 to 49.81) | 49.57 (-0.23, -0.05) | 49.71 (-0.09, +0.10) | 49.72 (-0.09, +0.10) | 49.53 (-0.27, -0.08) | 49.81 (+0.01, +0.20) |
| 3 | 49.83 | 48.70 (47.75 to 49.83) | 49.71 (-0.12, +1.01) | 49.38 (-0.46, +0.67) | 50.24 (+0.41, +1.54) | 48.62 (-1.21, -0.08) | 49.66 (-0.17, +0.96) |
| 4 | 48.87 | 48.70 (48.53 to 48.87) | 48.19 (-0.68, -0.51) | 48.29 (-0.58, -0.40) | 48.48 (-0.40, -0.22) | 48.34 (-0.54, -0.36) | 48.88 (+0.00, +0.18) |
| 5 | 49.20 | 48.89 (47.53 to 50.18) | 50.43 (+1.22, +1.53) | 50.61 (+1.40, +1.71) | 49.58 (+0.38, +0.69) | 50.86 (+1.65, +1.96) | 49.23 (+0.03, +0.34) |
| 6 | 48.66 | 48.32 (48.11 to 48.66) | 48.58 (-0.08, +0.26) | 48.19 (-0.47, -0.14) | 48.77 (+0.11, +0.45) | 48.12 (-0.54, -0.20) | 48.66 (+0.00, +0.34) |
| 7 | 48.17 | 48.50 (48.17 to 48.82) | 49.67 (+1.50, +1.17) | 48.70 (+0.53, +0.20) | 47.69 (-0.48, -0.80) | 49.61 (+1.44, +1.11) | 48.17 (+0.00, -0.32) |
| 8 | 50.08 | 50.52 (50.08 to 51.04) | 52.68 (+2.60, +2.15) | 50.30 (+0.21, -0.23) | 50.33 (+0.24, -0.20) | 51.64 (+1.56, +1.12) | 50.22 (+0.14, -0.30) |

Only the record from 12.05 us stays within 0.3 dB of the sign-off's figure in every sample (0.17 dB at
worst), and that record saves nothing. The onset is not what limits the record. From 12.05 us on, the envelope
deck reads within 0.17 dB of the abrupt ripple, yet one-period records 1 us apart in the same run spread over
as much as 2.65 dB (sample 5). The output is not periodic with the ripple: in samples 1 to 3 the output at one
ripple phase differs between consecutive ripple periods by 35 to 172 uV rms, against an output ripple of 160 to
220 uV peak, and what a fit of the ripple and its first nine harmonics leaves keeps its size from 12 to 30 us.
What drives it was not found.

The psrr deck keeps its abrupt ripple and its record from 12.05 us in a 22.1 us run. A record that starts earlier
reads up to 2.6 dB from the sign-off's figure (sample 8 from 8.05 us), and 9.4 dB from 6.05 us (sample 7).
