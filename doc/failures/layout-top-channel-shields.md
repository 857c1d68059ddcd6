# Floating shields in the top channel

Magic's netlist of the first section1 draft (`signoff extract signoff/section1.toml section1`) held two nets with
no name, net_n85_61_273_05_m3 and net_n85_61_278_65_m3. They were the two vss shields above the vss track in
the channel over the OTA cell, the block's top channel. A vss spine ends at the highest vss track, so in the top
channel it never reached the shields above it. The lower one coupled 1.1 fF to each virtual ground and 1.2 fF to
each output, and LVS passed because it ignores a net with no device.

layout/section1.tcl now runs its vss spines up to the highest shield, and the extraction has no unnamed net.
biquad_hq's extraction at commit 8c401dd holds the same two floating shields above its first OTA
(net_n88_61_515_54_m3 and net_n88_61_517_94_m3), and its drawing is not changed by this fix.
