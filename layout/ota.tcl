# OTA with its CMFB

# device sizes: model, finger width and length in um, fingers of one drawn segment
# The input pair has two segments a device (ABBA), the tail one a half; every other device is one segment.
set size {
    pair       {pfet_01v8_lvt 10 0.6 7}
    dummy      {pfet_01v8_lvt 10 0.6 2}
    tail       {pfet_01v8_lvt 16 2 4}
    cascode_p  {pfet_01v8_lvt 20 1 8}
    source     {pfet_01v8_lvt 20 2 6}
    sink       {nfet_01v8 12.225 1 4}
    sink_cmfb  {nfet_01v8 2 0.5 2}
    cascode_n  {nfet_01v8 6 0.6 6}
    switch_n   {nfet_01v8_lvt 0.42 0.15 1}
    switch_p   {pfet_01v8_lvt 0.42 0.35 1}
    refresh    {4.85 4.85}
    sense      {6.92 6.92}
}

source [file join [file dirname [info script]] tracks.tcl]
set out build/layout
file mkdir $out
load ota
snap internal

partners {vg_p vg_n out_p out_n fold_p fold_n src_p src_n rt_p rt_n rb_p rb_n}

# a device of the table with its name and nets
proc part {kind name gate source drain} {
    lassign [dict get $::size $kind] model w l nf
    list $model $name $w $l $nf $gate $source $drain
}
proc capacitor {kind name top bottom} {
    lassign [dict get $::size $kind] w l
    list cap $name $w $l $top $bottom
}

# PMOS rows: the load first, cascodes and sources, then the input pair ABBA at the centre, each segment
# between two dummies, and the tail halves outward; each row takes two of the CMFB's PMOS switches
# A dummy on each side of every pair segment gives both inputs the same neighbours; with one dummy at the
# outer end, only the outer segment's gate and drain stacks faced its vdd diffusion.
set load [list \
    [part cascode_p cascode vbpc src_p out_p] \
    [part source source vbp vdd src_p] \
    [part switch_p cmfb p2b out_p rt_p] \
    [part switch_p cmfb p2b cmfb rb_p]]
set dummy [part dummy dummy vdd vdd vdd]
set inner [part pair pair vg_n tail fold_n]
set outer [part pair pair vg_p tail fold_p]
set input [list \
    $dummy [list $inner $inner] $dummy [list $outer $outer] $dummy \
    [part tail tail vbt vdd tail] \
    [part switch_p cmfb p1b vcmo rt_p] \
    [part switch_p cmfb p1b vbcm rb_p]]

# NMOS row: folding sinks and cascode, then the CMFB's NMOS switches
set sinks [list \
    [part sink sink vbn vss fold_p] \
    [part sink_cmfb sink cmfb vss fold_p] \
    [part cascode_n cascode vbnc fold_p out_p] \
    [part switch_n cmfb p1 vcmo rt_p] \
    [part switch_n cmfb p1 vbcm rb_p] \
    [part switch_n cmfb p2 out_p rt_p] \
    [part switch_n cmfb p2 cmfb rb_p]]

# CMFB refresh and sense capacitors
set caps [list [capacitor refresh refresh rt_p rb_p] [capacitor sense sense out_p cmfb]]

# track order in a channel, counted from the row: clocks first, so that their risers cross nothing, the
# other nets without a partner, then the P and N nets, the inputs between two vss shields, the outputs last
proc rank {net} {
    switch -glob -- $net {
        p1 - p1b - p2 - p2b {return 0}
        vdd {return 1}
        vb* - vcm* {return 2}
        vss {return 4}
        vg_* {return 6}
        out_* {return 10}
    }
    if {[dict exists $::partner $net]} {return 5}
    return 3
}
proc shielded {net} {expr {[rank $net] == 6}}

# the outputs drive long tracks, so these get a free track or spine place on either side
set outputs {out_p out_n}

# rows from the bottom up, then the spines, inputs innermost and clocks outermost; every port's spine
# runs up to the top edge, where the level above takes it
# The folding nodes are ports too, for the trim currents of the first OTA in biquad_lq.
set ports {vg_p vg_n out_p out_n fold_p fold_n vcmo vbcm vbn vbnc vbp vbpc vbt vdd vss p1 p1b p2 p2b}
set top [channels [list p $load p $input n $sinks cap $caps]]
set top [g [expr {$top + 0.6}]]
set field [spines {vg_p vss fold_p out_p rt_p rb_p cmfb tail vcmo vbcm vbn vbnc vbp vbpc vbt vdd p1 p1b p2 p2b} $ports]
draw_tracks
draw_spines $ports $top

# label the ports on met4 at the top of their spines, and list them for the level above
set list [open $out/ota.ports w]
puts $list "size [g $field] $top"
foreach net $ports {
    set x [lindex $spines($net) 0]
    box [g [expr {$x - 0.2}]]um [g [expr {$top - 0.1}]]um [g [expr {$x + 0.2}]]um ${top}um
    label $net c met4
    port make
    foreach x $spines($net) {puts $list "$net $x $top"}
}
close $list

# write the GDS
write_gds ota
quit -noprompt
