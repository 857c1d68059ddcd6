# Output common mode 8 to 14 mV below vcmo

Every OTA's output common mode settled 8 to 14 mV below vcmo in the running filter, and at ss_cold the start-up
bench ended with 14.8 mV of common-mode error against its 20 mV window (commit d63169e). The cmfb testbench (benches/blocks/cmfb.sp,
biquad_lq's two OTAs with their CMFBs in the section's own load) shows the cause on the design of commit d63169e.
At tt the output common mode settles 11.7 mV below vcmo, while the cmfb node sits 12.5 mV below vbcm. The sense
capacitors therefore hold vcmo - vbcm to within 0.8 mV, so charge injection and clock feedthrough of the CMFB
switches add less than 1 mV, and the sense node's parasitics do not enter the settled value at all. Nearly the
whole error is the difference between vbcm and the gate voltage at which the OTA's cmfb devices balance the
folding node. The OTA testbench, with an ideal common-mode servo, gives the same difference of 8.7 to 18.1 mV
over the four corners and the two crossings with the lowest gain.

The bias block makes vbcm with a half-size replica of one OTA half, and two parts of that replica were not
copies:

- The replica's cmfb device is one 2 um finger, and the OTA's was one 4 um finger. In the kit's models the
  wider finger conducts about 10% more at the same gate voltage, which accounts for about 8 mV.
- The replica's input device is diode connected, which puts its tail node 0.11 to 0.25 V lower than the OTA's
  tail, whose input gates sit at vcmi. The longer Vds gives the replica tail about 1% more current, which the
  replica's cmfb device must sink, and accounts for most of the rest.

The OTA's cmfb devices are now two 2 um fingers (w=4 nf=2, commit e21193b). The replica's input device was also
given vcmi at its gate (commit e89de22, with a vcmi port on the bias block), and that was taken back (commit
19b85fb), because it moved the whole filter's start-up at ss_cold from 11.8 mV to 20.8 mV at the end of its run.
Two other errors, which the replica's own offset had partly cancelled, then showed:

- The trim DAC puts its current into one folding node of biquad_lq's first OTA, so half of it is common mode.
  With the replica at vcmi, trim code +5 moved that OTA's output common mode at ss_cold from -1.6 to +16.8 mV in
  the cmfb testbench, about 3.7 mV a code. The start-up bench runs at code +5.
- The drawn OTAs of biquad_hq settled 12 to 14 mV above the schematic OTAs of section1 and biquad_lq in the
  same start-up run (+13.5 and +12.1 mV against +1.9 and +0.9 mV), since their devices are split into fingers
  of other widths than the schematic's single devices.

The errors of the cmfb testbench (`signoff sim signoff/filter.toml cmfb`, schematic) and the end of the start-up
bench at ss_cold (`signoff sim signoff/filter.toml startup --corner ss_cold`, biquad_hq extracted, on scratch copies
with biquad_hq's drawn OTA given the new sizes for the two new columns) are below. The cmfb figure is the larger error of biquad_lq's two OTAs at the
falling clk edge 2 us after a 100 mV common-mode step, with trim code 0.

| Corner | Before (d63169e) | Cmfb devices in 2 um fingers (e21193b, kept) | Replica also at vcmi (e89de22) |
|---|---|---|---|
| tt | -11.7 mV | -3.1 mV | +0.7 mV |
| ss_hot | -14.5 mV | -4.8 mV | -2.1 mV |
| ss_cold | -17.5 mV | -9.2 mV | -1.7 mV |
| ff_cold | -9.2 mV | -1.0 mV | +3.9 mV |
| start-up at ss_cold, end of run | 14.8 mV, settled at 2.95 us | 11.8 mV, settled at 2.46 us | 20.8 mV, not settled in 8 us |

The replica at vcmi can come back once the trim current stops moving the common mode (for example a DAC that
takes from one folding node what it gives to the other) and the schematic OTA is split into the drawn fingers,
with the replica in the same finger widths.
