# First-order section layout

source [file join [file dirname [info script]] tracks.tcl]
set out build/layout
file mkdir $out
gds read $out/ota.gds
load section1
snap internal

partners {vg_p vg_n outp outn inn inp sum_p sum_n c2_p c2_n c3_p c3_n}

# the OTA cell (layout/ota.tcl), centred on the axis; its nets take the names of this level
read_ota $out

# fractional rectangles, as the schematic's capacitor block gives them
set schematic [open [file join [file dirname [info script]] .. spice s1_core.spice]]
foreach line [split [read $schematic] \n] {
    if {[regexp {^XC(\w+)_pr \S+ \S+ \S+ w=([0-9.]+) l=([0-9.]+)} $line - name w l]} {
        set rectangle($name) [list $w $l]
    }
}
close $schematic
foreach name {ca c3} {
    if {![info exists rectangle($name)]} {error "spice/s1_core.spice has no rectangle for $name"}
}

# switch rows: signal switches near the axis, virtual-ground switches outermost next to their spines
set switch_n {
    {nfet_01v8_lvt c2 2 0.15 1 p1 inn c2_p} {nfet_01v8_lvt c2 2 0.15 1 p2 vcmo c2_p}
    {nfet_01v8_lvt c3 2 0.15 1 p1 outp c3_p} {nfet_01v8_lvt c3 2 0.15 1 p2 vcmo c3_p}
    {nfet_01v8_lvt sum 2 0.15 1 p2e vcmi sum_p} {nfet_01v8_lvt sum 2 0.15 1 p1e vg_p sum_p}
}
set switch_p {
    {pfet_01v8_lvt c2 2 0.35 1 p1b inn c2_p} {pfet_01v8_lvt c2 2 0.35 1 p2b vcmo c2_p}
    {pfet_01v8_lvt c3 2 0.35 1 p1b outp c3_p} {pfet_01v8_lvt c3 2 0.35 1 p2b vcmo c3_p}
}

# capacitor array: unit rows from the axis outward, P and N alternating in both directions, with C1
# innermost, the C2 units in one column and the outer column and the end rows dummies
# CA has nine units a half, so its halves cannot share their columns evenly; this order leaves each CA
# centroid 0.54 um off the axis.
set unit {cap unit 4.85 4.85}
set dummy [list {*}$unit vss vss]
set ca_p [list {*}$unit vg_p outp]
set ca_n [list {*}$unit vg_n outn]
set ring [lrepeat 7 $dummy]
set array_top [list [list {*}$unit vg_p inp] $ca_n $ca_p $ca_n $ca_p [list {*}$unit sum_n c2_n] $dummy]
set array_bottom [list $ca_n $ca_p $ca_n $ca_p $ca_n [list {*}$unit sum_p c2_p] $dummy]
set array_edge [list [list cap ca {*}$rectangle(ca) vg_p outp] [list cap c3 {*}$rectangle(c3) sum_p c3_p]]

set rows [list \
    n $switch_n p $switch_p \
    cap $array_edge cap $ring cap $array_bottom cap $array_top cap $ring \
    cell {ota {out_p outp out_n outn fold_p {} fold_n {}}}]

# track order in a channel: above the shared nets and the other P and N nets, the virtual ground and the
# summing node between two vss shields, and the outputs last
proc rank {net} {
    switch -glob -- $net {
        vg_* {return 6}
        sum_* {return 7}
        outp - outn {return 10}
    }
    common_rank $net
}
proc shielded {net} {expr {[rank $net] == 6 || [rank $net] == 7}}

# the OTA outputs drive long tracks, so these get a free track or spine place on either side
set outputs {outp outn}

# rows, channels and spines: inner to outer, with vss beside the virtual ground and summing node, and the
# clocks outermost
channels $rows
spines {vg_p sum_p vss outp inn c2_p c3_p vcmo vcmi vbcm vbn vbnc vbp vbpc vbt vdd p1e p2e p1 p1b p2 p2b} {}

# vg_p passes under vg_n at its first crossing, so that the channels offset the OTA cell's own difference in
# coupling to vss (vg_p 39 aF less than vg_n) instead of doubling it
start_under vg_p
draw_tracks
draw_spines

# label the ports
label_ports {inp inn outp outn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss}

# write the GDS
write_gds section1
quit -noprompt
