# Trim port labelled off its track

The first biquad_lq from layout/biquad_lq.tcl labelled every port without a spine at its track's left end, at the
height that the net takes in the left half, as biquad_hq's script does. trimn's only track lies in the right half,
where it takes the other height of its pair, so the label landed beside the metal. `signoff run
signoff/biquad_lq.toml --only drc,lvs` found 59 nets in the layout against 58 in the schematic, with the port trimn
lacking OTA1's folding-node devices. The label now takes the net's height in the half where the track's left end
lies, and LVS matches.
