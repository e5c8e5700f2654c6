namespace eval tia_region {
    variable prefix vtia_core_tia

    # strip order of the rsil array, left to right, with the nets at the top and
    # bottom head of each strip
    variable strips {
        {dummy vss vss}
        {rh0_1 mh h0_1}   {rh1_1 mh h1_1}   {rl0_1 ml l0_1}   {rla1 ml in}
        {rh0_2 h0_2 h0_1} {rh2_1 mh h2_1}   {rl1_1 ml l1_1}   {rh0_3 h0_2 h0_3}
        {rh1_2 h1_2 h1_1} {rl0_2 l0_2 l0_1} {rh0_4 h0_4 h0_3} {rlb1 ml lb}
        {rha mh in}       {rl2_1 ml l2_1}   {rh0_5 h0_4 h0_5} {rh1_3 h1_2 h1_3}
        {rl0_3 l0_2 l0_3} {rh0_6 h0_6 h0_5} {rh2_2 h2_2 h2_1} {rl1_2 l1_2 l1_1}
        {rh0_7 h0_6 h0_7} {rlb3 x lb}       {rh1_4 h1_4 h1_3} {rl0_4 l0_4 l0_3}
        {rh0_8 h0_8 h0_7}
        {rhb1 mh hb}
        {rh0_9 h0_8 h0_9} {rl0_5 l0_4 l0_5} {rh1_5 h1_4 h1_5} {rlb4 x lb}
        {rh0_10 h0_10 h0_9} {rl1_3 l1_2 l1_3} {rh2_3 h2_2 h2_3} {rh0_11 h0_10 h0_11}
        {rl0_6 l0_6 l0_5} {rh1_6 h1_6 h1_5} {rh0_12 h0_12 h0_11} {rl2_2 zl2 l2_1}
        {rhb2 out hb}     {rlb2 ml lb}      {rh0_13 h0_12 h0_13} {rl0_7 l0_6 l0_7}
        {rh1_7 h1_6 h1_7} {rh0_14 h0_14 h0_13} {rl1_4 zl1 l1_3} {rh2_4 zh2 h2_3}
        {rh0_15 h0_14 h0_15} {rla2 ml in}   {rl0_8 zl0 l0_7}  {rh1_8 zh1 h1_7}
        {rh0_16 zh0 h0_15}
        {dummy vss vss}
    }

    # channel tracks, counted outward from the array
    variable top_tracks {
        {mh h0_10 h1_6 zl1}
        {ml zh1}
        {h0_2 l0_2 h2_2 l0_6 h0_14 zl0}
        {h1_2 h0_6 h1_4 h0_12 zh2}
        {h0_4 l1_2 zl2}
        {x}
        {l0_4}
        {h0_8 zh0}
        {}
        {out}
    }
    variable bottom_tracks {
        {in}
        {h0_1 l1_1 hb h0_13 h0_15}
        {h1_1 lb l0_7}
        {l0_1 l2_1 h1_7}
        {h2_1 h0_7 h0_9 h2_3}
        {h0_3 h0_5 l0_5}
        {h1_3 h1_5}
        {l0_3 l1_3}
        {h0_11}
    }
    variable right_nets {out x zh0 zh1 zh2 zl0 zl1 zl2}

    # floorplan
    variable right_edge 69.5
    variable array_x 31.0
    variable array_y 25.0
    variable strip_pitch 0.68
    variable track_pitch 0.6
    variable rhigh_x 5.0
    variable clamp_x 5.0
    variable clamp_y 4.3
    variable cap_size 37.0
    variable cap_x 24.1
    variable cap_y 67.6
    variable nmos_x 57.0
    variable nmos_y 51.0
    variable pmos_y 57.0
    variable enbn_y 68.0
    variable enbp_y 73.0
    variable enb_x 3.0
    variable ig_y 51.0
    variable enb_route_x 10.7
}

# drawing primitives

proc tia_region::snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc tia_region::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# one cut with 0.4 um landings on both metals
proc tia_region::via {level x y} {
    set lower [lindex {- metal1 metal2 metal3 metal4} $level]
    set upper [lindex {- metal2 metal3 metal4 metal5} $level]
    set cut [lindex {- via1 via2 via3 via4} $level]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tia_region::pin {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

proc tia_region::device {name kind params {finish {}}} {
    load $name -silent
    box 0 0 0 0
    set values [sg13g2::${kind}_defaults]
    foreach {key value} $params {
        dict set values $key $value
    }
    sg13g2::${kind}_draw $values
    if {$finish ne ""} {
        {*}$finish
    }
    save $name
}

# metal kept only within a window of each column, with the source contacts on one
# half and the drain contacts on the other, so that drain and source metal1 of
# neighbouring columns no longer run side by side
proc tia_region::stagger {reach windows} {
    for {set column 0} {$column <= 32} {incr column} {
        set x [expr {-8.16 + 0.51 * $column}]
        foreach {layer source_window drain_window} $windows {
            lassign [expr {$column % 2 ? $drain_window : $source_window}] low high
            foreach {y1 y2} [list [expr {-$reach - 0.01}] $low $high [expr {$reach + 0.01}]] {
                if {$y2 > $y1} {
                    box [snap [expr {$x - 0.13}]]um [snap $y1]um [snap [expr {$x + 0.13}]]um [snap $y2]um
                    erase $layer
                }
            }
        }
    }
}

proc tia_region::place {name x y} {
    getcell $name child 0 0 parent [snap $x]um [snap $y]um
    select clear
}

# devices

proc tia_region::draw_devices {} {
    variable prefix
    variable cap_size

    # a wider ring keeps the rsil's EXTBlock 0.31 um off the pSD of the tie ring
    device ${prefix}_rsil rsil {w 0.5 l 31 nx 53 bar 0 guard 1 doports 0
        res_diff_spacing 0.8 end_spacing 0.8}

    # xrb as five 30.8 um strips in series, which LVS merges into one 154 um device
    device ${prefix}_rhigh rhigh {w 0.5 l 30.8 nx 5 bar 0 guard 1 doports 0
        res_diff_spacing 0.8 end_spacing 0.8}

    # inverter columns: vias on the half that meets the strap or the comb, and short
    # drain contacts, since every drain column couples to the gates along its length
    device ${prefix}_mn sg13_lv_nmos {w 4 l 0.13 nf 32 guard 1 conn_gates 1 doports 0
        viadrn +45 viasrc -45} {stagger 1.93 {
            metal1 {-1.93 0.17} {0.8 1.93}
            metal2 {-1.93 0.17} {0.8 1.93}}}
    device ${prefix}_mp sg13_lv_pmos {w 2 l 0.13 nf 32 guard 1 conn_gates 1 doports 0
        viadrn -45 viasrc +45} {stagger 0.93 {
            metal1 {0.0 0.93} {-0.93 -0.4}}}
    device ${prefix}_clamp sg13_lv_nmos {w 2 l 0.13 nf 2 guard 1 conn_gates 1 doports 0}
    device ${prefix}_enbn sg13_lv_nmos {w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 doports 0}
    device ${prefix}_enbp sg13_lv_pmos {w 1 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 doports 0}
    device ${prefix}_cc cap_cmim [list w $cap_size l $cap_size doports 0]
    device ${prefix}_stack via {metalbot metal2 metaltop metal6 nxcuts 1 nycuts 1}
}

# rsil array and its two channels

proc tia_region::track_y {side index} {
    variable array_y
    variable track_pitch
    if {$side eq "top"} {
        return [expr {$array_y + 17.5 + $index * $track_pitch}]
    }
    return [expr {$array_y - 17.5 - $index * $track_pitch}]
}

proc tia_region::draw_array {} {
    variable prefix
    variable strips
    variable top_tracks
    variable bottom_tracks
    variable right_nets
    variable right_edge
    variable array_x
    variable array_y
    variable strip_pitch

    place ${prefix}_rsil $array_x $array_y

    foreach side {top bottom} tracks [list $top_tracks $bottom_tracks] {
        set index 0
        foreach nets $tracks {
            foreach net $nets {
                dict set track_of $side $net $index
            }
            incr index
        }
    }

    # head stubs on metal2, one via2 onto the net's track
    set slot 0
    foreach strip $strips {
        lassign $strip name top_net bottom_net
        set x [expr {$array_x + ($slot - 26) * $strip_pitch}]
        incr slot
        if {$name eq "dummy"} {
            set ring_x [expr {$x < $array_x ? $array_x - 18.73 : $array_x + 18.73}]
            foreach sign {1 -1} {
                set y [expr {$array_y + $sign * 15.7}]
                rect metal1 [expr {min($x, $ring_x)}] [expr {$y - 0.105}] \
                    [expr {max($x, $ring_x)}] [expr {$y + 0.105}]
                rect metal2 [expr {$x - 0.18}] [expr {min($y, $y + $sign * 0.3) - 0.145}] \
                    [expr {$x + 0.18}] [expr {max($y, $y + $sign * 0.3) + 0.145}]
            }
            continue
        }
        foreach side {top bottom} net [list $top_net $bottom_net] sign {1 -1} {
            set head [expr {$array_y + $sign * 15.555}]
            set y [track_y $side [dict get $track_of $side $net]]
            rect metal2 [expr {$x - 0.18}] [expr {min($head, $y - 0.15)}] \
                [expr {$x + 0.18}] [expr {max($head, $y + 0.15)}]
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend reach($side,$net) $x
        }
    }

    # tracks on metal3
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] side net
        set xs $reach($key)
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net eq "in"} {
            set left 0
        }
        if {$net in $right_nets} {
            set right $right_edge
        }
        set y [track_y $side [dict get $track_of $side $net]]

        # the main feedback tracks take up to 1 mA in pulses, so out is 0.5 um wide
        # and in and mh grow by 0.3 um towards the array, where no other track runs
        set low [expr {$y - 0.15}]
        set high [expr {$y + 0.15}]
        switch $net {
            out {
                set low [expr {$y - 0.25}]
                set high [expr {$y + 0.25}]
            }
            in - mh {
                if {$side eq "top"} {
                    set low [expr {$y - 0.45}]
                } else {
                    set high [expr {$y + 0.45}]
                }
            }
        }
        rect metal3 $left $low $right $high

        # x is widened past its second strip, where it takes the current of both
        # and the track above is free
        if {$net eq "x"} {
            set left [expr {[tcl::mathfunc::max {*}$xs] - 0.2}]
            rect metal3 $left $high $right [expr {$high + 0.3}]
        }
        if {$net in $right_nets} {
            pin $net metal3 [expr {$right_edge - 0.6}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
        }
    }
    pin in metal3 0 [expr {[track_y bottom 0] - 0.15}] 0.6 [expr {[track_y bottom 0] + 0.15}]

    # hb has tracks on both sides, so a metal4 strap carries the main current beside it,
    # with three cuts stacked on each strip's via
    set xs [lsort -real $reach(bottom,hb)]
    set y [track_y bottom [dict get $track_of bottom hb]]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    rect metal4 [expr {$first - 0.2}] [expr {$y - 0.25}] [expr {$last + 0.2}] [expr {$y + 0.25}]
    rect via3 [expr {$first - 0.1}] [expr {$y - 0.1}] [expr {$first + 1.0}] [expr {$y + 0.1}]
    rect via3 [expr {$last - 1.0}] [expr {$y - 0.1}] [expr {$last + 0.1}] [expr {$y + 0.1}]

    # tie ring to the vss rail at both lower corners
    foreach x [list [expr {$array_x - 18.89}] [expr {$array_x + 18.29}]] {
        rect metal1 $x 1.0 [expr {$x + 0.6}] [expr {$array_y - 16.65}]
    }
}

# bias resistor, pg and vbp

proc tia_region::draw_rhigh {} {
    variable prefix
    variable rhigh_x
    variable array_y

    place ${prefix}_rhigh $rhigh_x $array_y
    set top [expr {$array_y + 15.64}]
    set bottom [expr {$array_y - 15.64}]
    for {set strip 0} {$strip < 5} {incr strip} {
        lappend xs [expr {$rhigh_x + ($strip - 2) * 0.98}]
    }

    # series jumpers, alternating ends
    foreach {first y} [list 0 $bottom 1 $top 2 $bottom 3 $top] {
        set x1 [lindex $xs $first]
        set x2 [lindex $xs [expr {$first + 1}]]
        rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.185}] [expr {$x2 + 0.18}] [expr {$y + 0.185}]
    }

    # vbp end
    set x [lindex $xs 4]
    rect metal2 [expr {$x - 0.18}] [expr {$bottom - 0.64}] [expr {$x + 0.18}] [expr {$bottom + 0.185}]
    rect via2 [expr {$x - 0.1}] [expr {$bottom - 0.1}] [expr {$x + 0.1}] [expr {$bottom + 0.1}]
    rect metal3 0 [expr {$bottom - 0.15}] [expr {$x + 0.2}] [expr {$bottom + 0.15}]
    pin vbp metal3 0 [expr {$bottom - 0.15}] 0.6 [expr {$bottom + 0.15}]

    # pg end, up to topmetal1
    set x [lindex $xs 0]
    set stack_y [expr {$array_y + 18.6}]
    rect metal2 [expr {$x - 0.18}] [expr {$top - 0.185}] [expr {$x + 0.18}] [expr {$stack_y + 0.3}]
    place ${prefix}_stack $x $stack_y

    rect metal1 [expr {$rhigh_x + 2.2}] 1.0 [expr {$rhigh_x + 2.8}] [expr {$array_y - 16.3}]
}

# coupling cap, ig and pg on topmetal1

proc tia_region::draw_cap {} {
    variable prefix
    variable cap_size
    variable cap_x
    variable cap_y
    variable rhigh_x
    variable array_y
    variable ig_y
    variable nmos_x
    variable pmos_y

    place ${prefix}_cc $cap_x $cap_y
    set plate_left [expr {$cap_x - $cap_size / 2.0 - 0.6}]
    set plate_right [expr {$cap_x + $cap_size / 2.0 + 0.6}]

    # pg from the top plate to the rhigh and to the left edge
    set stack_x [expr {$rhigh_x - 1.96}]
    set stack_y [expr {$array_y + 18.6}]
    rect metal6 [expr {$stack_x - 0.82}] [expr {$stack_y - 0.82}] [expr {$stack_x + 0.82}] 52.0
    rect metal6 0 50.36 [expr {$plate_left + 2.0}] 52.0
    pin pg metal6 0 50.36 1.64 52.0

    # pg to the pmos gates
    set stack_x [expr {$nmos_x - 12.8}]
    rect metal6 [expr {$plate_right - 1.2}] [expr {$pmos_y - 0.82}] [expr {$stack_x + 0.82}] [expr {$pmos_y + 0.82}]
    place ${prefix}_stack $stack_x $pmos_y
    rect metal2 [expr {$stack_x - 0.1}] [expr {$pmos_y - 0.1}] [expr {$nmos_x - 9.8}] [expr {$pmos_y + 0.1}]

    # ig on metal3 under the cap, to the bottom plate through a tab
    rect metal3 0 [expr {$ig_y - 0.3}] [expr {$nmos_x - 9.75}] [expr {$ig_y + 0.3}]
    pin ig metal3 0 [expr {$ig_y - 0.3}] 0.6 [expr {$ig_y + 0.3}]
    rect metal5 $plate_right [expr {$ig_y - 0.6}] [expr {$plate_right + 1.2}] [expr {$ig_y + 0.6}]
    rect metal4 [expr {$plate_right + 0.1}] [expr {$ig_y - 0.2}] [expr {$plate_right + 1.0}] [expr {$ig_y + 0.2}]
    via 3 [expr {$plate_right + 0.3}] $ig_y
    via 4 [expr {$plate_right + 0.8}] $ig_y
}

# inverter

proc tia_region::draw_inverter {} {
    variable prefix
    variable nmos_x
    variable nmos_y
    variable pmos_y
    variable ig_y
    variable right_edge

    place ${prefix}_mn $nmos_x $nmos_y
    place ${prefix}_mp $nmos_x $pmos_y

    # gate straps joined on the left side of each device
    set bar_left [expr {$nmos_x - 10.2}]
    set bar_right [expr {$nmos_x - 9.8}]
    foreach y [list $nmos_y $pmos_y] reach {2.32 1.32} {
        foreach sign {1 -1} {
            set strap [expr {$y + $sign * ($reach - 0.1)}]
            rect metal2 $bar_left [expr {$strap - 0.1}] [expr {$nmos_x - 8.0}] [expr {$strap + 0.1}]
        }
        rect metal2 $bar_left [expr {$y - $reach}] $bar_right [expr {$y + $reach}]
    }
    rect via2 [expr {$bar_left + 0.1}] [expr {$ig_y - 0.1}] [expr {$bar_right - 0.1}] [expr {$ig_y + 0.1}]

    # sources on the even columns, strapped on metal3 over their own halves and wide
    # enough at the right end for the whole inverter current
    set first_column [expr {$nmos_x - 8.16}]
    set spine [expr {$nmos_x + 8.75}]
    set out_x [expr {$right_edge - 2.0}]
    foreach y1 [list [expr {$nmos_y - 1.75}] [expr {$pmos_y + 0.2}]] \
            y2 [list [expr {$nmos_y + 0.05}] [expr {$pmos_y + 2.2}]] \
            end [list [expr {$spine + 0.87}] $right_edge] {
        rect metal3 [expr {$first_column - 0.1}] $y1 $end $y2
    }
    for {set column 0} {$column <= 32} {incr column 2} {
        set x [expr {$first_column + 0.51 * $column}]
        rect via2 [expr {$x - 0.1}] [expr {$nmos_y - 1.65}] [expr {$x + 0.1}] [expr {$nmos_y - 0.25}]
        rect via2 [expr {$x - 0.1}] [expr {$pmos_y + 0.3}] [expr {$x + 0.1}] [expr {$pmos_y + 0.7}]
    }
    pin vp metal3 [expr {$right_edge - 0.6}] [expr {$pmos_y + 0.2}] $right_edge [expr {$pmos_y + 1.3}]

    # each nmos drain column tied straight up to the pmos drain above it, so that the
    # 2 mA bias stays in the comb and only the signal current reaches the out track
    set comb_y [expr {($nmos_y + $pmos_y) / 2.0 + 0.5}]
    for {set column 1} {$column < 32} {incr column 2} {
        set x [expr {$first_column + 0.51 * $column}]
        rect via2 [expr {$x - 0.1}] [expr {$nmos_y + 1.0}] [expr {$x + 0.1}] [expr {$nmos_y + 1.7}]
        rect via2 [expr {$x - 0.1}] [expr {$pmos_y - 0.68}] [expr {$x + 0.1}] [expr {$pmos_y - 0.48}]
        rect metal3 [expr {$x - 0.15}] [expr {$nmos_y + 0.95}] [expr {$x + 0.15}] [expr {$pmos_y - 0.43}]
    }
    rect metal3 [expr {$first_column + 0.36}] [expr {$comb_y - 0.3}] [expr {$out_x + 0.3}] [expr {$comb_y + 0.3}]

    # comb down to the out track
    set out_track [track_y top 9]
    rect metal3 [expr {$out_x - 0.3}] [expr {$out_track - 0.25}] [expr {$out_x + 0.3}] [expr {$comb_y + 0.3}]

    # nmos ring to the vss rail on a metal1 spine, and the sources beside it on metal2
    # through twelve cuts; the two stay apart up to the rail, since a link would load
    # the narrow spine with a quarter of the inverter current
    rect metal1 $spine 1.0 [expr {$spine + 0.85}] [expr {$nmos_y + 2.67}]
    rect via2 [expr {$spine - 0.2}] [expr {$nmos_y - 1.65}] [expr {$spine + 0.82}] [expr {$nmos_y - 0.05}]
    rect metal2 [expr {$spine - 0.23}] 0 [expr {$spine + 1.55}] [expr {$nmos_y + 0.05}]

    # pmos ring to the vdd rail
    rect metal1 [expr {$nmos_x - 0.5}] [expr {$pmos_y + 1.51}] [expr {$nmos_x + 0.5}] 77.0
}

# power-down clamp and its control inverter

proc tia_region::draw_clamp {} {
    variable prefix
    variable clamp_x
    variable clamp_y
    variable enb_x
    variable enbn_y
    variable enbp_y
    variable enb_route_x
    variable rhigh_x
    variable array_y

    place ${prefix}_clamp $clamp_x $clamp_y
    place ${prefix}_enbn $enb_x $enbn_y
    place ${prefix}_enbp $enb_x $enbp_y

    # clamp drain on the middle column up to the in track
    rect via2 [expr {$clamp_x - 0.1}] [expr {$clamp_y + 0.15}] [expr {$clamp_x + 0.1}] [expr {$clamp_y + 0.75}]
    rect metal3 [expr {$clamp_x - 0.15}] [expr {$clamp_y + 0.1}] [expr {$clamp_x + 0.15}] [expr {[track_y bottom 0] + 0.15}]

    # clamp sources to the vss rail
    rect metal3 [expr {$clamp_x - 2.4}] [expr {$clamp_y - 0.8}] [expr {$clamp_x + 0.61}] [expr {$clamp_y - 0.15}]
    foreach x [list [expr {$clamp_x - 0.51}] [expr {$clamp_x + 0.51}]] {
        rect via2 [expr {$x - 0.1}] [expr {$clamp_y - 0.7}] [expr {$x + 0.1}] [expr {$clamp_y - 0.25}]
    }
    set x [expr {$clamp_x - 2.2}]
    via 2 $x [expr {$clamp_y - 0.475}]
    via 1 $x [expr {$clamp_y - 1.3}]
    rect metal2 [expr {$x - 0.2}] [expr {$clamp_y - 1.5}] [expr {$x + 0.2}] [expr {$clamp_y - 0.275}]
    rect metal1 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] [expr {$clamp_y - 1.1}]
    rect metal1 [expr {$clamp_x - 0.5}] 1.0 [expr {$clamp_x + 0.5}] [expr {$clamp_y - 1.51}]

    # clamp gate straps joined on the right, enb from the inverter on metal4
    foreach sign {1 -1} {
        set strap [expr {$clamp_y + $sign * 1.22}]
        rect metal2 [expr {$clamp_x + 0.4}] [expr {$strap - 0.1}] [expr {$clamp_x + 2.0}] [expr {$strap + 0.1}]
    }
    rect metal2 [expr {$clamp_x + 1.8}] [expr {$clamp_y - 1.32}] [expr {$clamp_x + 2.0}] [expr {$clamp_y + 1.32}]
    rect metal2 [expr {$clamp_x + 1.8}] [expr {$clamp_y - 0.1}] [expr {$enb_route_x - 0.3}] [expr {$clamp_y + 0.1}]
    via 2 [expr {$enb_route_x - 0.5}] $clamp_y
    via 3 $enb_route_x $clamp_y
    rect metal3 [expr {$enb_route_x - 0.7}] [expr {$clamp_y - 0.2}] [expr {$enb_route_x + 0.2}] [expr {$clamp_y + 0.2}]
    set enb_y [expr {($enbn_y + $enbp_y) / 2.0 - 0.1}]
    rect metal4 [expr {$enb_route_x - 0.2}] [expr {$clamp_y - 0.2}] [expr {$enb_route_x + 0.2}] [expr {$enb_y + 0.2}]
    via 3 $enb_route_x $enb_y
    via 2 [expr {$enb_route_x - 0.5}] $enb_y
    rect metal3 [expr {$enb_route_x - 0.7}] [expr {$enb_y - 0.2}] [expr {$enb_route_x + 0.2}] [expr {$enb_y + 0.2}]

    # control inverter: left pads to the rings, right pads are enb
    foreach y [list $enbn_y $enbp_y] reach {0.18 0.43} {
        rect metal1 [expr {$enb_x - 0.685}] [expr {$y - 0.18}] [expr {$enb_x - 0.2}] [expr {$y + 0.18}]
        rect via1 [expr {$enb_x + 0.155}] [expr {$y - 0.1}] [expr {$enb_x + 0.355}] [expr {$y + 0.1}]
        rect metal2 [expr {$enb_x + 0.105}] [expr {$y - 0.1}] [expr {$enb_x + 1.6}] [expr {$y + 0.1}]
    }
    rect metal2 [expr {$enb_x + 1.4}] [expr {$enbn_y - 0.1}] [expr {$enb_x + 1.6}] [expr {$enbp_y + 0.1}]
    rect metal2 [expr {$enb_x + 1.4}] [expr {$enb_y - 0.1}] [expr {$enb_route_x - 0.3}] [expr {$enb_y + 0.1}]

    # en to both gates, the outer gate pads widened for the metal2 area rule
    rect metal2 [expr {$enb_x - 0.1}] [expr {$enbn_y + 0.325}] [expr {$enb_x + 0.1}] [expr {$enbp_y - 0.575}]
    set en_y [expr {$enb_y + 0.3}]
    rect metal2 0 [expr {$en_y - 0.1}] [expr {$enb_x + 0.1}] [expr {$en_y + 0.1}]
    pin en metal2 0 [expr {$en_y - 0.1}] 0.6 [expr {$en_y + 0.1}]
    rect metal2 [expr {$enb_x - 0.15}] [expr {$enbn_y - 0.85}] [expr {$enb_x + 0.15}] [expr {$enbn_y - 0.325}]
    rect metal2 [expr {$enb_x - 0.15}] [expr {$enbp_y + 0.575}] [expr {$enb_x + 0.15}] [expr {$enbp_y + 1.1}]

    # rings: the nmos one down to the rhigh ring, the pmos one up to the vdd rail
    rect metal1 [expr {$enb_x - 0.8}] [expr {$array_y + 16.3}] [expr {$enb_x - 0.2}] [expr {$enbn_y - 0.8}]
    rect metal1 [expr {$enb_x - 0.5}] [expr {$enbp_y + 1.05}] [expr {$enb_x + 0.5}] 77.0
}

# rails

proc tia_region::draw_rails {} {
    variable right_edge
    # 2 um, since metal1 takes about 43 % of the inverter and comparator current
    foreach name {vss vdd} y {0 76.5} {
        rect metal1 0 $y $right_edge [expr {$y + 2.0}]
        rect metal2 0 $y $right_edge [expr {$y + 2.0}]
        rect via1 0.3 [expr {$y + 0.3}] [expr {$right_edge - 0.3}] [expr {$y + 1.7}]
        pin $name metal2 0 $y $right_edge [expr {$y + 2.0}]
    }
}

proc draw_tia_region {} {
    set cell $tia_region::prefix

    # stale copies on disk would be loaded and drawn over
    foreach file [glob -nocomplain ${cell}.mag ${cell}_*.mag] {
        file delete $file
    }

    tia_region::draw_devices
    load $cell -silent
    tia_region::draw_array
    tia_region::draw_rhigh
    tia_region::draw_cap
    tia_region::draw_inverter
    tia_region::draw_clamp
    tia_region::draw_rails
    select top cell
    save $cell
}
