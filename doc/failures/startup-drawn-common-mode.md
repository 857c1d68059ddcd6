# Start-up common mode on the drawn sections

With biquad_lq and section1 listed as drawn cells, the start-up row missed at every corner in the whole signoff
run of a clean clone of commit 6ba29fd: the run ends at 6.05 us without settling. At tt the last point reads every
OTA's output common mode 25 to 28 mV above vcmo and biquad_lq's first OTA 46.6 mV above it, against the 20 mV
window. The same deck on the schematics (`signoff sim signoff/filter.toml startup --corner tt --schematic`) settles
in 2.17 us.

## Cause

Two effects add up. Read from copies of the tt run's deck with the common modes written out:

| At 6 us, tt | Schematic | Extracted |
|---|---|---|
| vcmo | 0.8982 V | 0.9223 V |
| vbcm | 0.7629 V | 0.7559 V |
| section1 output common mode | 0.9033 V | 0.9484 V |
| filter output common mode | 0.9031 V | 0.9502 V |

The output common mode of every OTA sits above vcmo by the CMFB's error, and the switched capacitors that take
their bottom plates from vcmo in phase 2 draw that error into vcmo through the divider's 50 kOhm, which lifts vcmo
and the common modes with it. In the drawn OTA cell the CMFB's refresh plates couple to the complementary clock
lines unequally (rt to p1 1.64 fF and to p1b 2.03 fF, to p2 1.70 fF and to p2b 2.35 fF, in Magic's netlists of
all three sections), so each period leaves charge on the plates that the refresh carries into the cmfb node.
vbcm also falls by 7 mV.

With every coupling capacitor of the three sections removed from a copy of the netlist, the common modes end 6.7
to 7.0 mV from vcmo (biquad_lq's first OTA 18.5 mV, which holds the trim DAC's current at code +5). With only the
couplings to the six clock lines removed, they end 10.0 to 10.4 mV from vcmo (29.7 mV).

## Fix

None yet. The CMFB's switches and refresh plates in layout/ota.tcl need equal coupling to each clock and its
complement, and a lower impedance at vcmo would keep the switched capacitors from lifting it. Until then the
filter keeps biquad_lq and section1 from their schematics (signoff/pending, filter-on-drawn-sections).
