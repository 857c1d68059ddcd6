# Floating shields in the top channel

Magic's netlist of the first section1 draft (`signoff extract signoff/section1.toml section1`) held two nets with
no name, net_n85_61_273_05_m3 and net_n85_61_278_65_m3. They were the two vss shields above the vss track in
the channel over the OTA cell, the block's top channel. A vss spine ends at the highest vss track, so in the top
channel it never reached the shields above it. The lower one coupled 1.1 fF to each virtual ground and 1.2 fF to
each output, and LVS passed because it ignores a net with no device.

biquad_hq had the same two floating shields in the channel above OTA1. Its extraction at commit 8c401dd holds
them as net_n88_61_515_54_m3 and net_n88_61_517_94_m3. In a build of the scripts of commit 34d0694 with
draw_spines as it was before that commit, the lower one coupled 2.47 fF to each vg1 and 0.47 fF to each o1, the
upper one 1.14 fF to each vg1, and the two 4.03 fF to each other. biquad_lq, drawn on the same plan, floated the
same two shields above its OTA1 (net_n88_61_520_225_m3 and net_n88_61_522_625_m3 in the same build).

section1's script first ran its own vss spines up to the highest shield. At commit 34d0694 the fix moved into
draw_spines in layout/tracks.tcl, which now runs every vss spine of every section on to every shield, above or
below the vss tracks. `make extract` on commit 421c40a, whose layout scripts are those of commit 34d0694, gives
no unnamed net in any of the three sections. In biquad_hq the coupling from vss to each vg1 rose from 91.1 to
94.8 fF, and vss to vg1, P less N, went from +38.4 to +38.3 aF.

After the fix, on commit 34d0694, `signoff run signoff/biquad_hq.toml --only drc,lvs` gave 0 DRC errors and an
LVS match. `signoff sim signoff/biquad_hq.toml hq_response --corner tt` gave hq_gain +0.036 to +0.092 dB,
k6_ratio +0.108% to +0.152% and ripple_imbalance 38.3 aF. The other corners were not run after the fix.
