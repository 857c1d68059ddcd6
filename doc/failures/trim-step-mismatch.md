# Trim step spread by mismatch

The trim step found by the search spread from 1.01 to 2.34 mV over the 8 mismatch samples at tt in the whole
sign-off run of commit 2a02020. The DAC's own testbench (benches/blocks/trim_dac.sp, schematic, tt, 30 samples)
showed the cause in the DAC alone. With itrim from an ideal 10 uA source, the LSB current of that design spread by
19.7% (one sigma). The kit gives the lvt PMOS 10.9 mV um of VT mismatch, so the replica pair at W = 10.5 um and
L = 0.6 um had about 6 mV of offset against its 34 mV input. A copy with only the pair enlarged (W = 140, L = 8 um)
spread by 9.0%, and the rest came from the mirrors. Three small mirrors (W = 2 to 4, L = 2 um) subtracted two
6 uA currents to leave a 2.7 uA step, so each of their errors counted about twice in the step, and two lvt
mirrors of the same size set the resistor current and the tail.

The replica pair is now W = 140, L = 8 um at the OTA pair's W/L and current, so it keeps the OTA's gm/ID (12.9
against 13.6). Its gates sit near 0.41 V, where the tail keeps 0.3 V at ss_cold. One NMOS mirror of W = 16,
L = 16 um takes one drain current off the other, and the step flows in an NMOS diode of about the same density.
The reference mirror is W = 40, L = 10 um and the unit copies W = 4, L = 16 um. In the same bench the LSB now
spreads by 1.5% with the ideal source. The smallest step over 8 samples is 0.965 LSB. The ratio of the LSB to the
OTA pair's gm times the replica input stays within 0.5% from -40 to 125 C at tt, and moves by -3% at ss and
+2.6% at ff (it was -7% and +5%).

With the bias generator's itrim the LSB spread by 4.6%, because that copy of iref spread by 3.0% and counted 1.6
times in the step, through the resistor current and the replica tail. The DAC cannot take this out. itrim came
from two sinks at the OTA's current density, so the bias generator now takes iref into one long NMOS diode
(W = 6, L = 12 um), copies it once to a PMOS diode that feeds its internal reference, and copies it once more as
itrim. In the DAC's own testbench with the bias generator (schematic, tt, 30 samples, commit ded04fb) the LSB
then spreads by 1.26%.

The whole filter then gave search steps of 2.12 to 2.30 mV in seven of the 8 samples at tt (schematic DAC, commit
ded04fb), too close to the 2.3 mV limit. The step copy XNC was narrowed from W = 8.26 to 7.68 um, so the LSB falls
from 940 to 873 nA at tt. With it the trim bench gives steps of 1.955 to 2.135 mV over the 8 samples, spans of
29.0 to 31.6 mV at code +15 and -28.6 to -32.5 mV at code -15, and the span bench gives +27.0 and -27.1 mV at
ff_cold, the corner with the smallest step (`signoff sim signoff/filter.toml trim --corner tt --samples 8` and
`trim_span --corner ff_cold`, this DAC with biquad_hq extracted, on a copy of commit 1978999).

The output OTA's tail then went from 160 to 200 uA for its settling. The larger gm of the input pair lowered the
step at the output by about 16% (span +26.0 and -26.1 mV at tt, `trim_span --corner tt`), so XNC was widened to
W = 9.12 um, an LSB of 1038 nA at tt. On commit d0b7b83 the trim bench gives steps of 1.953 to 2.126 mV over the 8
samples at tt and spans of 29.7 to 31.5 mV and -28.9 to -32.7 mV, and the span bench gives +30.9 and -31.0 mV at
tt and +26.9 and -27.0 mV at ff_cold.

The search reads each step 3 us after the code changes, when the output has covered 94% of it. The output is
within 0.2% after 6 us (one settling run at tt, schematic). The span rows read code -15 after a 30-code jump, so
they read the negative span about 6% below the positive one, with this DAC and with the last one.
