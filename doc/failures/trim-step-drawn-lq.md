# Trim step above its limit on the drawn biquad_lq

The trim DAC's current enters the folding nodes of biquad_lq's first OTA, so its step at the filter output is the
LSB current over that OTA's gm, times the section's gain from that OTA's input offset to the output. On commit
6ba29fd the span bench gives +42.11 and -42.11 mV at code +15 and -15 with the sections extracted
(`signoff sim signoff/filter.toml trim_span --corner tt`), and +30.25 and -30.25 mV on the schematics (the same
command with `--schematic`). The mean step over the 30 codes is then about 2.81 mV on the extraction, above the
trim_step limit of 2.3 mV, against 2.02 mV on the schematic. The whole signoff run of a clean clone of commit
6ba29fd, with both sections listed as drawn cells, read the row itself from the trim bench's 8 samples at 2.72 to
2.87 mV.

## Cause

The wiring on sum1 (60.4 fF in all in Magic's netlist, 25 fF of it to vss) is switched between vcmi and vg1 like
the input capacitors, so it takes a charge of its own capacitance times the first OTA's input offset every period.
The integrator's charge balance then gives an output of (K1 + K4 + Cp) / K4 times the offset, where the schematic
has (K1 + K4) / K4 = 2.43. With 71.4 fF, 50 fF and 60.4 fF that reads 3.64, 1.50 times the schematic's, against
the 1.39 that the span bench shows. The part of the wiring that couples to nets moving with vg1 does not count, so
the figure from the formula is an upper bound. No simulation isolated this.

## Fix

None yet. The DAC's LSB is set by the step copy XNC in the trim DAC, which would be narrowed by about 2.0 / 2.81
to bring the step back near 2.0 mV once biquad_lq is simulated drawn in the filter. While the filter keeps
biquad_lq's schematic (signoff/pending, filter-on-drawn-sections), the DAC keeps its LSB, since the narrower copy
would put the schematic's step near 1.45 mV. With the larger tail of the built attempt in the
design-failure note on the output OTA's settling behind the drawn wiring, the span fell to +33.00 and -33.00 mV
(about 2.20 mV a step) as the first OTA's gm rose.
