# Trim step above its limit on the drawn biquad_lq

The trim DAC's current enters the folding nodes of biquad_lq's first OTA, so its step at the filter output is the
LSB current over that OTA's gm, times the section's gain from that OTA's input offset to the output. On commit
6ba29fd the span bench gives +42.11 and -42.11 mV at code +15 and -15 with the sections extracted
(`signoff sim signoff/filter.toml trim_span --corner tt`), and +30.25 and -30.25 mV on the schematics (the same
command with `--schematic`). The mean step over the 30 codes is then about 2.81 mV on the extraction, above the
trim_step limit of 2.3 mV, against 2.02 mV on the schematic. The trim bench with its 8 samples, which gives the row
itself, was not run.

## Cause

Not traced here. A likely cause is the wiring on sum1 (60 fF in all, 25 fF of it to vss), which is
switched between vcmi and vg1 like the input capacitors and so adds to the gain from the first OTA's offset to the
output. This was not checked by a simulation.

## Fix

None yet. The DAC's LSB is set by the step copy XNC in the trim DAC, which would be narrowed by about 2.0 / 2.81
to bring the step back near 2.0 mV once the cause is known. With the larger tail of the built attempt in the
design-failure note on the output OTA's settling behind the drawn wiring, the span fell to +33.00 and -33.00 mV
(about 2.20 mV a step) as the first OTA's gm rose.
