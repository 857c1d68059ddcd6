# High-Q biquad layout

set out build/layout
file mkdir $out
load biquad_hq
snap internal

# net partners: the P half is drawn at x < 0 and mirrored to x > 0 with each net swapped for its partner
set partner {}
set left_nets {}
foreach {p n} {vg1_p vg1_n vg2_p vg2_n o1_p o1_n outp outn inn inp k1_p k1_n k4_p k4_n k5_p k5_n
    sum1_p sum1_n sum2_p sum2_n fold1_p fold1_n fold2_p fold2_n src1_p src1_n src2_p src2_n
    rt1_p rt1_n rb1_p rb1_n rt2_p rt2_n rb2_p rb2_n} {
    dict set partner $p $n
    dict set partner $n $p
    lappend left_nets $p
}
proc other {net} {
    if {[dict exists $::partner $net]} {return [dict get $::partner $net]}
    return $net
}

# geometry helpers, in um on the 5 nm grid
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal lo to metal hi
set pads {1 0.32 2 0.38 3 0.5 4 0.5}
set cuts {1 {via1 0.26} 2 {via2 0.28} 3 {via3 0.32}}
proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {square m$m $x $y [dict get $::pads $m]}
    for {set m $lo} {$m < $hi} {incr m} {
        lassign [dict get $::cuts $m] cut size
        square $cut $x $y $size
    }
}

# kit device cell, generated once for each parameter set
proc device {model args} {
    set key "$model $args"
    if {![info exists ::cells($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$model scratch {*}$args
        set ::cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $::cells($key)
}
proc place {cell name x y orient} {
    if {$orient eq "h"} {
        getcell $cell h child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    }
    identify $name
}

# pin of a net: a met4 point that a riser takes up to the net's track
proc pin {net x y} {lappend ::pins($::row) [list $net [g $x] $y]}

# met3 track from x1 to x2, met4 riser or spine from y1 to y2
proc track {x1 x2 y} {rect m3 [expr {$x1 - 0.25}] [expr {$y - 0.2}] [expr {$x2 + 0.25}] [expr {$y + 0.2}]}
proc riser {x y1 y2} {rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2}

# MOSFET with its diffusion bottom at y: sources joined on met1 below, drains on met2 across the middle,
# gates on met1 above; three via stacks on the outer side (side -1 left, +1 right)
proc fet {name model w l nf x y side gate source drain} {
    set p [expr {$l + 0.29}]
    set pmos [string match p* $model]
    set mid [expr {$y + $w / 2.0}]
    set top [expr {$y + $w}]
    set gy [expr {$top + ($pmos ? 0.32 : 0.275)}]
    set sy [expr {$y - 0.35}]
    set half [expr {$nf * $p / 2.0 + 0.145}]
    set cell [device $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    place $cell $name $x [expr {$mid - ($pmos ? -0.18 : -0.155)}] 0
    set xg [expr {$x + $side * ($half + 0.6)}]
    set xd [expr {$xg + $side * 0.8}]
    set xs [expr {$xd + $side * 0.8}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $side * ($k - $nf / 2.0) * $p}]
        if {$k % 2 == 0} {
            rect m1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $y
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$mid - 0.16}] [expr {$sx + 0.13}] [expr {$mid + 0.16}]
            square via1 $sx $mid 0.26
        }
    }
    set first [expr {$x - $side * $nf / 2.0 * $p}]
    rect m1 $first [expr {$sy - 0.15}] $xs [expr {$sy + 0.15}]
    rect m2 [expr {$first + $side * ($p - 0.2)}] [expr {$mid - 0.17}] $xd [expr {$mid + 0.17}]
    rect m1 [expr {$first + $side * $p / 2.0}] [expr {$gy - 0.115}] $xg [expr {$gy + 0.115}]
    stack $xd $mid 2 4
    stack $xg [expr {$gy + 0.1}] 1 4
    stack $xs $sy 1 4
    pin $drain $xd $mid
    pin $gate $xg [expr {$gy + 0.1}]
    pin $source $xs $sy
    return [list [expr {2 * $half + 2.55}] [expr {$gy + 0.4}]]
}

# MIM capacitor with its bottom plate's lower edge at y; the P half's strip faces the axis
proc cap {name w l x y side top bottom} {
    set width [expr {$w + 1.86}]
    set cy [expr {$y + $l / 2.0 + 0.2}]
    set orient [expr {$side < 0 ? "0" : "h"}]
    set o [expr {$side < 0 ? 1 : -1}]
    place [device cap_mim_m3_1 w $w l $l] $name $x $cy $orient
    pin $top [expr {$x - $o * 0.93}] $cy
    pin $bottom [expr {$x + $o * ($width / 2.0 - 0.26)}] $cy
    return [list [expr {$width + 1.4}] [expr {$y + $l + 0.4}]]
}

# substrate or well tap along a row, joined at both ends
proc tap {kind x1 x2 y} {
    set y1 [expr {$y - 0.085}]
    set y2 [expr {$y + 0.085}]
    rect [expr {$kind eq "n" ? "psd" : "nsd"}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect [expr {$kind eq "n" ? "psc" : "nsc"}] $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    set net [expr {$kind eq "n" ? "vss" : "vdd"}]
    foreach x [list [expr {$x1 - 0.5}] [expr {$x2 + 0.5}]] {
        rect m1 $x1 [expr {$y - 0.115}] $x [expr {$y + 0.115}]
        stack $x $y 1 4
        pin $net $x $y
    }
}

# one item of a row; the right half gets the mirror image with partner nets
proc item {spec x y side} {
    set kind [lindex $spec 0]
    if {$side > 0} {
        set spec [lmap field $spec {other $field}]
    }
    set name [lindex $spec 1]_[incr ::count]
    if {$kind eq "cap"} {
        lassign $spec kind - w l top bottom
        return [cap $name $w $l $x $y $side $top $bottom]
    }
    lassign $spec model - w l nf gate source drain
    return [fet $name $model $w $l $nf $x $y $side $gate $source $drain]
}
proc item_width {spec} {
    if {[lindex $spec 0] eq "cap"} {return [expr {[lindex $spec 2] + 3.26}]}
    lassign $spec model name w l nf
    return [expr {$nf * ($l + 0.29) + 2.84 + 0.6}]
}

# row of items from the axis outward; a pair {left right} gives both halves explicitly
proc row {kind y items} {
    set cursor [expr {$kind eq "cap" ? 1.5 : 0.6}]
    set top $y
    foreach spec $items {
        if {[llength [lindex $spec 0]] > 1} {
            lassign $spec left right
        } else {
            set left $spec
            set right $spec
        }
        set width [item_width $left]
        set inner [expr {$kind eq "cap" ? $width / 2.0 - 0.7 : [lindex $left 4] * ([lindex $left 3] + 0.29) / 2.0 + 0.245}]
        set x [expr {round(($cursor + $inner) * 200) / 200.0}]
        set top [expr {max($top, [lindex [item $left [expr {-$x}] $y -1] 1])}]
        if {[llength [lindex $spec 0]] > 1} {
            set right [lmap field $right {other $field}]
        }
        item $right $x $y 1
        set cursor [expr {$cursor + $width}]
    }
    set ::extent($::row) $cursor
    if {$kind ne "cap"} {
        tap $kind [expr {-$cursor}] $cursor [expr {$y - 1.0}]

        # a second well tap above, because the 20 um fingers reach past the 15 um latch-up distance
        if {$kind eq "p"} {
            tap $kind [expr {-$cursor}] $cursor [expr {$top + 0.5}]
            set top [expr {$top + 0.9}]
            rect nwell [expr {-$cursor - 1.0}] [expr {$y - 1.6}] [expr {$cursor + 1.0}] [expr {$top + 0.2}]
        }
    }
    return $top
}

# OTA PMOS rows: the input pair ABBA at the centre of the first, each segment between two dummies, the
# tail halves outward; the second holds the cascodes and sources; each takes two of the CMFB's PMOS switches
# A dummy on each side of every pair segment gives both inputs the same neighbours; with one dummy at the
# outer end, only the outer segment's gate and drain stacks faced its vdd diffusion.
proc ota_pair {i vp vn} {
    set pair {pfet_01v8_lvt pair 10 0.6 7}
    set dummy {pfet_01v8_lvt dummy 10 0.6 2 vdd vdd vdd}
    list \
        $dummy \
        [list [list {*}$pair $vn tail$i fold${i}_n] [list {*}$pair $vn tail$i fold${i}_n]] \
        $dummy \
        [list [list {*}$pair $vp tail$i fold${i}_p] [list {*}$pair $vp tail$i fold${i}_p]] \
        $dummy \
        [list pfet_01v8_lvt tail 16 2 4 vbt vdd tail$i] \
        [list pfet_01v8_lvt cmfb 0.42 0.35 1 p1b vcmo rt${i}_p] \
        [list pfet_01v8_lvt cmfb 0.42 0.35 1 p1b vbcm rb${i}_p]
}
proc ota_load {i out} {
    list \
        [list pfet_01v8_lvt cascode 20 1 8 vbpc src${i}_p $out] \
        [list pfet_01v8_lvt source 20 2 6 vbp vdd src${i}_p] \
        [list pfet_01v8_lvt cmfb 0.42 0.35 1 p2b $out rt${i}_p] \
        [list pfet_01v8_lvt cmfb 0.42 0.35 1 p2b cmfb$i rb${i}_p]
}

# OTA NMOS row: folding sinks and cascode, then the CMFB's NMOS switches
proc ota_nmos {i out} {
    list \
        [list nfet_01v8 sink 12.225 1 4 vbn vss fold${i}_p] \
        [list nfet_01v8 sink 4 0.5 1 cmfb$i vss fold${i}_p] \
        [list nfet_01v8 cascode 6 0.6 4 vbnc fold${i}_p $out] \
        [list nfet_01v8_lvt cmfb 0.42 0.15 1 p1 vcmo rt${i}_p] \
        [list nfet_01v8_lvt cmfb 0.42 0.15 1 p1 vbcm rb${i}_p] \
        [list nfet_01v8_lvt cmfb 0.42 0.15 1 p2 $out rt${i}_p] \
        [list nfet_01v8_lvt cmfb 0.42 0.15 1 p2 cmfb$i rb${i}_p]
}

# CMFB refresh and sense capacitors
proc cmfb_caps {i out} {
    list [list cap refresh 4.85 4.85 rt${i}_p rb${i}_p] [list cap sense 6.92 6.92 $out cmfb$i]
}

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
    p [ota_load 2 outp] p [ota_pair 2 vg2_p vg2_n] n [ota_nmos 2 outp] cap [cmfb_caps 2 outp] \
    cap $ring2 cap $array2_bottom cap $array2_top cap $ring2 cap $array2_edge \
    n $switch_n p $switch_p \
    cap $array1_edge cap $ring1 cap $array1_bottom cap $array1_top cap $ring1 \
    cap [cmfb_caps 1 o1_p] n [ota_nmos 1 o1_p] p [ota_pair 1 vg1_p vg1_n] p [ota_load 1 o1_p]]

# track order in a channel, counted from the row: clocks first, so that their risers cross nothing, then
# the other nets that have no partner, and above them every P and N net, with the virtual grounds and
# summing nodes last but for the second outputs, between two vss shields
# The summing nodes sit inside the shields because a bottom-plate track beside its own top plate's
# track adds to that capacitor; in the order vg1, sum1, sum2, vg2 each neighbour pair only couples a
# virtual ground to vcmi.
# A P net's track and its partner's lie at different heights, so a vss shield separates every
# partnered net from the unpartnered ones below and from the next row above; otherwise the nearer
# of the two sees more of the supply, the biases, the clocks and vcmo, and the ripple turns differential.
proc rank {net} {
    switch -glob -- $net {
        p1 - p1b - p1e - p2 - p2b - p2e {return 0}
        vdd {return 1}
        vb* - vcm* {return 2}
        vss {return 4}
        vg1* {return 6}
        sum1* {return 7}
        sum2* {return 8}
        vg2* {return 9}
        outp - outn {return 10}
    }
    if {[dict exists $::partner $net]} {return 5}
    return 3
}
proc shielded {net} {expr {[rank $net] >= 6 && [rank $net] <= 9}}
proc by_rank {a b} {
    set order [expr {[rank $a] - [rank $b]}]
    if {$order != 0} {return $order}
    string compare $a $b
}

# the OTA outputs drive long tracks, so these get a free track or spine place on either side
set outputs {o1_p o1_n outp outn}

# vss shields in a channel: below the partnered nets, on both sides of the virtual grounds and summing
# nodes, and on top
proc shields {nets} {
    if {[lsearch -exact -not $nets vss] < 0 || [rank [lindex $nets end]] < 5} {return $nets}
    set nets [lsearch -all -inline -not $nets vss]
    set planned {}
    set group -1
    foreach net $nets {
        set rank [rank $net]
        set now [expr {$rank < 5 ? 0 : ($rank == 5 ? 1 : ([shielded $net] ? 2 : 3))}]
        if {$now != $group && $now > 0} {lappend planned vss}
        lappend planned $net
        set group $now
    }
    if {$group > 0} {lappend planned vss}
    return $planned
}

# heights of each track in the left and the right half: a P net and its partner take two neighbouring
# heights, the lower one in their own half and the upper one in the other, and swap at a crossing
# The swap makes each half's own net see the same neighbours above and below it, whatever the order.
proc twisted {nets heights} {
    set levels {}
    foreach net $nets height $heights {
        if {[dict exists $levels $net]} {
            lappend ::shield($::row) $height
        } elseif {[dict exists $::partner $net] && [dict exists $levels [other $net]]} {
            set lower [lindex [dict get $levels [other $net]] 0]
            set upper $height
            set own [expr {[lsearch -exact $::left_nets $net] >= 0}]
            dict set levels $net [expr {$own ? [list $lower $upper] : [list $upper $lower]}]
            dict set levels [other $net] [expr {$own ? [list $upper $lower] : [list $lower $upper]}]
        } else {
            dict set levels $net [list $height $height]
        }
    }
    return $levels
}
proc level {r net x} {lindex [dict get $::tracks($r) $net] [expr {$x < 0 ? 0 : 1}]}

# place the rows and plan their channels, from the bottom up; each channel holds one met3 track for
# every net of the row below it, and every pin of that row rises on met4 to its net's track
set y 0.0
set row 0
foreach {kind items} $rows {
    set y [expr {$y + ($kind eq "cap" ? 0.8 : 1.8)}]
    set top [row $kind $y $items]
    set nets [lsort -unique [lmap p $pins($row) {lindex $p 0}]]
    set nets [lsort -command by_rank $nets]
    set nets [shields $nets]
    set base [expr {$top + ($kind eq "cap" ? 1.6 : 1.0)}]
    set heights {}
    foreach net $nets {
        set gap [expr {$net in $outputs ? 1.6 : 0.8}]
        set base [expr {$base + $gap - 0.8}]
        lappend heights [g $base]
        set base [expr {$base + $gap}]
    }
    set shield($row) {}
    set tracks($row) [twisted $nets $heights]
    set y [expr {$base + 0.4}]
    puts "row $row: $kind, [llength $items] items a half, [llength $nets] tracks, top at [g $top] um"
    incr row
}
set rows_total $row

# the two halves of a twisted track: both nets take the same path, mirrored, one bridging the other on
# met4 and the other passing under it on met2; the two swap layers at each crossing of the same pair,
# so that neither net carries more of the lower layer
proc swap {net left right y_left y_right x} {
    set pair [lsort [list $net [other $net]]]
    set rising [expr {$y_left < $y_right}]
    set count [expr {[info exists ::crossings($pair)] ? $::crossings($pair) : 0}]
    if {$rising} {incr ::crossings($pair)}
    set layer [expr {($count % 2 == 0) == $rising ? 4 : 2}]
    set metal m$layer
    set lo [expr {min($layer, 3)}]
    set hi [expr {max($layer, 3)}]
    set middle [expr {($y_left + $y_right) / 2.0}]
    set x1 [expr {$x - 0.8}]
    set x2 [expr {$x + 0.8}]
    track $left $x1 $y_left
    stack $x1 $y_left $lo $hi
    rect $metal [expr {$x1 - 0.2}] [expr {min($y_left, $middle) - 0.2}] [expr {$x1 + 0.2}] [expr {max($y_left, $middle) + 0.2}]
    rect $metal [expr {$x1 - 0.2}] [expr {$middle - 0.2}] [expr {$x2 + 0.2}] [expr {$middle + 0.2}]
    rect $metal [expr {$x2 - 0.2}] [expr {min($y_right, $middle) - 0.2}] [expr {$x2 + 0.2}] [expr {max($y_right, $middle) + 0.2}]
    stack $x2 $y_right $lo $hi
    track $x2 $right $y_right
}

# crossing place of a channel's twisted tracks: the axis, which every riser must leave free
proc crossing_x {r} {
    set lowest 1e9
    dict for {net levels} $::tracks($r) {
        lassign $levels a b
        if {$a != $b} {set lowest [expr {min($lowest, $a, $b)}]}
    }
    foreach p $::pins($r) {
        lassign $p net px py
        if {abs($px) < 1.65 && [level $r $net $px] > $lowest - 0.6} {
            error "row $r: the riser of $net at $px um leaves no room for the crossing on the axis"
        }
    }
    return 0
}

# met4 spines join the channels of a net: P nets in the left field, N nets in the right, shared nets
# in both; inner to outer, with vss shielding the virtual grounds and summing nodes, and the clocks outermost
set spine_order {vg1_p sum1_p vss sum2_p vg2_p vss outp o1_p inn k1_p k4_p k5_p fold1_p fold2_p
    src1_p src2_p rt1_p rb1_p rt2_p rb2_p cmfb1 cmfb2 tail1 tail2 vcmo vcmi vbcm vbn vbnc vbp vbpc vbt
    vdd p1e p2e p1 p1b p2 p2b}
set edge 0
for {set r 0} {$r < $rows_total} {incr r} {set edge [expr {max($edge, $extent($r) + 1.0)}]}
set field [expr {$edge + 2.0}]
foreach net $spine_order {
    set used {}
    for {set r 0} {$r < $rows_total} {incr r} {
        if {[dict exists $tracks($r) $net] || [dict exists $tracks($r) [other $net]]} {
            lappend used $r
        }
    }
    if {[llength $used] < 2} continue

    set gap [expr {$net in $outputs ? 2.0 : 1.0}]
    set x [g [expr {$field + $gap - 1.0}]]
    set field [expr {$field + 2 * $gap - 1.0}]
    foreach side {-1 1} {
        set name [expr {$side < 0 ? $net : [other $net]}]
        lappend spines($name) [g [expr {$side * $x}]]
    }
}

# find the spine ends
foreach net [array names spines] {set low($net) 1e9; set high($net) -1e9}
for {set r 0} {$r < $rows_total} {incr r} {
    dict for {net levels} $tracks($r) {
        if {![info exists spines($net)]} continue
        set ty [level $r $net [lindex $spines($net) 0]]
        set low($net) [expr {min($low($net), $ty)}]
        set high($net) [expr {max($high($net), $ty)}]
    }
}

# draw the tracks, with a via to each spine they meet, and the risers
for {set r 0} {$r < $rows_total} {incr r} {
    set crossing [crossing_x $r]
    set reach {}
    dict for {net levels} $tracks($r) {
        set xs [lmap p $pins($r) {if {[lindex $p 0] ne $net} continue; lindex $p 1}]
        if {[info exists spines($net)]} {lappend xs {*}$spines($net)}

        # a second output track that crosses its own half's vg1 spine runs on across the other one,
        # so that each first virtual ground sees both second outputs alike
        if {$net in {outp outn}} {
            set vg [expr {$net eq "outp" ? "vg1_p" : "vg1_n"}]
            set x [lindex $spines($vg) 0]
            set ty [level $r $net $x]
            if {$ty > $low($vg) && $ty < $high($vg)} {
                lappend xs [expr {-$x - ($x > 0 ? 0.8 : -0.8)}]
            }
        }
        dict set reach $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # every track reaches as far as its partner's mirror image, so that the two halves of a net have
    # the same length beside their neighbours; the input pair's outer segments otherwise lengthen one
    dict for {net levels} $tracks($r) {
        lassign [dict get $reach $net] left right
        lassign [dict get $reach [other $net]] partner_left partner_right
        set left [expr {min($left, -$partner_right)}]
        set right [expr {max($right, -$partner_left)}]
        lassign $levels y_left y_right
        if {$y_left != $y_right && $left < 0 && $right > 0 && ($left > $crossing - 1.2 || $right < $crossing + 1.2)} {
            error "row $r: $net does not reach across its crossing at $crossing"
        }
        if {$y_left == $y_right || $left > 0 || $right < 0} {
            set ty [expr {$left > 0 ? $y_right : $y_left}]
            track $left $right $ty
        } else {
            swap $net $left $right $y_left $y_right $crossing
        }
        if {[info exists spines($net)]} {
            foreach x $spines($net) {stack $x [level $r $net $x] 3 4}
        }
        set track_end($net) [list $left $y_left]
    }
    set xs [lmap p $pins($r) {lindex $p 1}]
    lappend xs {*}$spines(vss)
    foreach ty $shield($r) {
        track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty
        foreach x $spines(vss) {stack $x $ty 3 4}
    }
    foreach p $pins($r) {
        lassign $p net x py
        set ty [level $r $net $x]
        riser $x $py $ty
        stack $x $ty 3 4
    }
}

# draw the spines
foreach net [array names spines] {
    foreach x $spines($net) {riser $x [expr {$low($net) - 0.25}] [expr {$high($net) + 0.25}]}
}

# label the ports on met4 at the top of a spine, or on a track's left end
foreach net {inp inn outp outn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss} {
    if {[info exists spines($net)]} {
        set x [lindex $spines($net) 0]
        set ly [expr {$high($net) + 0.1}]
        box [g [expr {$x - 0.2}]]um [g $ly]um [g [expr {$x + 0.2}]]um [g [expr {$ly + 0.1}]]um
        label $net c met4
    } else {
        lassign $track_end($net) x ty
        box [g [expr {$x - 0.2}]]um [g [expr {$ty - 0.15}]]um [g $x]um [g [expr {$ty + 0.15}]]um
        label $net c met3
    }
    port make
}

# write the GDS
select top cell
lassign [box size] width height
puts "biquad_hq: [magic::i2u $width] x [magic::i2u $height] um, [array size spines] spines"
gds write $out/biquad_hq.gds
quit -noprompt
