* phase line load of the filter's switches

.include ../spice/s1_core.spice
.include ../spice/hq_core.spice
.include ../spice/lq_core.spice

* switches and capacitors that one section's bench lacks, and the top-level runs
* The cores' signal nodes sit on the references, so their switch gates load the phase lines as in the filter.
.subckt phase_load p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss
Xs1 vcmo vcmo vcmi vcmi vcmo vcmo p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss s1_core
Xhq vcmo vcmo vcmo vcmo vcmi vcmi vcmo vcmo vcmi vcmi p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss hq_core
Xs1_cmfb vcmo vcmo vcmo vcmo vcmo p1 p1b p2 p2b vdd vss cmfb
Xhq1_cmfb vcmo vcmo vcmo vcmo vcmo p1 p1b p2 p2b vdd vss cmfb
Xhq2_cmfb vcmo vcmo vcmo vcmo vcmo p1 p1b p2 p2b vdd vss cmfb
Cw_p1 p1 vss 20f
Cw_p1b p1b vss 20f
Cw_p1e p1e vss 20f
Cw_p2 p2 vss 20f
Cw_p2b p2b vss 20f
Cw_p2e p2e vss 20f
.ends phase_load

* biquad_lq's switches, for benches that have no section of their own
.subckt phase_load_lq p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss
Xlq vcmo vcmo vcmo vcmo vcmi vcmi vcmo vcmo vcmi vcmi p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss lq_core
Xlq1_cmfb vcmo vcmo vcmo vcmo vcmo p1 p1b p2 p2b vdd vss cmfb
Xlq2_cmfb vcmo vcmo vcmo vcmo vcmo p1 p1b p2 p2b vdd vss cmfb
.ends phase_load_lq
