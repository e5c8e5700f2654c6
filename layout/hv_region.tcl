namespace eval hv_region {
    variable devices [dict create]
    variable tracks [dict create]
    variable reach [dict create]
}

# drawing primitives

proc hv_region::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the kit's via procedures read the box in internal units
proc hv_region::via {level x y} {
    set x1 [expr {$x - 0.1}]
    set y1 [expr {$y - 0.1}]
    set saved [units]
    units internal
    box ${x1}um ${y1}um [expr {$x1 + 0.2}]um [expr {$y1 + 0.2}]um
    switch $level {
        1 {sg13g2::via1_draw horz}
        2 {sg13g2::via2_draw}
        3 {sg13g2::via3_draw}
        4 {sg13g2::via4_draw}
        5 {
            box ${x1}um ${y1}um [expr {$x1 + 0.62}]um [expr {$y1 + 0.62}]um
            box move w 0.21um
            box move s 0.21um
            sg13g2::via5_draw
        }
    }
    units {*}$saved
}

# intermediate metals get a landing long enough for the minimum area
proc hv_region::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            if {$level % 2} {
                hwire m$level $y [expr {$x - 0.375}] [expr {$x + 0.375}] 0.2
            } else {
                vwire m$level $x [expr {$y - 0.375}] [expr {$y + 0.375}]
            }
        }
    }
}

proc hv_region::vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hv_region::hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# devices

# every device is drawn by the kit generator into a cell of its own, because the
# generators ignore the box position and always draw at the origin
proc hv_region::device {name kind cx cy params} {
    variable devices
    set p [dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
    set cell vtia_core_hv_$name
    cellname create $cell
    pushstack $cell
    clear
    sg13g2::${kind}_draw $p
    property library sg13g2
    property gencell $kind
    property parameters $p
    popstack
    box 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    identify $name
    # the generator centres the bounding box, so a gate contact on one side
    # only moves the channel away from it
    if {[dict exists $p nf]} {
        set shift [expr {0.095 * ([dict get $p botc] - [dict get $p topc])}]
        dict set devices $name [dict create cx $cx cy [expr {$cy + $shift}] \
            w [dict get $p w] l [dict get $p l] nf [dict get $p nf]]
    }
}

# a rerun starts from empty cells, even where older ones were read from disk
proc hv_region::clear {} {
    box -1000um -1000um 1000um 1000um
    select area
    catch {delete}
    select clear
}

proc hv_region::param {name key} {
    variable devices
    return [dict get $devices $name $key]
}

proc hv_region::stripe {name k} {
    set pitch [expr {[param $name l] + 0.38}]
    return [expr {[param $name cx] + ($k - [param $name nf] / 2.0) * $pitch}]
}

proc hv_region::finger {name k} {
    return [expr {([stripe $name $k] + [stripe $name [expr {$k + 1}]]) / 2.0}]
}

proc hv_region::top {name} {
    return [expr {[param $name cy] + [param $name w] / 2.0}]
}

proc hv_region::bottom {name} {
    return [expr {[param $name cy] - [param $name w] / 2.0}]
}

# wiring to tracks

proc hv_region::track {net y {width 0.3}} {
    variable tracks
    dict set tracks $net [list $y $width]
}

proc hv_region::track_y {net} {
    variable tracks
    return [lindex [dict get $tracks $net] 0]
}

proc hv_region::touch {net x} {
    variable reach
    dict lappend reach $net $x
}

proc hv_region::tap {net x} {
    via 2 $x [track_y $net]
    touch $net $x
}

# a source or drain stripe taken up or down on metal2 to the track of its net
proc hv_region::pin {name k net} {
    set x [stripe $name $k]
    set y [param $name cy]
    if {[param $name w] < 1.0} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.35}] [expr {$x + 0.13}] [expr {$y + 0.105}]
    }
    via 1 $x $y
    vwire m2 $x $y [track_y $net]
    tap $net $x
}

# the top gate contact taken up on metal2, shifted sideways by offset on metal1
proc hv_region::gate {name net {offset 0}} {
    set x [param $name cx]
    set y [expr {[top $name] + 0.22}]
    set xv [expr {$x + $offset}]
    rect m1 [expr {min($x, $xv) - 0.15}] [expr {$y - 0.105}] [expr {max($x, $xv) + 0.15}] [expr {$y + 0.3}]
    via 1 $xv $y
    vwire m2 $xv $y [track_y $net]
    tap $net $xv
}

# a source stripe taken down on metal1 to a supply rail
proc hv_region::rail {name k y} {
    set x [stripe $name $k]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {[bottom $name] + 0.2}]
}

proc hv_region::draw_tracks {} {
    variable tracks
    variable reach
    dict for {net xs} $reach {
        lassign [dict get $tracks $net] y width
        set xs [lsort -real $xs]
        hwire m3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $width
    }
}

proc hv_region::terminal {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# substrate and well ties

# widens a tie ring drawn by the kit, whose diffusion alone is too narrow
# for the minimum width of the thick-oxide marker grown from it
proc hv_region::ring {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc hv_region::hv_ptap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::hvsubconn_draw
}

proc hv_region::lv_ptap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

proc hv_region::draw {} {
    variable devices [dict create]
    variable tracks [dict create]
    variable reach [dict create]

    load vtia_core_hv -silent
    tech unlock *
    clear

    set small {viasrc 0 viadrn 0 viagate 0 botc 0}
    set wide {viagate 0 conn_gates 1}

    # header and range switch, 10 um fingers
    set row 8.0
    device xhdr sg13_hv_nmos 19.75 $row [concat $wide {w 10 l 0.45 nf 40}]
    # metal2 only on the top fifth of the range switch stripes, where they meet the
    # tracks, since the out and x stripes face each other over the whole finger
    device xsw sg13_hv_nmos 42.0 $row [concat $wide {w 10 l 0.45 nf 8 topc 0 viasrc -20 viadrn -20}]

    # header sources to vp below, drains to vdd above
    for {set k 0} {$k <= 40} {incr k} {
        set x [stripe xhdr $k]
        if {$k % 2} {
            rect via2 [expr {$x - 0.1}] 3.5 [expr {$x + 0.1}] 7.5
        } else {
            rect via2 [expr {$x - 0.1}] 8.5 [expr {$x + 0.1}] 12.5
        }
    }

    # enh from the bottom gate bar
    set x [finger xhdr 19]
    via 1 $x 2.78
    vwire m2 $x 0 2.78
    set ports [dict create enh [list m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.5]]

    # source and drain channel
    # out and x kept 1 um apart, since their coupling sits across the open switch
    track out 14.4 0.6
    track x 16.1 0.6
    track zh0 17.2
    track zh1 17.8
    track zh2 18.4
    track zl0 19.0
    track zl1 19.6
    track zl2 20.2

    # range switch, 1 mA on wide metal2 up to x and out
    for {set k 0} {$k <= 8} {incr k} {
        set net [expr {$k % 2 ? "out" : "x"}]
        set x [stripe xsw $k]
        vwire m2 $x [expr {$row + 4.8}] [track_y $net] 0.4
        rect via2 [expr {$x - 0.1}] [expr {[track_y $net] - 0.2}] [expr {$x + 0.1}] [expr {[track_y $net] + 0.2}]
        touch $net $x
    }

    # trim switches, 3 um fingers, metal2 only near the stubs below
    set row 23.1
    set x 3.0
    foreach {name fingers drain source} {
        xth0 1 zh0 out
        xth1 2 zh1 out
        xth2 4 zh2 out
        xtl0 2 zl0 x
        xtl1 4 zl1 x
        xtl2 8 zl2 x
    } {
        set span [expr {$fingers * 0.83 + 0.3}]
        device $name sg13_hv_nmos [expr {$x + $span / 2.0}] $row \
            [concat $wide [list w 3 l 0.45 nf $fingers botc 0 viasrc +30 viadrn +30]]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            set xs [stripe $name $k]
            vwire m2 $xs [expr {$row - 1.4}] [track_y $net]
            tap $net $xs
        }
        set x [expr {$x + $span + 0.8}]
    }

    # gate channel
    track tg0 25.6
    track tg1 26.2
    track tg2 26.8
    foreach {name net} {xth0 tg0 xth1 tg1 xth2 tg2 xtl0 tg0 xtl1 tg1 xtl2 tg2} {
        set xg [finger $name 0]
        set yg [expr {[top $name] + 0.22}]
        if {[param $name nf] == 1} {
            rect m1 [expr {$xg - 0.205}] [expr {$yg - 0.08}] [expr {$xg + 0.205}] [expr {$yg + 0.38}]
        }
        via 1 $xg $yg
        vwire m2 $xg $yg [track_y $net]
        tap $net $xg
    }

    # shifter, hv devices
    set row 30.0
    set rail 28.6
    set y 40.0
    foreach net {vdd na nb ma mb pa pb pg d1 d2 e1 e2 y} {
        track $net $y
        set y [expr {$y + 0.6}]
    }

    set x 3.0
    foreach {name kind w l nf} {
        xca sg13_hv_nmos 4 0.45 4
        xcb sg13_hv_nmos 4 0.45 4
        xnr sg13_hv_nmos 0.3 0.45 1
        xnf sg13_hv_nmos 1 0.45 1
        xnd sg13_hv_nmos 1 0.45 1
        xnh sg13_hv_nmos 0.3 4 1
        xne1 sg13_hv_nmos 0.3 0.45 1
        xne2 sg13_hv_nmos 0.3 0.45 1
        xn1 sg13_hv_nmos 1 0.45 1
        xn2 sg13_hv_nmos 5 0.45 1
        xn3 sg13_hv_nmos 5 0.45 2
        - - - - -
        xpa sg13_hv_pmos 3 0.45 1
        xqa sg13_hv_pmos 3 0.45 1
        xpb sg13_hv_pmos 2 0.45 1
        xqb sg13_hv_pmos 2 0.45 1
        xka sg13_hv_pmos 0.5 1 1
        xkb sg13_hv_pmos 0.5 1 1
        xpe1 sg13_hv_pmos 0.5 0.45 1
        xpe2 sg13_hv_pmos 0.5 0.45 1
        xp1 sg13_hv_pmos 5 0.45 1
        xp2 sg13_hv_pmos 5 0.45 1
        xp3 sg13_hv_pmos 7 0.45 4
    } {
        if {$name eq "-"} {
            set nwell_left [expr {$x + 0.3}]
            set x [expr {$x + 3.2}]
            continue
        }
        set span [expr {$nf * ($l + 0.38) + 0.3}]
        set params [list w $w l $l nf $nf]
        if {$nf > 1} {lappend params conn_gates 1}
        device $name $kind [expr {$x + $span / 2.0}] [expr {$row + $w / 2.0}] \
            [concat $small $params]
        set x [expr {$x + $span + 0.6}]
    }
    set nwell_right [expr {$x + 0.8}]

    # vss rail under the pull-downs, vddio well with its tie ring under the pull-ups
    hv_ptap 1.25 [expr {$rail - 0.08}] [expr {$nwell_left - 1.0}] [expr {$rail + 0.08}]
    rect m1 1.0 [expr {$rail - 0.25}] [expr {$nwell_left - 1.0}] [expr {$rail + 0.25}]
    set well_top [expr {[track_y vdd] - 1.0}]
    box [expr {$nwell_left + 0.77}]um ${rail}um ${nwell_right}um ${well_top}um
    sg13g2::hvnwell_draw
    ring hvnsd [expr {$nwell_left + 0.77}] $rail $nwell_right $well_top 0.5
    ring nwell [expr {$nwell_left + 0.77}] $rail $nwell_right $well_top 1.74
    rect m1 [expr {$nwell_left + 0.52}] [expr {$rail - 0.25}] [expr {$nwell_right + 0.25}] [expr {$rail + 0.25}]

    # shifter wiring, pull-downs
    foreach k {0 2 4} {pin xca $k na; pin xcb $k nb}
    foreach k {1 3} {pin xca $k ma; pin xcb $k mb}
    gate xca vdd 0.415
    gate xcb vdd 0.415
    foreach {name drain gate_net} {
        xnr pg vdd
        xnf nb pg
        xnd d1 pg
        xnh nb na
        xne1 e1 nb
        xne2 e2 e1
        xn1 d1 na
        xn2 d2 d1
    } {
        pin $name 0 $drain
        gate $name $gate_net
        rail $name 1 $rail
    }
    pin xn3 0 y
    pin xn3 2 y
    rail xn3 1 $rail
    gate xn3 d2 0.415

    # pull-ups and drivers
    foreach {name drain gate_net source} {
        xpa pa nb vddio
        xqa na d2 pa
        xpb pb na vddio
        xqb nb e2 pb
        xka na nb vddio
        xkb nb na vddio
        xpe1 e1 nb vddio
        xpe2 e2 e1 vddio
        xp1 d1 na vddio
        xp2 d2 d1 vddio
    } {
        pin $name 0 $drain
        gate $name $gate_net
        if {$source eq "vddio"} {
            rail $name 1 $rail
        } else {
            pin $name 1 $source
        }
    }
    foreach k {0 2 4} {pin xp3 $k y}
    foreach k {1 3} {rail xp3 $k $rail}
    gate xp3 d2 0.415

    # pull-up well tap on vddio
    set vddio_x [expr {$nwell_left + 2.0}]
    stack $vddio_x $rail 1 4

    # wake capacitor over the pull-ups, vddio on its top plate
    set cap_x [expr {$nwell_left + 14.0}]
    set cap_y 44.0
    device xcp cap_cmim $cap_x $cap_y {w 4 l 4}
    stack $vddio_x $cap_y 4 5
    via 5 $vddio_x $cap_y
    rect m6 [expr {$vddio_x - 0.82}] [expr {$cap_y - 0.82}] $cap_x [expr {$cap_y + 0.82}]
    set x [expr {$cap_x + 3.3}]
    rect m5 [expr {$cap_x + 2.5}] [expr {[track_y pg] - 0.3}] [expr {$x + 0.3}] [expr {[track_y pg] + 0.3}]
    stack $x [track_y pg] 3 5
    touch pg $x

    # range switch gate, down from the shifter output
    set gate_x [finger xsw 3]
    set gate_y [expr {[bottom xsw] - 0.22}]
    stack $gate_x $gate_y 1 4
    via 3 $gate_x [track_y y]
    touch y $gate_x

    # header supply to the cascode gates
    set vdd_x 14.0
    via 3 $vdd_x 10.5
    via 3 $vdd_x [track_y vdd]
    touch vdd $vdd_x

    # cascode sources to the lv pull-downs
    set ma_x 7.0
    set mb_x 8.0
    via 3 $ma_x [track_y ma]
    via 3 $mb_x [track_y mb]
    touch ma $ma_x
    touch mb $mb_x

    # trim gates up to the core edge
    set trim_x {10.0 11.0 12.0}
    foreach net {tg0 tg1 tg2} x $trim_x {
        via 3 $x [track_y $net]
        touch $net $x
    }

    # thick-oxide ring
    set width [expr {$nwell_right + 3.3}]
    set ring_top [expr {[track_y y] + 1.3}]
    box 1.25um 1.25um [expr {$width - 1.25}]um ${ring_top}um
    sg13g2::hvsubconn_guard_draw
    ring hvpsd 1.25 1.25 [expr {$width - 1.25}] $ring_top 0.5
    ring m1 1.25 1.25 [expr {$width - 1.25}] $ring_top 0.5

    # the ring diffusion is widened inwards on three sides, so that its marker
    # merges with those of the devices into one thick-oxide region
    rect hvpsd 1.0 1.0 [expr {$width - 1.0}] 1.8
    rect hvpsd 1.0 1.0 1.8 $ring_top
    rect hvpsd [expr {$width - 1.8}] 1.0 [expr {$width - 1.0}] $ring_top

    # header straps and edge reach
    rect m3 0 3.4 [expr {[stripe xhdr 40] + 0.3}] 7.6
    rect m3 0 8.4 [expr {[stripe xhdr 40] + 0.3}] 12.6
    foreach net {x zh0 zh1 zh2 zl0 zl1 zl2} {touch $net 0.15}
    touch out 0.15

    # out beyond the switch feeds only the comparator gate
    hwire m3 [track_y out] [stripe xsw 7] $width 0.3

    # lv block above the ring, outside the thick oxide
    set lv_rail [expr {$ring_top + 2.0}]
    set lv_row [expr {$lv_rail + 1.3}]
    set y [expr {$lv_row + 6.2}]
    foreach net {on_b ng on ab lma lmb range en} {
        track $net $y
        set y [expr {$y + 0.6}]
    }
    set height [expr {$y + 0.6}]

    set x 15.8
    foreach {name kind w} {
        xpg1 sg13_lv_pmos 1.5
        xpg2 sg13_lv_pmos 1.5
        xpo sg13_lv_pmos 4
        xpi sg13_lv_pmos 2
        - - -
        xng1 sg13_lv_nmos 2
        xng2 sg13_lv_nmos 2
        xno sg13_lv_nmos 2
        xni sg13_lv_nmos 1
        xla sg13_lv_nmos 5
        xlb sg13_lv_nmos 5
    } {
        if {$name eq "-"} {
            set lv_well_right [expr {$x + 0.2}]
            set x [expr {$x + 1.8}]
            set lv_nmos_left $x
            continue
        }
        device $name $kind [expr {$x + 0.405}] [expr {$lv_row + $w / 2.0}] \
            [concat $small [list w $w l 0.13 nf 1]]
        set x [expr {$x + 2.0}]
    }
    set lv_right $x

    box 14.0um ${lv_rail}um ${lv_well_right}um [expr {$lv_row + 5.0}]um
    sg13g2::nwell_draw
    rect m1 13.8 [expr {$lv_rail - 0.25}] [expr {$lv_well_right + 0.08}] [expr {$lv_rail + 0.25}]
    lv_ptap [expr {$lv_nmos_left - 0.5}] [expr {$lv_rail - 0.08}] $lv_right [expr {$lv_rail + 0.08}]
    rect m1 [expr {$lv_nmos_left - 0.5}] [expr {$lv_rail - 0.25}] $lv_right [expr {$lv_rail + 0.25}]
    foreach x [list [expr {$lv_nmos_left - 0.2}] [expr {$lv_right - 0.3}]] {
        vwire m1 $x [expr {$ring_top + 0.2}] $lv_rail 0.4
    }
    stack $vdd_x $lv_rail 1 4

    foreach {name drain gate_net source} {
        xpg1 on_b range vdd
        xpg2 on_b en vdd
        xpo on on_b vdd
        xpi ab on vdd
        xng1 on_b range ng
        xng2 ng en vss
        xno on on_b vss
        xni ab on vss
        xla lma on vss
        xlb lmb ab vss
    } {
        pin $name 0 $drain
        gate $name $gate_net 0.755
        if {$source in {vdd vss}} {
            rail $name 1 $lv_rail
        } else {
            pin $name 1 $source
        }
    }

    # cascode links and core ports through the lv block
    foreach {net link x} [list ma lma $ma_x mb lmb $mb_x] {
        via 3 $x [track_y $link]
        touch $link $x
    }
    set range_x [expr {$lv_right + 0.5}]
    set en_x [expr {$lv_right + 1.5}]
    foreach {net x} [list range $range_x en $en_x] {
        via 3 $x [track_y $net]
        touch $net $x
    }

    # metal4 verticals
    vwire m4 $ma_x [track_y ma] [track_y lma] 0.3
    vwire m4 $mb_x [track_y mb] [track_y lmb] 0.3
    vwire m4 $vdd_x 10.5 $lv_rail 0.6
    vwire m4 $vddio_x $rail $height 0.6
    vwire m4 $gate_x $gate_y $height 0.3
    foreach x $trim_x net {tg0 tg1 tg2} {
        vwire m4 $x [track_y $net] $height 0.3
    }
    vwire m4 $range_x [track_y range] $height 0.3
    vwire m4 $en_x [track_y en] $height 0.3

    draw_tracks

    # ports
    set top_edge [expr {$height - 0.5}]
    foreach {net x w} [list vddio $vddio_x 0.6 gate $gate_x 0.3 tg0 [lindex $trim_x 0] 0.3 \
            tg1 [lindex $trim_x 1] 0.3 tg2 [lindex $trim_x 2] 0.3 range $range_x 0.3 en $en_x 0.3] {
        dict set ports $net [list m4 [expr {$x - $w / 2.0}] $top_edge [expr {$x + $w / 2.0}] $height]
    }
    foreach net {out x zh0 zh1 zh2 zl0 zl1 zl2} {
        lassign [dict get $tracks $net] y w
        dict set ports $net [list m3 0 [expr {$y - $w / 2.0}] 0.5 [expr {$y + $w / 2.0}]]
    }
    dict set ports vp {m3 0 3.4 0.5 7.6}
    dict set ports vdd {m3 0 8.4 0.5 12.6}
    dict set ports vss [list m1 1.0 1.0 [expr {$width - 1.0}] 1.5]
    foreach net {vdd vddio vss enh vp tg0 tg1 tg2 zh0 zh1 zh2 zl0 zl1 zl2 x out range en gate} {
        terminal $net {*}[dict get $ports $net]
    }

    save vtia_core_hv
    writeall force {*}[lmap name [concat [dict keys $devices] xcp] {string cat vtia_core_hv_ $name}]
    tech revert
}

proc draw_hv_region {} {
    hv_region::draw
}
