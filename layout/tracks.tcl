# Rows, tracks and spines

# net partners: the P half is drawn at x < 0 and mirrored to x > 0 with each net swapped for its partner
proc partners {pairs} {
    set ::partner {}
    set ::left_nets {}
    foreach {p n} $pairs {
        dict set ::partner $p $n
        dict set ::partner $n $p
        lappend ::left_nets $p
    }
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

# finger pitch of the kit's MOSFET cells; below 0.19 um the contacts set it, not the gate length
proc pitch {l} {expr {max($l + 0.29, 0.48)}}

# MOSFET with its diffusion bottom at y: sources joined on met1 below, drains on met2 across the middle,
# gates on met1 above; three via stacks on the outer side (side -1 left, +1 right)
# Below 0.19 um with more than one finger the kit puts every other gate contact below the diffusion, so
# the sources join on met3 a quarter of the way up and a second gate bar below meets the first beside the device.
proc fet {name model w l nf x y side gate source drain} {
    set p [pitch $l]
    set pmos [string match p* $model]
    set alternate [expr {$nf > 1 && $l < 0.19}]
    set mid [expr {$y + $w / 2.0}]
    set top [expr {$y + $w}]
    set gy [expr {$top + ($pmos ? 0.32 : 0.275)}]
    set sy [expr {$alternate ? $y + $w / 4.0 : $y - 0.35}]
    set half [expr {$nf * $p / 2.0 + 0.145}]
    set cell [device $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    set offset [expr {$alternate ? 0 : ($pmos ? -0.18 : -0.155)}]
    place $cell $name $x [expr {$mid - $offset}] 0
    set xg [expr {$x + $side * ($half + 0.6)}]
    set xd [expr {$xg + $side * 0.8}]
    set xs [expr {$xd + $side * 0.8}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $side * ($k - $nf / 2.0) * $p}]
        if {$k % 2 == 0 && $alternate} {
            stack $sx $sy 1 3
        } elseif {$k % 2 == 0} {
            rect m1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $y
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$mid - 0.16}] [expr {$sx + 0.13}] [expr {$mid + 0.16}]
            square via1 $sx $mid 0.26
        }
    }
    set first [expr {$x - $side * $nf / 2.0 * $p}]
    if {$alternate} {
        set by [expr {$y - ($gy - $top)}]
        rect m3 $first [expr {$sy - 0.2}] $xs [expr {$sy + 0.2}]
        rect m1 [expr {$first + $side * $p / 2.0}] [expr {$by - 0.115}] $xg [expr {$by + 0.115}]
        rect m1 [expr {$xg - 0.115}] [expr {$by - 0.115}] [expr {$xg + 0.115}] $gy
        stack $xs $sy 3 4
    } else {
        rect m1 $first [expr {$sy - 0.15}] $xs [expr {$sy + 0.15}]
        stack $xs $sy 1 4
    }
    rect m2 [expr {$first + $side * ($p - 0.2)}] [expr {$mid - 0.17}] $xd [expr {$mid + 0.17}]
    rect m1 [expr {$first + $side * $p / 2.0}] [expr {$gy - 0.115}] $xg [expr {$gy + 0.115}]
    stack $xd $mid 2 4
    stack $xg [expr {$gy + 0.1}] 1 4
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
    return [expr {$nf * [pitch $l] + 2.84 + 0.6}]
}

# row of items from the axis outward; a pair {left right} gives both halves explicitly
# Capacitor rows leave 1.5 um free on each side of the axis for the track crossings.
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
        set inner [expr {$kind eq "cap" ? $width / 2.0 - 0.7 : [lindex $left 4] * [pitch [lindex $left 3]] / 2.0 + 0.245}]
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

# rank of the nets that every channel orders alike, counted from the row: clocks first, so that their
# risers cross nothing, vdd, the biases and references, the other nets without a partner, vss, then the
# P and N nets; a script ranks its own signals above these
proc common_rank {net} {
    switch -glob -- $net {
        p1 - p1b - p1e - p2 - p2b - p2e {return 0}
        vdd {return 1}
        vb* - vcm* {return 2}
        vss {return 4}
    }
    if {[dict exists $::partner $net]} {return 5}
    return 3
}

# track order inside a group, after the rank that each script gives its nets
proc by_rank {a b} {
    set order [expr {[rank $a] - [rank $b]}]
    if {$order != 0} {return $order}
    string compare $a $b
}

# vss shields in a channel: one below the partnered nets, one on each side of the shielded ones, one on top
# The nets without a partner (clocks, supply, biases) sit below the first shield.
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
# heights, the lower one in their own half and the upper one in the other, and swap on the axis
# The swap gives each half's own net the same neighbours above and below, whatever the order; with one
# height a net, the higher of the two saw more of the next row and of the nets above it.
proc twisted {nets heights} {
    set levels {}
    foreach net $nets height $heights {
        if {[dict exists $levels $net]} {
            lappend ::shield($::row) $height
        } elseif {[dict exists $::partner $net] && [dict exists $levels [other $net]]} {
            set lower [lindex [dict get $levels [other $net]] 0]
            set own [expr {[lsearch -exact $::left_nets $net] >= 0}]
            dict set levels $net [expr {$own ? [list $lower $height] : [list $height $lower]}]
            dict set levels [other $net] [expr {$own ? [list $height $lower] : [list $lower $height]}]
        } else {
            dict set levels $net [list $height $height]
        }
    }
    return $levels
}
proc level {r net x} {lindex [dict get $::tracks($r) $net] [expr {$x < 0 ? 0 : 1}]}

# place the rows and plan their channels, from the bottom up; each channel holds one met3 track for
# every net of the row below it, and every pin of that row rises on met4 to its net's track
proc channels {rows} {
    set y 0.0
    set ::row 0
    foreach {kind items} $rows {
        set y [expr {$y + ($kind eq "p" || $kind eq "n" ? 1.8 : 0.8)}]
        if {$kind eq "cell"} {
            set top [placed_cell $y {*}$items]
        } else {
            set top [row $kind $y $items]
        }
        set nets [lsort -unique [lmap p $::pins($::row) {lindex $p 0}]]
        set nets [shields [lsort -command by_rank $nets]]
        set base [expr {$top + ($kind eq "cap" ? 1.6 : 1.0)}]
        set heights {}
        foreach net $nets {
            set gap [expr {$net in $::outputs ? 1.6 : 0.8}]
            set base [expr {$base + $gap - 0.8}]
            lappend heights [g $base]
            set base [expr {$base + $gap}]
        }
        set ::shield($::row) {}
        set ::tracks($::row) [twisted $nets $heights]
        set y [expr {$base + 0.4}]
        set what [expr {$kind eq "cell" ? "cell [lindex $items 0]" : "$kind, [llength $items] items a half"}]
        puts "row $::row: $what, [llength $nets] tracks, top at [g $top] um"
        incr ::row
    }
    set ::rows_total $::row
    return $y
}

# met4 spines join the channels of a net, P nets in the left field and N nets in the right, shared nets
# in both, in the order given from the core outward; a port gets a spine even in one channel
proc spines {order ports} {
    set edge 0
    for {set r 0} {$r < $::rows_total} {incr r} {set edge [expr {max($edge, $::extent($r) + 1.0)}]}
    set field [expr {$edge + 2.0}]
    foreach net $order {
        set used 0
        for {set r 0} {$r < $::rows_total} {incr r} {
            if {[dict exists $::tracks($r) $net] || [dict exists $::tracks($r) [other $net]]} {incr used}
        }
        if {$used < 2 && !($used == 1 && $net in $ports)} continue

        set gap [expr {$net in $::outputs ? 2.0 : 1.0}]
        set x [g [expr {$field + $gap - 1.0}]]
        set field [expr {$field + 2 * $gap - 1.0}]
        foreach side {-1 1} {
            set name [expr {$side < 0 ? $net : [other $net]}]
            lappend ::spines($name) [g [expr {$side * $x}]]
        }
    }

    # spine ends
    foreach net [array names ::spines] {set ::low($net) 1e9; set ::high($net) -1e9}
    for {set r 0} {$r < $::rows_total} {incr r} {
        dict for {net levels} $::tracks($r) {
            if {![info exists ::spines($net)]} continue
            set ty [level $r $net [lindex $::spines($net) 0]]
            set ::low($net) [expr {min($::low($net), $ty)}]
            set ::high($net) [expr {max($::high($net), $ty)}]
        }
    }
    return $field
}

# the two halves of a twisted track: both nets take the same path, mirrored, one bridging the other on
# met4 and the other passing under it on met2; the two swap layers at each crossing of the same pair,
# so that neither net carries more of the lower layer
# Both nets of a crossing take its number from the pair's count, whichever of them is drawn first, because
# a rising net drawn before its falling partner would otherwise put both on met4 and short them.
proc swap {net left right y_left y_right x} {
    set pair [lsort [list $net [other $net]]]
    set rising [expr {$y_left < $y_right}]
    set crossing [list $pair [expr {min($y_left, $y_right)}]]
    if {![info exists ::crossing_number($crossing)]} {
        set ::crossing_number($crossing) [expr {[info exists ::crossings($pair)] ? $::crossings($pair) : 0}]
        incr ::crossings($pair)
    }
    set count $::crossing_number($crossing)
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

# start a pair on the other layer: the P net passes under its partner at its first crossing
proc start_under {net} {set ::crossings([lsort [list $net [other $net]]]) 1}

# the crossings sit on the axis, which every riser that reaches the twisted tracks must leave free
proc crossing_room {r} {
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
}

# more places that a track must reach, beside its pins and spines; a script may name some
proc reach_more {r net} {return {}}

# how far each track runs: to its pins, its spines and whatever the script adds, and as far as its
# partner's mirror image, so that both nets of a pair run the same length beside their neighbours (the
# outer segments of the input pair would lengthen one)
proc spans {} {
    for {set r 0} {$r < $::rows_total} {incr r} {
        set reach {}
        dict for {net levels} $::tracks($r) {
            set xs [lmap p $::pins($r) {if {[lindex $p 0] ne $net} continue; lindex $p 1}]
            if {[info exists ::spines($net)]} {lappend xs {*}$::spines($net)}
            lappend xs {*}[reach_more $r $net]
            dict set reach $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        dict for {net levels} $::tracks($r) {
            lassign [dict get $reach $net] left right
            lassign [dict get $reach [other $net]] partner_left partner_right
            set ::span($r,$net) [list [expr {min($left, -$partner_right)}] [expr {max($right, -$partner_left)}]]
        }
    }
}
proc crosses {r net} {
    lassign $::span($r,$net) left right
    lassign [dict get $::tracks($r) $net] y_left y_right
    expr {$y_left != $y_right && $left < 0 && $right > 0}
}

# each pair crosses an even number of times where it can, so that both nets carry as much met2 as met4;
# a pair with an odd count runs across the axis in one more channel that it has a track in
proc balance {} {
    set counts {}
    foreach net $::left_nets {set count($net) 0}
    for {set r 0} {$r < $::rows_total} {incr r} {
        foreach net $::left_nets {
            if {[dict exists $::tracks($r) $net] && [crosses $r $net]} {incr count($net)}
        }
    }
    foreach net $::left_nets {
        for {set r 0} {$r < $::rows_total && $count($net) % 2} {incr r} {
            if {![dict exists $::tracks($r) $net] || [crosses $r $net]} continue
            foreach name [list $net [other $net]] {
                lassign $::span($r,$name) left right
                set ::span($r,$name) [list [expr {min($left, -1.2)}] [expr {max($right, 1.2)}]]
            }
            incr count($net)
        }
        if {$count($net) > 0} {lappend counts $net $count($net)}
    }
    return $counts
}

# draw the tracks, with a via to each spine they meet, the shields and the risers
proc draw_tracks {} {
    spans
    set counts [balance]
    for {set r 0} {$r < $::rows_total} {incr r} {
        crossing_room $r
        dict for {net levels} $::tracks($r) {
            lassign $::span($r,$net) left right
            lassign $levels y_left y_right
            if {$y_left == $y_right || $left > 0 || $right < 0} {
                track $left $right [expr {$left > 0 ? $y_right : $y_left}]
            } elseif {$left > -1.2 || $right < 1.2} {
                error "row $r: $net does not reach across its crossing"
            } else {
                swap $net $left $right $y_left $y_right 0
            }
            if {[info exists ::spines($net)]} {
                foreach x $::spines($net) {stack $x [level $r $net $x] 3 4}
            }
            set ::track_end($net) [list $left $y_left]
        }

        set xs [lmap p $::pins($r) {lindex $p 1}]
        lappend xs {*}$::spines(vss)
        foreach ty $::shield($r) {
            track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty
            foreach x $::spines(vss) {stack $x $ty 3 4}
        }
        foreach p $::pins($r) {
            lassign $p net x py
            set ty [level $r $net $x]
            riser $x $py $ty
            stack $x $ty 3 4
        }
    }
    foreach {net count} $counts {puts "crossings of $net and [other $net]: $count"}
    return $counts
}

# draw the spines, up to the given height for the ports
# The vss spines run on to every shield, which may lie beyond the channels that hold a vss track.
proc draw_spines {{ports {}} {top 0}} {
    foreach r [array names ::shield] {
        foreach ty $::shield($r) {
            set ::low(vss) [expr {min($::low(vss), $ty)}]
            set ::high(vss) [expr {max($::high(vss), $ty)}]
        }
    }
    foreach net [array names ::spines] {
        set high [expr {$net in $ports ? $top : $::high($net) + 0.25}]
        foreach x $::spines($net) {riser $x [expr {$::low($net) - 0.25}] $high}
    }
}

# read the OTA cell's size and ports, as layout/ota.tcl lists them
proc read_ota {folder} {
    set ::ota_ports {}
    set file [open $folder/ota.ports]
    foreach line [split [string trim [read $file]] \n] {
        lassign $line net x y
        if {$net eq "size"} {
            set ::ota_half $x
            set ::ota_height $y
        } else {
            lappend ::ota_ports [list $net $x $y]
        }
    }
    close $file
}

# place the OTA cell on the axis with its ports renamed; a port renamed {} stays unconnected
# Each port's riser starts 0.3 um down its spine, inside the cell.
proc placed_cell {y name names} {
    getcell ota child 0 0 parent 0um [g $y]um
    identify $name
    set ::extent($::row) $::ota_half
    foreach port $::ota_ports {
        lassign $port net x py
        if {[dict exists $names $net]} {set net [dict get $names $net]}
        if {$net eq ""} continue
        pin $net $x [expr {$y + $py - 0.3}]
    }
    return [expr {$y + $::ota_height}]
}

# the place beyond the other half's spine of a net, for a track that crosses its own half's spine
proc across {r net spine} {
    set x [lindex $::spines($spine) 0]
    set ty [level $r $net $x]
    if {$ty > $::low($spine) && $ty < $::high($spine)} {
        return [list [expr {-$x - ($x > 0 ? 0.8 : -0.8)}]]
    }
    return {}
}

# label the ports on met4 at the top of a spine, or on met3 at a track's left end
# A track wholly in the right half starts there, at the height that the net takes in that half.
proc label_ports {nets} {
    foreach net $nets {
        if {[info exists ::spines($net)]} {
            set x [lindex $::spines($net) 0]
            set ly [expr {$::high($net) + 0.1}]
            box [g [expr {$x - 0.2}]]um [g $ly]um [g [expr {$x + 0.2}]]um [g [expr {$ly + 0.1}]]um
            label $net c met4
        } else {
            set x [lindex $::track_end($net) 0]
            for {set r 0} {$r < $::rows_total} {incr r} {
                if {[dict exists $::tracks($r) $net]} {set ty [level $r $net $x]}
            }
            box [g [expr {$x - 0.2}]]um [g [expr {$ty - 0.15}]]um [g $x]um [g [expr {$ty + 0.15}]]um
            label $net c met3
        }
        port make
    }
}

# write the top cell into build/layout, with its size and spine count for the log
proc write_gds {name} {
    select top cell
    lassign [box size] width height
    puts "$name: [magic::i2u $width] x [magic::i2u $height] um, [array size ::spines] spines"
    gds write $::out/$name.gds
}
