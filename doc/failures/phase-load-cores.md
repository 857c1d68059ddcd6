# Block benches without hq_core

The switch, clock generator and output OTA settling benches stopped at an unknown subcircuit hq_core once biquad_hq
was listed in the sign-off configuration with its layout. Their shared phase-line load (benches/phase_load.sp)
instantiates hq_core for its switch gates, and hq_core had reached those benches only as a library cell of the
configuration. The benches listed the other cores (s1_core, lq_core) themselves. Found by
`signoff sim signoff/filter.toml tg --corner ss_cold` on commit 1978999.

The phase load now includes every core it instantiates, as benches/sections.sp does for the filter benches, and the
three benches include only the phase load. With it the switch bench gives 134.3 ppm at ss_cold, the settling
bench 38.0 ppm at ss_hot and the clock generator bench the same edges as before, on commit 9454a42.
