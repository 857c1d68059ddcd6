# Output OTA slow on large steps

In its own network (benches/blocks/ota_settling.sp, `signoff sim signoff/filter.toml ota_settling --corner ss_hot`
on commit ccfaf68, schematic) biquad_lq's output OTA settles to 54 ppm 40 ns into phase 1 when its output moves
35 mV, but to 93, 119 and 139 ppm when it moves 121, 142 and 151 mV, after a step from -0.4 to +0.4 V
differential at the section's input. The error falls by a factor of three every 5 ns in each case (a time
constant of 4.4 ns), and the large steps start about 1.7 ns later. Their first nanoseconds are slew limited: the
positive output current of the folded cascode is the 30 uA of its PMOS source, against about 1.4 pF.

The largest output step of a full-scale tone at 500 kHz is 126 mV a period, which lands at about 100 ppm. More
current in the PMOS sources or the tail would mend it, but either lowers the DC gain that is already short of
its 66 dB (ota-gain-through-bias.md), so it is not mended and the ota_settling row is on the pending list.
