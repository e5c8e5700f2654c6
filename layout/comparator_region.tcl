namespace eval comparator_region {
    variable cell vtia_core_cmp
    variable sizes
    variable terms
    variable tracks
    variable ports [dict create]
}

proc comparator_region::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc comparator_region::rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc comparator_region::pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# lower and upper are {width height} of the landing pads
proc comparator_region::via {level x y lower upper} {
    pad metal$level $x $y {*}$lower
    pad metal[expr {$level + 1}] $x $y {*}$upper
    pad via$level $x $y 0.2 0.2
}

proc comparator_region::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y {0.4 0.4} {0.4 0.4}
    }
}

proc comparator_region::tap {type x0 x1 y} {
    if {$type eq "ntap"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    rect $diffusion $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y - 0.08}] [expr {$x1 - 0.02}] [expr {$y + 0.08}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
}

# draw one device into a cell of its own and keep its bounding box
proc comparator_region::device {name generator args} {
    variable cell
    variable sizes
    set child ${cell}_$name
    if {[cellname list exists $child] ne "0"} {
        cellname delete $child
    }
    cellname create $child
    load $child -silent
    box values 0 0 0 0
    set parameters [sg13g2::${generator}_defaults]
    dict set parameters doports 0
    foreach {key value} $args {
        dict set parameters $key $value
    }
    sg13g2::${generator}_draw $parameters
    select top cell
    dict set sizes $name [box values]
    dict set sizes $name,parameters $parameters
    return $child
}

proc comparator_region::mos {name type w l nf args} {
    set defaults [list w [expr {double($w) / $nf}] l $l nf $nf guard 0 \
        viagate 0 conn_gates [expr {$nf > 1}]]
    if {$nf == 1} {
        lappend defaults viasrc 0 viadrn 0
    }
    device $name sg13_lv_$type {*}$defaults {*}$args
}

proc comparator_region::selection {child layer x0 y0 x1 y1} {
    load $child -silent
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# place a device cell with its own origin at x y
proc comparator_region::put {name x y} {
    variable cell
    variable sizes
    getcell ${cell}_$name child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    dict set sizes $name,origin [list [snap $x] [snap $y]]
}

proc comparator_region::extent {name} {
    variable sizes
    lassign [dict get $sizes $name] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc comparator_region::param {name key} {
    variable sizes
    return [dict get $sizes $name,parameters $key]
}

# source and drain columns and gate positions, from the generator's pitch
proc comparator_region::columns {name} {
    variable sizes
    lassign [dict get $sizes $name,origin] x y
    set nf [param $name nf]
    set pitch [expr {[param $name l] + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc comparator_region::gate_rows {name} {
    variable sizes
    lassign [dict get $sizes $name,origin] x y
    lassign [dict get $sizes $name] x0 y0 x1 y1
    return [list [expr {$y + $y1 - 0.15}] [expr {$y + $y0 + 0.15}]]
}

proc comparator_region::term {channel net x y} {
    variable terms
    lappend terms [list $channel $net [snap $x] [snap $y]]
}

# wire a device: nets of its columns, their channels, and its gate
proc comparator_region::hook {name nets upper lower gate} {
    variable sizes
    lassign [dict get $sizes $name,origin] x y
    set nf [param $name nf]
    set columns [columns $name]
    lassign [gate_rows $name] top bottom
    lassign $gate gate_net gate_side gate_end
    foreach column $columns net $nets {
        if {$net eq ""} {
            continue
        }
        if {$nf == 1} {
            set outward [expr {$column < $x ? -1 : 1}]
            rect metal1 $column [expr {$y - 0.16}] [expr {$column + 0.23 * $outward}] [expr {$y + 0.16}]
            via 1 $column $y {0.26 0.32} {0.2 0.4}
        }
        if {[string match *:up $net]} {
            term $upper [string range $net 0 end-3] $column $y
        } else {
            term $lower $net $column $y
        }
    }
    if {$gate_net eq ""} {
        return
    }
    if {$gate_side eq "up"} {
        set row $top
        set channel $upper
        set step 0.15
    } else {
        set row $bottom
        set channel $lower
        set step -0.15
    }
    if {$nf == 1} {
        set via_y [expr {$row + $step}]
        if {abs($via_y - $y) < 0.65} {
            set via_y [expr {$y + ($step > 0 ? 0.65 : -0.65)}]
        }
        rect metal1 [expr {$x - 0.13}] $row [expr {$x + 0.13}] $via_y
        set spare [expr {$row == $top ? $bottom : $top}]
        rect metal1 [expr {$x - 0.13}] $spare [expr {$x + 0.13}] [expr {$spare - ($step > 0 ? 0.35 : -0.35)}]
        via 1 $x $via_y {0.26 0.32} {0.2 0.4}
        term $channel $gate_net $x $via_y
    } else {
        if {$gate_end eq "left"} {
            set end [expr {[lindex $columns 0] - 0.6}]
        } else {
            set end [expr {[lindex $columns end] + 0.6}]
        }
        rect metal1 $end [expr {$row - 0.08}] [lindex $columns [expr {$gate_end eq "left" ? 0 : "end"}]] [expr {$row + 0.08}]
        via 1 $end $row {0.32 0.26} {0.2 0.4}
        term $channel $gate_net $end $row
    }
}

# drain labels for a mirror row: the diode's fingers at both ends and spread between
# a single diode finger can only sit at the end, where its drain is not shared
proc comparator_region::mirror_drains {diode mirror diode_fingers total} {
    set count [expr {$total / 2 + 1}]
    set labels [lrepeat $count $mirror]
    lset labels 0 $diode
    if {$diode_fingers == 1} {
        return $labels
    }
    lset labels end $diode
    set inner [expr {($diode_fingers - 2) / 2}]
    for {set i 0} {$i < $inner} {incr i} {
        lset labels [expr {round(($i + 1) * ($count - 1) / double($inner + 1))}] $diode
    }
    return $labels
}

# a mirror row whose drains go up to their tracks and whose sources go to a rail
proc comparator_region::mirror_hook {name diode mirror diode_fingers total rail lower upper gate} {
    set nets {}
    foreach drain [mirror_drains $diode $mirror $diode_fingers $total] {
        lappend nets $drain:up $rail
    }
    hook $name [lrange $nets 0 end-1] $lower $upper $gate
}

proc comparator_region::channel {name top nets {top_margin 0.8}} {
    variable tracks
    set y [expr {$top - $top_margin}]
    set previous 0
    foreach entry $nets {
        lassign $entry net width
        if {$width eq ""} {
            set width 0.3
        }
        if {$previous > 0} {
            set y [expr {$y - 0.4}]
        }
        set y [expr {$y - $width / 2.0}]
        dict set tracks $name,$net [list [snap $y] $width]
        set y [expr {$y - $width / 2.0}]
        set previous 1
    }
    return [expr {$y - 0.8}]
}

proc comparator_region::track_y {channel net} {
    variable tracks
    return [lindex [dict get $tracks $channel,$net] 0]
}

# line the devices of a row up from x, centred on the row, and return the next free x
proc comparator_region::row {names x center {gap 1.5}} {
    variable sizes
    foreach name $names {
        lassign [extent $name] width height
        lassign [dict get $sizes $name] x0 y0 x1 y1
        put $name [expr {$x - $x0}] $center
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

proc comparator_region::row_height {names} {
    set height 0
    foreach name $names {
        set height [expr {max($height, [lindex [extent $name] 1])}]
    }
    return $height
}

proc draw_comparator_region {} {
    namespace eval comparator_region {
        set sizes {}
        set terms {}
        set tracks {}
    }
    namespace upvar comparator_region cell cell sizes sizes terms terms tracks tracks
    set saved_units [units]
    units microns
    set ns comparator_region

    # devices
    ${ns}::mos xpenb pmos 0.6 0.13 1
    ${ns}::mos xpoff pmos 0.5 0.13 1
    ${ns}::mos xpmoff pmos 0.5 0.13 1
    ${ns}::mos xptrip1 pmos 1 0.13 1
    ${ns}::mos xptrip2 pmos 1 0.13 1
    ${ns}::mos xpset pmos 3 0.13 1
    ${ns}::mos xpmirror pmos 64 0.35 8                ;# xpmd and xpup, 4 fingers each
    ${ns}::mos xpbleedl pmos 0.5 0.5 1
    ${ns}::mos xptail pmos 28 0.5 14                  ;# xpbias and xptail, unit finger 2 um
    ${ns}::mos xpbleedr pmos 0.5 0.5 1
    set pair_fingers 4
    ${ns}::mos xpair pmos [expr {24.0 / $pair_fingers * ($pair_fingers * 2 + 2)}] 0.35 \
        [expr {$pair_fingers * 2 + 2}] conn_gates 0   ;# xpin and xpref with a dummy at each end
    ${ns}::mos xnleft nmos 36 0.5 12                  ;# xnleft 4 and xnup 8 fingers
    ${ns}::mos xnright nmos 36 0.5 12                 ;# xnright 4 and xndown 8 fingers
    ${ns}::mos xnenb nmos 0.4 0.13 1
    ${ns}::mos xnoff nmos 0.5 0.13 1
    ${ns}::mos xntrip1 nmos 2 0.13 1
    ${ns}::mos xntrip2 nmos 2 0.13 1
    ${ns}::mos xnset nmos 1 0.13 1
    ${ns}::mos xnhys nmos 2 0.13 1
    ${ns}::device xrhys rppd w 0.5 l 99.5 nx 6 bar 0 vias 0   ;# xrhys1 to xrhys6 in series

    # resistor heads and guard ring
    lassign [dict get $sizes xrhys] x0 y0 x1 y1
    set child ${cell}_xrhys
    set body [${ns}::selection $child pres $x0 $y0 $x1 $y1]
    set upper [${ns}::selection $child pc $x0 0 $x1 $y1]
    set ring [${ns}::selection $child psc $x0 $y0 [expr {$x0 + 0.5}] $y1]
    set heads [list $body [expr {([lindex $upper 1] + [lindex $upper 3]) / 2.0}] \
        [expr {([lindex $ring 0] + [lindex $ring 2]) / 2.0}]]

    if {[cellname list exists $cell] ne "0"} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell -silent
    select top cell
    edit

    lassign [${ns}::extent xrhys] resistor_width resistor_height
    set top [expr {$resistor_height + 4.0}]
    set left 2.5

    # pmos rows in the vdd well
    set logic_p {xpenb xpoff xpmoff xptrip1 xptrip2 xpset}
    set tail_row {xpbleedl xptail xpbleedr}
    set nmos_logic {xnenb xnoff xntrip1 xntrip2 xnset xnhys}

    set y [${ns}::channel p0 $top {{vdd 1.0} enb ibc mirror trip set} 0.0]
    set height [${ns}::row_height $logic_p]
    set right [${ns}::row $logic_p $left [expr {$y - $height / 2.0}]]
    set y [expr {$y - $height}]
    set y [${ns}::channel p1 $y {en trip second mirror}]
    set height [${ns}::row_height xpmirror]
    set right [expr {max($right, [${ns}::row xpmirror $left [expr {$y - $height / 2.0}]])}]
    set y [expr {$y - $height}]
    set y [${ns}::channel p2 $y {vdd ibc}]
    set height [${ns}::row_height $tail_row]
    set right [expr {max($right, [${ns}::row $tail_row $left [expr {$y - $height / 2.0}]])}]
    set vdd_well_bottom [expr {$y - $height}]
    set y $vdd_well_bottom
    set y [${ns}::channel p3 $y {ibc vdd left right src out}]

    # input pair with its own well
    # the pair sits 0.8 um in from the rows below, so that its drops to left and
    # right clear the mirror drops of the other side in channel n0
    set height [expr {[${ns}::row_height xpair] + 2.0}]
    set right [expr {max($right, [${ns}::row xpair [expr {$left + 0.8}] [expr {$y - $height / 2.0}]])}]
    set pair_top $y
    set y [expr {$y - $height}]
    set pair_bottom $y
    set y [${ns}::channel n0 $y {vth left right mirror second}]

    # nmos rows
    set height [${ns}::row_height {xnleft xnright}]
    set right [expr {max($right, [${ns}::row {xnleft xnright} $left [expr {$y - $height / 2.0}]])}]
    set y [expr {$y - $height}]
    set y [${ns}::channel n1 $y {vss en enb second trip}]
    set height [${ns}::row_height $nmos_logic]
    set right [expr {max($right, [${ns}::row $nmos_logic $left [expr {$y - $height / 2.0}]])}]
    set y [expr {$y - $height}]
    set y [${ns}::channel n2 $y {enb second trip stack set sink {vss 1.0}}]
    set vss_y [${ns}::track_y n2 vss]

    # pmos logic
    ${ns}::hook xpenb {enb:up vdd:up} p0 p1 {en down}
    ${ns}::hook xpoff {ibc:up vdd:up} p0 p1 {en down}
    ${ns}::hook xpmoff {mirror:up vdd:up} p0 p1 {en down}
    ${ns}::hook xptrip1 {trip:up vdd:up} p0 p1 {second down}
    ${ns}::hook xptrip2 {trip:up vdd:up} p0 p1 {en down}
    ${ns}::hook xpset {set:up vdd:up} p0 p1 {trip down}

    # mirror load
    ${ns}::mirror_hook xpmirror mirror second 4 8 vdd p1 p2 {mirror up right}

    # tail and bleeders
    set nets {}
    foreach drain [${ns}::mirror_drains ibc src 1 14] {
        lappend nets $drain vdd:up
    }
    ${ns}::hook xptail [lrange $nets 0 end-1] p2 p3 {ibc up left}
    ${ns}::hook xpbleedl {left vdd} p2 p3 {ibc up}
    ${ns}::hook xpbleedr {right vdd} p2 p3 {ibc up}

    # input pair: gates by finger, ABBA order between the dummies
    set columns [${ns}::columns xpair]
    set pair_y [lindex [dict get $sizes xpair,origin] 1]
    lassign [${ns}::gate_rows xpair] gate_top gate_bottom
    set order {}
    for {set i 0} {$i < 2 * $pair_fingers} {incr i} {
        lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "in" : "ref"}]
    }
    set drains {in left ref right}
    set nets [list left left]
    foreach side $order {
        if {[lindex $nets end] eq "src"} {
            lappend nets [dict get $drains $side]
        } else {
            lappend nets src
        }
    }
    lappend nets [lindex $nets end]
    set out_y [expr {$gate_top + 0.7}]
    set vth_y [expr {$gate_bottom - 0.7}]
    set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set bus_end [expr {$first - 1.0}]
    ${ns}::rect metal1 $bus_end [expr {$out_y - 0.13}] $last [expr {$out_y + 0.13}]
    ${ns}::rect metal1 $bus_end [expr {$vth_y - 0.13}] $last [expr {$vth_y + 0.13}]
    for {set i 0} {$i < 2 * $pair_fingers + 2} {incr i} {
        set x [expr {$first + ($i + 0.5) * $pitch}]
        set side [lindex [linsert $order 0 dummy] $i]
        set lower [expr {$gate_bottom + 0.08}]
        set upper [expr {$gate_top - 0.08}]
        switch -- $side {
            in {
                ${ns}::rect metal1 [expr {$x - 0.13}] $upper [expr {$x + 0.13}] $out_y
                ${ns}::rect metal1 [expr {$x - 0.13}] [expr {$lower - 0.36}] [expr {$x + 0.13}] $lower
            }
            ref {
                ${ns}::rect metal1 [expr {$x - 0.13}] $vth_y [expr {$x + 0.13}] $lower
                ${ns}::rect metal1 [expr {$x - 0.13}] $upper [expr {$x + 0.13}] [expr {$upper + 0.36}]
            }
            default {
                ${ns}::rect metal1 [expr {$x - 0.13}] $upper [expr {$x + 0.13}] [expr {$upper + 0.36}]
                set column [expr {$i == 0 ? $first : $last}]
                set outward [expr {$i == 0 ? -1 : 1}]
                set elbow [expr {$column + 0.5 * $outward}]
                ${ns}::rect metal1 $x [expr {$lower - 0.16}] [expr {$elbow + 0.13 * $outward}] $lower
                ${ns}::rect metal1 [expr {$elbow - 0.13}] [expr {$lower - 0.16}] [expr {$elbow + 0.13}] [expr {$pair_y + 0.15}]
                ${ns}::rect metal1 $column [expr {$pair_y - 0.15}] [expr {$elbow + 0.13 * $outward}] [expr {$pair_y + 0.15}]
            }
        }
    }
    foreach column $columns net $nets {
        if {$net eq "src"} {
            ${ns}::term p3 src $column [lindex [dict get $sizes xpair,origin] 1]
        } else {
            ${ns}::term n0 $net $column [lindex [dict get $sizes xpair,origin] 1]
        }
    }
    ${ns}::via 1 $bus_end $out_y {0.32 0.26} {0.2 0.4}
    ${ns}::term p3 out $bus_end $out_y
    ${ns}::via 1 $bus_end $vth_y {0.32 0.26} {0.2 0.4}
    ${ns}::term n0 vth $bus_end $vth_y

    # nmos mirrors
    ${ns}::mirror_hook xnleft left mirror 4 12 vss n0 n1 {left up left}
    ${ns}::mirror_hook xnright right second 4 12 vss n0 n1 {right up right}

    # nmos logic
    ${ns}::hook xnenb {enb vss} n1 n2 {en up}
    ${ns}::hook xnoff {second vss} n1 n2 {enb up}
    ${ns}::hook xntrip1 {trip stack} n1 n2 {second up}
    ${ns}::hook xntrip2 {stack vss} n1 n2 {en up}
    ${ns}::hook xnset {set vss} n1 n2 {trip up}
    ${ns}::hook xnhys {sink vss} n1 n2 {trip up}

    # lanes right of the devices
    set port_channels {out p3 vth n0 set n2 en n1 ibc p0}
    set channels_of {}
    foreach t $terms {
        lassign $t channel net
        dict lappend channels_of $net $channel
    }
    set lane_x [expr {$right + 1.5}]
    set lane_nets {}
    foreach net [dict keys $channels_of] {
        set used [lsort -unique [dict get $channels_of $net]]
        if {[llength $used] > 1 || $net in {vth sink vdd vss}} {
            dict set lane_nets $net [${ns}::snap $lane_x]
            set lane_x [expr {$lane_x + 0.8}]
        }
    }
    set lanes_right $lane_x

    # drops from the devices to their tracks, close drops of one net share a via
    set spans {}
    set landings {}
    foreach t $terms {
        lassign $t channel net x y
        set ty [${ns}::track_y $channel $net]
        ${ns}::rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
        set shared ""
        if {[dict exists $landings $channel,$net]} {
            foreach landed [dict get $landings $channel,$net] {
                if {abs($landed - $x) < 0.45} {
                    set shared $landed
                }
            }
        }
        if {$shared ne ""} {
            ${ns}::rect metal2 [expr {min($x, $shared) - 0.1}] [expr {$ty - 0.2}] \
                [expr {max($x, $shared) + 0.1}] [expr {$ty + 0.2}]
            continue
        }
        ${ns}::via 2 $x $ty {0.2 0.4} {0.4 0.3}
        dict lappend landings $channel,$net $x
        dict lappend spans $channel,$net $x
        foreach other $terms {
            lassign $other c2 n2 x2 y2
            if {$c2 ne $channel || $n2 eq $net || abs($x2 - $x) > 0.45} {
                continue
            }
            set y2t [${ns}::track_y $c2 $n2]
            if {min(max($y, $ty), max($y2, $y2t)) > max(min($y, $ty), min($y2, $y2t))} {
                puts stderr "drop clash in $channel: $net at $x and $n2 at $x2"
            }
        }
    }

    # tracks, ports and lanes
    set lane_ends {}
    foreach key [dict keys $spans] {
        lassign [split $key ,] channel net
        set xs [dict get $spans $key]
        lassign [dict get $tracks $key] ty width
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $lane_nets $net]} {
            set lx [dict get $lane_nets $net]
            set x1 [expr {max($x1, $lx)}]
            ${ns}::via 3 $lx $ty {0.4 0.3} {0.3 0.4}
            dict lappend lane_ends $net $ty
        }
        if {[dict exists $port_channels $net] && [dict get $port_channels $net] eq $channel} {
            set x0 0.2
        }
        ${ns}::rect metal3 [expr {$x0 - 0.2}] [expr {$ty - $width / 2.0}] \
            [expr {$x1 + 0.2}] [expr {$ty + $width / 2.0}]
    }

    # taps
    set zone_left [expr {$left - 0.5}]
    set zone_right [expr {$right + 0.5}]
    lassign [dict get $sizes xpair] px0 py0 px1 py1
    lassign [dict get $sizes xpair,origin] pcx pcy
    set taps [list p0 vdd ntap $zone_left $zone_right p2 vdd ntap $zone_left $zone_right \
        p3 src ntap [expr {$pcx + $px0 + 0.4}] [expr {$pcx + $px1 - 0.4}] \
        n1 vss ptap $zone_left $zone_right n2 vss ptap $zone_left $zone_right]
    foreach {channel net type x0 x1} $taps {
        set ty [${ns}::track_y $channel $net]
        ${ns}::tap $type $x0 $x1 $ty
        foreach x [dict get $landings $channel,$net] {
            if {$x > $x0 + 0.3 && $x < $x1 - 0.3} {
                ${ns}::via 1 $x $ty {0.26 0.32} {0.2 0.4}
            }
        }
    }

    # wells
    ${ns}::rect nwell [expr {$zone_left - 0.4}] $vdd_well_bottom [expr {$zone_right + 0.4}] [expr {$top - 0.04}]
    ${ns}::rect nwell [expr {$pcx + $px0}] [expr {$pcy + $py0}] [expr {$pcx + $px1}] \
        [expr {[${ns}::track_y p3 src] + 0.5}]

    # resistors right of the lanes
    set resistor_left [expr {$lanes_right + 1.5}]
    lassign [dict get $sizes xrhys] rx0 ry0 rx1 ry1
    set rhys_x [expr {$resistor_left - $rx0}]
    set rhys_y [expr {$top - 4.0 - $ry1}]
    ${ns}::put xrhys $rhys_x $rhys_y
    set width [${ns}::snap [expr {$rhys_x + $rx1 + 1.0}]]

    # hysteresis strips in series, vth at the first head and sink at the last
    lassign $heads body head ring
    lassign $body bx0 by0 bx1 by1
    set strips 6
    set strip_pitch [expr {($bx1 - $bx0 - 0.5) / ($strips - 1)}]
    set xs {}
    for {set i 0} {$i < $strips} {incr i} {
        lappend xs [expr {$rhys_x + $bx0 + 0.25 + $i * $strip_pitch}]
    }
    set head_top [expr {$rhys_y + $head}]
    set head_bottom [expr {$rhys_y - $head}]
    for {set i 0} {$i < $strips - 1} {incr i} {
        set y [expr {$i % 2 == 0 ? $head_bottom : $head_top}]
        ${ns}::rect metal1 [lindex $xs $i] [expr {$y - 0.08}] [lindex $xs [expr {$i + 1}]] [expr {$y + 0.08}]
    }
    set connections [list vth [lindex $xs 0] $head_top 0 sink [lindex $xs end] $head_top 1.2]
    foreach {net x y rise} $connections {
        ${ns}::stack $x $y 1 5
        set lx [dict get $lane_nets $net]
        set wire_y [expr {$y + $rise}]
        ${ns}::rect metal5 $lx [expr {$wire_y - 0.15}] $x [expr {$wire_y + 0.15}]
        ${ns}::rect metal5 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $wire_y
        ${ns}::via 4 $lx $wire_y {0.3 0.4} {0.4 0.3}
        dict lappend lane_ends $net $wire_y
    }

    # rails across the whole region, guard rings tied to vss
    set vdd_y [${ns}::track_y p0 vdd]
    ${ns}::rect metal3 0 [expr {$vdd_y - 0.5}] $width [expr {$vdd_y + 0.5}]
    ${ns}::rect metal3 0 [expr {$vss_y - 0.5}] $width [expr {$vss_y + 0.5}]
    ${ns}::stack [expr {$rhys_x + $ring}] $vss_y 1 3
    ${ns}::stack [expr {$rhys_x - $ring}] $vss_y 1 3
    foreach net [dict keys $lane_nets] {
        set lx [dict get $lane_nets $net]
        set ys [dict get $lane_ends $net]
        if {$net eq "vdd"} {
            lappend ys $vdd_y
            ${ns}::via 3 $lx $vdd_y {0.4 0.4} {0.4 0.4}
        }
        if {$net eq "vss"} {
            lappend ys $vss_y
            ${ns}::via 3 $lx $vss_y {0.4 0.4} {0.4 0.4}
        }
        ${ns}::rect metal4 [expr {$lx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$lx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # ports on the left edge
    foreach net {out vth set en ibc} {
        set channel [dict get $port_channels $net]
        set ty [${ns}::track_y $channel $net]
        dict set ${ns}::ports $net $ty
        ${ns}::rect metal3 0 [expr {$ty - 0.15}] 0.6 [expr {$ty + 0.15}]
        label $net c metal3
        port make
    }
    dict set ${ns}::ports vdd $vdd_y
    dict set ${ns}::ports vss $vss_y
    ${ns}::rect metal3 0 [expr {$vdd_y - 0.5}] 1.0 [expr {$vdd_y + 0.5}]
    label vdd c metal3
    port make
    ${ns}::rect metal3 0 [expr {$vss_y - 0.5}] 1.0 [expr {$vss_y + 0.5}]
    label vss c metal3
    port make

    set children {}
    foreach name [dict keys $sizes] {
        if {![string match *,* $name]} {
            lappend children ${cell}_$name
        }
    }
    writeall force $cell {*}$children
    units {*}$saved_units
    return $cell
}
