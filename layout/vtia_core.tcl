set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir tia_region.tcl]
source [file join $layout_dir hv_region.tcl]
source [file join $layout_dir comparator_region.tcl]

namespace eval core {
    variable hv_x 83.0
    variable hv_y 20.0
    variable cmp_x 153.5
    variable cmp_y 0.0
    variable top 106.4
    variable en_bus 100.0
}

# wiring, with the primitives of the hv region
proc core::rect {layer x1 y1 x2 y2} {
    hv_region::rect $layer $x1 $y1 $x2 $y2
}

proc core::hwire {layer y x1 x2 width} {
    hv_region::hwire $layer $y $x1 $x2 $width
}

proc core::vwire {layer x y1 y2 width} {
    hv_region::vwire $layer $x $y1 $y2 $width
}

proc core::stack {x y from to} {
    hv_region::stack $x $y $from $to
}

# a via array with landings 0.1 um past it on both metals
proc core::cuts {level x1 y1 x2 y2} {
    foreach layer [list m$level m[expr {$level + 1}]] {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

# two by two cuts on every level from one metal to another, for corners up to 1.6 mA
proc core::corner {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# m3 from the left pin to a track, m4 along it, m3 on to the right pin
proc core::jog {left_x left_y track right_x right_y widths} {
    lassign $widths left_width width right_width
    hwire m3 $left_y $left_x $track $left_width
    stack $track $left_y 3 4
    vwire m4 $track $left_y $right_y $width
    stack $track $right_y 3 4
    hwire m3 $right_y $track $right_x $right_width
}

proc core::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc draw_vtia_core {} {
    set saved_units [units]
    draw_tia_region
    draw_hv_region
    draw_comparator_region

    set cell vtia_core
    if {[cellname list exists $cell] ne "0"} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell -silent
    select top cell
    edit
    units microns

    box 0 0 0 0
    getcell vtia_core_tia child 0 0 parent 0um 0um
    getcell vtia_core_hv child 0 0 parent ${core::hv_x}um ${core::hv_y}um
    getcell vtia_core_cmp child 0 0 parent ${core::cmp_x}um ${core::cmp_y}um

    set hx $core::hv_x
    set hy $core::hv_y
    set hv_right [expr {$hx + 61.31}]
    set cx $core::cmp_x
    set cmp_ports $comparator_region::ports

    # tia to hv: trim legs, low-range end, output and header
    foreach {net left_y track widths} {
        zl1 42.5  79.6 {0.3 0.3 0.3}
        zh1 43.1  77.2 {0.3 0.3 0.3}
        zl0 43.7  78.8 {0.3 0.3 0.3}
        zh2 44.3  78.0 {0.3 0.3 0.3}
        zl2 44.9  80.4 {0.3 0.3 0.3}
        x   45.65 75.6 {0.6 0.6 0.6}
        out 47.9  74.2 {0.5 0.5 0.6}
        zh0 46.7  76.4 {0.3 0.3 0.3}
    } {
        set right_y [expr {$hy + [hv_region::track_y $net]}]
        core::jog 69.5 $left_y $track $hx $right_y $widths
    }

    # out and x corners, since the feedback current reaches 1 mA
    foreach {net track} {out 74.2 x 75.6} {
        foreach y [list [expr {$hy + [hv_region::track_y $net]}] [expr {$net eq "out" ? 47.9 : 45.65}]] {
            core::corner $track $y 3 4
        }
    }

    # vp from the pmos source strap to the header sources, on the far side of the channel,
    # where it crosses out only once. The inverter current reaches 3.5 mA at the fast
    # corner, so vp and vdd take 1.75 um of metal and nine cuts on every level.
    set vp_x 81.9
    core::hwire m3 58.2 69.5 [expr {$vp_x + 0.9}] 2.0
    core::cuts 3 [expr {$vp_x - 0.8}] 57.3 [expr {$vp_x + 0.8}] 59.1
    core::vwire m4 $vp_x 24.5 59.2 1.8
    core::cuts 3 [expr {$vp_x - 0.8}] 24.6 [expr {$vp_x + 0.8}] 26.4
    core::hwire m3 25.5 [expr {$vp_x - 0.9}] $hx 2.0

    # vdd from the tia rail down to the header drain strap, whose top array also passes
    # the comparator current
    core::rect m2 69.5 76.5 72.0 78.5
    core::cuts 2 69.9 76.6 71.7 78.4
    core::cuts 3 69.9 76.6 71.7 78.4
    core::vwire m4 70.8 29.5 78.5 2.0
    core::cuts 3 69.9 29.6 71.7 31.4
    core::hwire m3 30.5 69.8 $hx 2.0

    # vdd on to the comparator along the top edge, clear of out
    set cmp_vdd [dict get $comparator_region::ports vdd]
    core::vwire m4 70.8 77.25 $cmp_vdd 1.0
    core::cuts 3 70.45 [expr {$cmp_vdd - 0.35}] 71.15 [expr {$cmp_vdd + 0.35}]
    core::hwire m3 $cmp_vdd 70.8 $core::cmp_x 1.0

    # vss from the tia rail to the hv guard ring
    core::rect m2 69.5 0 82.1 1.5
    core::vwire m2 81.6 0.75 21.25 1.0
    core::hwire m2 21.25 81.1 [expr {$hx + 1.5}] 0.5
    core::stack [expr {$hx + 1.25}] 21.25 1 2

    # the comparator's vss passes the guard ring on metal3, since the ring's 0.5 um of
    # metal1 is too narrow for the comparator's 0.9 mA at the fast corner
    core::hwire m3 21.25 [expr {$hx + 0.25}] [expr {$hx + 61.1}] 0.6
    core::rect via2 [expr {$hx + 0.35}] 21.15 [expr {$hx + 1.45}] 21.35
    core::rect via2 [expr {$hx + 59.9}] 21.15 [expr {$hx + 61.0}] 21.35

    # hv to comparator: output, supplies
    set out_y [expr {$hy + [hv_region::track_y out]}]
    core::jog $hv_right $out_y 145.6 $cx [dict get $cmp_ports out] {0.3 0.3 0.3}
    core::hwire m2 21.25 [expr {$hx + 59.8}] 148.6 0.5
    core::corner 148.6 21.25 2 4
    set vss_y [dict get $cmp_ports vss]
    core::vwire m4 148.6 21.25 $vss_y 1.0
    core::cuts 3 148.25 [expr {$vss_y - 0.35}] 148.95 [expr {$vss_y + 0.35}]
    core::hwire m3 $vss_y 148.6 $cx 1.0

    # comparator threshold and set, to the top and bottom edges
    set vth_y [dict get $cmp_ports vth]
    set set_y [dict get $cmp_ports set]
    core::hwire m3 $vth_y 152.0 $cx 0.3
    core::stack 152.0 $vth_y 3 4
    core::vwire m4 152.0 $vth_y $core::top 0.3
    core::hwire m3 $set_y 150.0 $cx 0.3
    core::stack 150.0 $set_y 3 4
    core::vwire m4 150.0 0 $set_y 0.3

    # comparator bias to the top edge
    set ibc_x 153.0
    set ibc_y [dict get $cmp_ports ibc]
    core::hwire m3 $ibc_y $ibc_x $cx 0.3
    core::stack $ibc_x $ibc_y 3 4
    core::vwire m4 $ibc_x $ibc_y $core::top 0.3

    # enable bus on metal5 to all three regions
    set bus $core::en_bus
    core::hwire m5 $bus -0.5 151.0 0.4
    core::rect m2 -0.8 70.5 0.3 70.9
    core::stack -0.5 70.7 2 4
    core::vwire m4 -0.5 70.7 $bus 0.3
    core::stack -0.5 $bus 4 5
    set en_x [expr {$hx + 39.1}]
    core::vwire m4 $en_x [expr {$hy + 63.4}] $bus 0.3
    core::stack $en_x $bus 4 5
    set en_y [dict get $cmp_ports en]
    core::hwire m3 $en_y 151.0 $cx 0.3
    core::stack 151.0 $en_y 3 4
    core::vwire m4 151.0 $en_y $bus 0.3
    core::stack 151.0 $bus 4 5

    # hv gate controls and vddio to the top edge, enh to the bottom edge
    set top_of_hv [expr {$hy + 63.4}]
    foreach {net x1 x2} {tg0 9.85 10.15 tg1 10.85 11.15 tg2 11.85 12.15 range 37.95 38.25
                         gate 41.435 41.735 vddio 33.39 33.99} {
        core::rect m4 [expr {$hx + $x1}] $top_of_hv [expr {$hx + $x2}] $core::top
        core::pin $net m4 [expr {$hx + $x1}] [expr {$core::top - 0.5}] [expr {$hx + $x2}] $core::top
    }
    core::rect m2 [expr {$hx + 19.235}] 0 [expr {$hx + 19.435}] $hy
    core::pin enh m2 [expr {$hx + 19.235}] 0 [expr {$hx + 19.435}] 0.5

    # core ports
    core::pin in m3 0 7.35 0.6 7.65
    core::pin vbp m3 0 9.21 0.6 9.51
    core::pin ig m3 0 50.7 0.6 51.3
    core::pin pg metal6 0 50.36 1.64 52.0
    core::pin out m4 73.9 40.0 74.5 40.6
    core::pin vth m4 151.85 [expr {$core::top - 0.5}] 152.15 $core::top
    core::pin set m4 149.85 0 150.15 0.5
    core::pin ibc m4 152.85 [expr {$core::top - 0.5}] 153.15 $core::top
    core::pin en m5 10.0 [expr {$bus - 0.2}] 11.0 [expr {$bus + 0.2}]
    core::pin vdd m2 2.0 76.5 4.0 78.0
    core::pin vss m2 2.0 0 4.0 1.5

    select top cell
    units {*}$saved_units
    writeall force $cell vtia_core_tia vtia_core_hv vtia_core_cmp
    return $cell
}

draw_vtia_core
gds write vtia_core.gds
quit -noprompt
