# OTA gain of 61 dB not reached at the corner crossings

The OTA gave 57.93 dB at ss_hot_rc_low and 58.59 dB at ff_hot_low_supply as its lowest gain over 0.3 V a side,
and the aim was 61 dB at every corner and crossing. An operating point at the bottom of the swing (output
difference -0.6 V) shows that the NMOS side sets the output resistance at both crossings: 0.78 MOhm against
7.5 MOhm on the PMOS side at ss_hot_rc_low, and 0.79 against 11.9 MOhm at ff_hot_low_supply. The folding node
sees 38 to 42 uS from the L = 0.6 um input device and 45 to 81 uS from the sinks, and the NMOS cascode's own
conductance rises from 4 uS at the centre to 7 to 9 uS at the bottom. At ss_hot_rc_low the sinks keep only 44 to
49 mV above their saturation voltage, because the bias lifts vbnc by a current through res_high_po.

Three sizings were tried on variants of commit d63169e, each with the drawn OTA of biquad_hq given the same
sizes in a scratch copy, so that the filter benches could run. The gains are from the ota testbench's deck run by
ngspice directly, without the sign-off's start-up file (it agreed with `signoff sim` within 0.07 dB wherever both
were run), and the other figures from `signoff sim`, all on the schematic.

| Attempt | Lowest gain, four corners and two crossings | What failed |
|---|---|---|
| NMOS cascode W = 48, L = 1.0 um (8 fingers of 6 um) | 60.95 dB at ff_hot_low_supply | Differential phase margin of section1's OTA 50.2 deg at ss_cold |
| Input pair L = 0.8 um, NMOS cascode W = 36 um | 60.16 dB at ss_hot_rc_low | ota_settling 127 ppm at ss_hot |
| NMOS cascode W = 30, L = 0.8 um (5 fingers of 6 um) | 59.75 dB at ss_hot_rc_low | Differential phase margin 59.96 deg at ss_cold |

A longer cascode puts more source capacitance on the folding node (about 180 fF at W = 48, L = 1.0 um against
59 fF at ss_cold), which lowers the second pole under section1's OTA, whose loop crosses unity near 260 MHz. A longer input
pair lowers that crossing and gains phase margin, but its gate capacitance at the virtual ground slows the
output OTA. The output resistance at the bottom of the swing is limited by headroom rather than by channel
length, so L above 1 um gained nothing (61.2 dB at ss_hot with W = 48, L = 1.5 um against 61.8 dB at
L = 1.0 um).

The OTA keeps a cascode of W = 36, L = 0.6 um (6 fingers of 6 um). It raises the folding node and gives the
sinks more headroom at low resistors. Its lowest gain is 59.24 dB at ff_hot_low_supply and 59.41 dB at
ss_hot_rc_low, so the ota_gain row's 59 dB holds at every crossing, and the differential phase margin stays at
62.9 deg or more. At ss_cold and ss_hot the sinks and the NMOS cascode keep at least 112 mV above their
saturation voltage over 0.3 V a side (92 mV before), and the PMOS cascode keeps its 77 mV. Reaching 61 dB needs a vbnc that does not move with the resistor corner, or a gain-boosted
cascode.
