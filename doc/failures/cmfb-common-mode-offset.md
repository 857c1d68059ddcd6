# Output common mode 8 to 14 mV below vcmo

Every OTA's output common mode settled 8 to 14 mV below vcmo in the running filter, and at ss_cold the start-up
bench ended with 16 mV of common-mode error against its 20 mV window. The cmfb testbench (benches/blocks/cmfb.sp,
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
- The replica's input device was diode connected, which put its tail node 0.11 to 0.25 V lower than the OTA's
  tail, whose input gates sit at vcmi. The longer Vds gives the replica tail about 1% more current, which the
  replica's cmfb device must sink, and accounts for the rest.

The OTA's cmfb devices are now two 2 um fingers (w=4 nf=2), and the replica's input device takes vcmi at its
gate, for which the bias block gained a vcmi port. The cmfb testbench gives the errors below (`signoff sim
signoff/filter.toml cmfb`, schematic, on the designs of commits d63169e, e21193b and e89de22).

| Corner | Before (d63169e) | Cmfb devices in 2 um fingers (e21193b) | Both changes (e89de22) |
|---|---|---|---|
| tt | -11.7 mV | -3.1 mV | +0.7 mV |
| ss_hot | -14.5 mV | -4.8 mV | -2.1 mV |
| ss_cold | -17.5 mV | -9.2 mV | -1.7 mV |
| ff_cold | -9.2 mV | -1.0 mV | +3.9 mV |

The figure is the larger error of the two OTAs at the falling clk edge 2 us after a 100 mV common-mode step.
