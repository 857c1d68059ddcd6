# Low-Q biquad layout

source [file join [file dirname [info script]] tracks.tcl]
set out build/layout
file mkdir $out
gds read $out/ota.gds
load biquad_lq
snap internal

partners {vg1_p vg1_n vg2_p vg2_n o1_p o1_n outp outn inn inp k1_p k1_n k4_p k4_n k5_p k5_n k6_p k6_n
    sum1_p sum1_n sum2_p sum2_n trimp trimn}

# read the OTA cell of layout/ota.tcl
read_ota $out

# switch rows, virtual-ground switches outermost next to their spines
set switch_n {
    {nfet_01v8_lvt k1 2 0.15 1 p1 inn k1_p} {nfet_01v8_lvt k1 2 0.15 1 p2 vcmo k1_p}
    {nfet_01v8_lvt k4 2 0.15 1 p1 outp k4_p} {nfet_01v8_lvt k4 2 0.15 1 p2 vcmo k4_p}
    {nfet_01v8_lvt k5 2 0.15 1 p1 o1_p k5_p} {nfet_01v8_lvt k5 2 0.15 1 p2 vcmo k5_p}
    {nfet_01v8_lvt k6 2 0.15 1 p1 outp k6_p} {nfet_01v8_lvt k6 2 0.15 1 p2 vcmo k6_p}
    {nfet_01v8_lvt sum1 2 0.15 1 p1e vcmi sum1_p} {nfet_01v8_lvt sum1 2 0.15 1 p2e vg1_p sum1_p}
    {nfet_01v8_lvt sum2 2 0.15 1 p2e vcmi sum2_p} {nfet_01v8_lvt sum2 2 0.15 1 p1e vg2_p sum2_p}
}
set switch_p {
    {pfet_01v8_lvt k1 2 0.35 1 p1b inn k1_p} {pfet_01v8_lvt k1 2 0.35 1 p2b vcmo k1_p}
    {pfet_01v8_lvt k4 2 0.35 1 p1b outp k4_p} {pfet_01v8_lvt k4 2 0.35 1 p2b vcmo k4_p}
    {pfet_01v8_lvt k5 2 0.35 1 p1b o1_p k5_p} {pfet_01v8_lvt k5 2 0.35 1 p2b vcmo k5_p}
    {pfet_01v8_lvt k6 2 0.35 1 p1b outp k6_p} {pfet_01v8_lvt k6 2 0.35 1 p2b vcmo k6_p}
}

# capacitor arrays, unit rows from the axis outward with a dummy column and dummy end rows
# CA has five units a half, so its P and N centroids lie off the axis by a fifth of the inner column's
# distance from it; the single K4, K3 and K5 units sit side by side on the axis.
set unit {cap unit 4.85 4.85}
set dummy [list {*}$unit vss vss]
set ring [lrepeat 4 $dummy]
set array1_top [list [list {*}$unit sum1_p k4_p] [list {*}$unit vg1_n o1_n] [list {*}$unit vg1_p o1_p] $dummy]
set array1_bottom [list [list {*}$unit vg1_p o1_p] [list {*}$unit vg1_p o1_p] [list {*}$unit vg1_n o1_n] $dummy]
set array1_edge {{cap ca 11.768 3.014 vg1_p o1_p} {cap k1 10.908 3.08 sum1_p k1_p}}
set array2_top [list [list {*}$unit vg2_p inn] [list {*}$unit vg2_p outp] [list {*}$unit vg2_n outn] $dummy]
set array2_bottom [list [list {*}$unit sum2_p k5_p] [list {*}$unit vg2_n outn] [list {*}$unit vg2_p outp] $dummy]
set array2_edge {{cap cb 8.429 3.378 vg2_p outp} {cap k5 11.573 3.028 sum2_p k5_p} {cap k6 9.809 3.188 sum2_p k6_p}}

# rows from the bottom up
set rows [list \
    cell {ota2 {vg_p vg2_p vg_n vg2_n out_p outp out_n outn fold_p {} fold_n {}}} \
    cap $ring cap $array2_bottom cap $array2_top cap $ring cap $array2_edge \
    n $switch_n p $switch_p \
    cap $array1_edge cap $ring cap $array1_bottom cap $array1_top cap $ring \
    cell {ota1 {vg_p vg1_p vg_n vg1_n out_p o1_p out_n o1_n fold_p trimp fold_n trimn}}]

# track order in a channel, counted from the row
# The summing nodes sit between the virtual grounds inside the vss shields, so that no bottom-plate
# track runs beside its own top plate's track and adds to that capacitor.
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

# rows, channels and spines, inner to outer
channels $rows
spines {vg1_p sum1_p vss sum2_p vg2_p vss outp o1_p inn k1_p k4_p k5_p k6_p vcmo vcmi vbcm vbn vbnc vbp vbpc
    vbt vdd p1e p2e p1 p1b p2 p2b} {}
draw_tracks
draw_spines

# label the ports
label_ports {inp inn outp outn trimp trimn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss}

# write the GDS
write_gds biquad_lq
quit -noprompt
