# High-Q biquad layout

source [file join [file dirname [info script]] tracks.tcl]
set out build/layout
file mkdir $out
gds read $out/ota.gds
load biquad_hq
snap internal

partners {vg1_p vg1_n vg2_p vg2_n o1_p o1_n outp outn inn inp k1_p k1_n k4_p k4_n k5_p k5_n
    sum1_p sum1_n sum2_p sum2_n}

# read the OTA cell of layout/ota.tcl
read_ota $out

# switch rows: signal switches near the axis, virtual-ground switches outermost next to their spines
set switch_n {
    {nfet_01v8_lvt k1 2 0.15 1 p1 inn k1_p} {nfet_01v8_lvt k1 2 0.15 1 p2 vcmo k1_p}
    {nfet_01v8_lvt k4 2 0.15 1 p1 outp k4_p} {nfet_01v8_lvt k4 2 0.15 1 p2 vcmo k4_p}
    {nfet_01v8_lvt k5 2 0.15 1 p1 o1_p k5_p} {nfet_01v8_lvt k5 2 0.15 1 p2 vcmo k5_p}
    {nfet_01v8_lvt sum1 2 0.15 1 p1e vcmi sum1_p} {nfet_01v8_lvt sum1 2 0.15 1 p2e vg1_p sum1_p}
    {nfet_01v8_lvt sum2 2 0.15 1 p2e vcmi sum2_p} {nfet_01v8_lvt sum2 2 0.15 1 p1e vg2_p sum2_p}
}
set switch_p {
    {pfet_01v8_lvt k1 2 0.35 1 p1b inn k1_p} {pfet_01v8_lvt k1 2 0.35 1 p2b vcmo k1_p}
    {pfet_01v8_lvt k4 2 0.35 1 p1b outp k4_p} {pfet_01v8_lvt k4 2 0.35 1 p2b vcmo k4_p}
    {pfet_01v8_lvt k5 2 0.35 1 p1b o1_p k5_p} {pfet_01v8_lvt k5 2 0.35 1 p2b vcmo k5_p}
}

# capacitor arrays: unit rows from the axis outward, P and N units alternating so that the mirror
# puts each ratio's centroid on the axis; the outer column and the end rows are dummies
set unit {cap unit 4.85 4.85}
set dummy [list {*}$unit vss vss]
set ring1 [lrepeat 4 $dummy]
set array1_top [list [list {*}$unit vg1_p outn] [list {*}$unit vg1_n o1_n] [list {*}$unit vg1_p o1_p] $dummy]
set array1_bottom [list $dummy [list {*}$unit vg1_p o1_p] [list {*}$unit vg1_n o1_n] $dummy]
set array1_edge {{cap ca 5.174 4.563 vg1_p o1_p} {cap k1 7.701 3.518 sum1_p k1_p} {cap k4 13.323 2.92 sum1_p k4_p}}
set ring2 [lrepeat 3 $dummy]
set array2_top [list [list {*}$unit vg2_p inn] [list {*}$unit vg2_p outp] $dummy]
set array2_bottom [list $dummy [list {*}$unit vg2_n outn] $dummy]
set array2_edge {{cap cb 10.0 3.167 vg2_p outp} {cap k5 7.304 3.612 sum2_p k5_p}}

set rows [list \
    cell {ota2 {vg_p vg2_p vg_n vg2_n out_p outp out_n outn fold_p {} fold_n {}}} \
    cap $ring2 cap $array2_bottom cap $array2_top cap $ring2 cap $array2_edge \
    n $switch_n p $switch_p \
    cap $array1_edge cap $ring1 cap $array1_bottom cap $array1_top cap $ring1 \
    cell {ota1 {vg_p vg1_p vg_n vg1_n out_p o1_p out_n o1_n fold_p {} fold_n {}}}]

# track order in a channel, counted from the row: clocks first, so that their risers cross nothing, then
# the other nets without a partner, and above them the P and N nets, the virtual grounds and summing nodes
# last but for the second outputs, between two vss shields
# The summing nodes sit inside the shields because a bottom-plate track beside its own top plate's
# track adds to that capacitor; in the order vg1, sum1, sum2, vg2 each neighbour pair only couples a
# virtual ground to vcmi.
proc rank {net} {
    switch -glob -- $net {
        vg1* {return 6}
        sum1* {return 7}
        sum2* {return 8}
        vg2* {return 9}
        outp - outn {return 10}
    }
    common_rank $net
}
proc shielded {net} {expr {[rank $net] >= 6 && [rank $net] <= 9}}

# the OTA outputs drive long tracks, so these get a free track or spine place on either side
set outputs {o1_p o1_n outp outn}

# a second output track that crosses its own half's vg1 spine runs on across the other one, so that each
# first virtual ground sees both second outputs alike
proc reach_more {r net} {
    if {$net ni {outp outn}} {return {}}
    across $r $net [expr {$net eq "outp" ? "vg1_p" : "vg1_n"}]
}

# rows, channels and spines: inner to outer, with vss shielding the virtual grounds and summing nodes,
# and the clocks outermost
channels $rows
spines {vg1_p sum1_p vss sum2_p vg2_p vss outp o1_p inn k1_p k4_p k5_p vcmo vcmi vbcm vbn vbnc vbp vbpc
    vbt vdd p1e p2e p1 p1b p2 p2b} {}
draw_tracks
draw_spines

# label the ports
label_ports {inp inn outp outn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss}

# write the GDS
write_gds biquad_hq
quit -noprompt
