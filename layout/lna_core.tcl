load lna_core

# u runs outward from the centre line (x = side * (inset + u)), y upward, all in um
proc rect {layer u1 y1 u2 y2} {
    set x1 [expr {$::side * ($::inset + $u1)}]
    set x2 [expr {$::side * ($::inset + $u2)}]
    box [expr {min($x1, $x2)}]um ${y1}um [expr {max($x1, $x2)}]um ${y2}um
    paint $layer
}

proc stack {layers u1 y1 u2 y2} {
    foreach layer $layers {
        rect $layer $u1 $y1 $u2 $y2
    }
}

# one cut of each via in layers, centred on u y
proc cut {layers u y} {
    stack $layers [expr {$u - 0.145}] [expr {$y - 0.145}] [expr {$u + 0.145}] [expr {$y + 0.145}]
}

proc place {name device u y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set width [lindex [box values] 2]
    set u [expr {$::inset + $u}]
    if {$::side < 0} {
        sideways
        move to [expr {-$u - $width}]um ${y}um
    } else {
        move to ${u}um ${y}um
    }
    return $width
}

proc port_label {name layer u1 y1 u2 y2} {
    rect $layer $u1 $y1 $u2 $y2
    label $name c $layer
    select area label
    port make
}

# drain vias at the top of each strip and source vias at the bottom, each on half
# its length, so that neighbouring strips do not face each other on metal2
set mos {w 4 l 0.13 gate_ring 1 conn_gates 1 viagate 0 viadrn -50 viasrc +50}
set segment {l 0.13 nf 6 gate_ring 0 conn_gates 1 viagate 0 viadrn -50 viasrc +50}
set dummy {w 4 l 0.13 nf 2 gate_ring 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}

# generator geometry: strip pitch, first strip centre, and the metal1 gate bars
# (bottom bar 0.07 to 0.23, top bar 4.51 to 4.67 above the device origin)
set pitch 0.51
set first_strip 0.49
set bar_low 0.07
set bar_high 4.67
set dummy_width 1.32
set segment_width 3.36

# levels
set block_bottom -8.8
set sp_bus {-7.0 -2.3}
set tie_bottom -1.9
set gate_bar {-1.27 0.23}
set y_input 0
set midp_bus {5.55 6.75}
set y_cascode 7.56
set tie_top 13.7
set outp_bus {14.1 16.9}
set vdd_bus {17.4 19.0}
set y_decoupling 19.6
set block_top 52.0

# the halves stand off the centre line to leave room for the gate lines' risers
set standoff 2.6
set inset $standoff
set dummy_inset 0.8
set dummy_gap 1.6

# cascode segments from the centre line outward, then mirrored, so that the centroid
# of every group sits at the middle of the row. Finger widths are the schematic's w/ng,
# on the generator's 0.01 um grid.
set order {gt0 gv1 gt1 gv2 gt2 gv3 gt3}
set row [concat $order [lreverse $order]]
array set finger {gt0 4 gt1 4 gt2 4 gt3 4 gv1 3.69 gv2 4.04 gv3 4.51}

# every segment keeps one empty strip pitch to its neighbours and the dummies 0.25 um,
# which the wide metal1 of a shorted dummy needs
set segment_pitch [expr {$segment_width + 0.21}]
set cascode_dummy_inner $dummy_inset
set cascode_first [expr {$dummy_inset + $dummy_width + 0.25}]
set cascode_last [expr {$cascode_first + ([llength $row] - 1) * $segment_pitch}]
set cascode_outer [expr {$cascode_last + $segment_width}]
set cascode_dummy_outer [expr {$cascode_outer + 0.25}]
set ring_outer [expr {$cascode_dummy_outer + $dummy_width + $dummy_inset}]

# input row centred under the cascode row
set row_centre [expr {($cascode_first + $cascode_outer) / 2}]
set input_inner [expr {$row_centre - $first_strip - 40 * $pitch}]

# gate line tracks on metal5 over the cascode row and riser columns by the centre line,
# one per line, in band order
set lines {gt0 gt1 gv1 gt2 gv2 gt3 gv3}
set index 0
foreach line $lines {
    set track($line) [expr {$y_cascode + 0.25 + 0.8 * $index}]
    set column($line) [expr {-1.8 + 0.6 * $index}]
    set reach($line) 0
    incr index
}
set spine_top [expr {$y_cascode + 5.3}]

foreach {side half} {-1 p 1 n} {

    # input row with its dummies
    set input_dummy_inner [expr {$input_inner - $dummy_gap - $dummy_width}]
    place xdi${half}0 sg13_lv_nmos $input_dummy_inner $y_input {*}$dummy
    set input_width [place xm1$half sg13_lv_nmos $input_inner $y_input nf 80 {*}$mos]
    set input_outer [expr {$input_inner + $input_width}]
    set input_dummy_outer [expr {$input_outer + $dummy_gap}]
    place xdi${half}1 sg13_lv_nmos $input_dummy_outer $y_input {*}$dummy

    # cascode row with its dummies
    place xdc${half}0 sg13_lv_nmos $cascode_dummy_inner $y_cascode {*}$dummy
    place xdc${half}1 sg13_lv_nmos $cascode_dummy_outer $y_cascode {*}$dummy
    set index 0
    foreach line $row {
        set u [expr {$cascode_first + $index * $segment_pitch}]
        place xc$half$index sg13_lv_nmos $u $y_cascode w $finger($line) {*}$segment
        set first [expr {$u + 0.15}]
        set top [expr {$y_cascode + 0.37 + $finger($line)}]

        # sources down to midp, drains up to outp or vdd
        if {[string match gt* $line]} {
            set bus [lindex $outp_bus 0]
        } else {
            set bus [lindex $vdd_bus 0]
        }
        for {set k 0} {$k <= 6} {incr k} {
            set x [expr {$first + $k * $pitch}]
            if {$k % 2} {
                rect m2 [expr {$x - 0.1}] [expr {[lindex $midp_bus 1] - 0.05}] [expr {$x + 0.1}] [expr {$y_cascode + 1.0}]
            } else {
                rect m2 [expr {$x - 0.1}] [expr {$top - 0.67}] [expr {$x + 0.1}] [expr {$bus + 0.72}]
                rect via2 [expr {$x - 0.145}] [expr {$bus + 0.1}] [expr {$x + 0.145}] [expr {$bus + 0.72}]
            }
        }

        # gate taps: the top bar over the middle source strip and the bottom bar over the
        # drain strip beside it, both onto a metal3 spine that runs between the two strips,
        # clear of their metal2, across every track. The metal2 pads are drawn to 0.15 um2
        # for the kit's minimum area.
        set tap_bottom [expr {$first + 2 * $pitch}]
        set tap_top [expr {$first + 3 * $pitch}]
        cut {via1 via2} $tap_top [expr {$top + 0.285}]
        rect m2 [expr {$tap_top - 0.15}] [expr {$top + 0.14}] [expr {$tap_top + 0.15}] [expr {$top + 0.64}]
        cut {via1 via2} $tap_bottom [expr {$y_cascode + 0.085}]
        rect m2 [expr {$tap_bottom - 0.15}] [expr {$y_cascode - 0.27}] [expr {$tap_bottom + 0.15}] [expr {$y_cascode + 0.23}]
        set spine [expr {$tap_bottom + $pitch / 2}]
        rect m3 [expr {$spine - 0.15}] [expr {$y_cascode - 0.06}] [expr {$spine + 0.15}] $spine_top
        stack {via3 via4} [expr {$spine - 0.15}] [expr {$track($line) - 0.2}] [expr {$spine + 0.15}] [expr {$track($line) + 0.2}]
        rect m4 [expr {$spine - 0.15}] [expr {$track($line) - 0.25}] [expr {$spine + 0.15}] [expr {$track($line) + 0.25}]
        set reach($line) [expr {max($reach($line), $inset + $tap_top + 0.5)}]
        incr index
    }

    # dummies shorted to the tie ring
    rect m1 0 $bar_low [expr {$input_dummy_inner + $dummy_width - 0.02}] $bar_high
    rect m1 [expr {$input_dummy_outer + 0.02}] $bar_low $ring_outer $bar_high
    foreach u [list $cascode_dummy_inner $cascode_dummy_outer] {
        rect m1 [expr {$u + 0.02}] [expr {$y_cascode + $bar_low}] [expr {$u + $dummy_width - 0.02}] [expr {$y_cascode + $bar_high}]
    }
    rect m1 0 [expr {$y_cascode + 1.9}] [expr {$cascode_dummy_inner + 0.5}] [expr {$y_cascode + 2.9}]
    rect m1 [expr {$cascode_dummy_outer + 0.5}] [expr {$y_cascode + 1.9}] $ring_outer [expr {$y_cascode + 2.9}]

    # tie ring around both rows
    box [expr {min($side * $inset, $side * ($inset + $ring_outer))}]um ${tie_bottom}um [expr {max($side * $inset, $side * ($inset + $ring_outer))}]um ${tie_top}um
    sg13g2::subconn_guard_draw

    # input sources down to sp, drains up to midp
    for {set k 0} {$k <= 80} {incr k} {
        set u [expr {$input_inner + $first_strip + $k * $pitch}]
        if {$k % 2} {
            rect m2 [expr {$u - 0.1}] [expr {[lindex $sp_bus 1] - 0.1}] [expr {$u + 0.1}] 1.0
        } else {
            rect m2 [expr {$u - 0.1}] 3.7 [expr {$u + 0.1}] [expr {[lindex $midp_bus 0] + 0.05}]
            rect via1 [expr {$u - 0.145}] -1.1 [expr {$u + 0.145}] -0.3
            rect via2 [expr {$u - 0.145}] -1.1 [expr {$u + 0.145}] -0.3
        }
    }
    set midp_inner [expr {min($input_inner, $cascode_first + 0.15 + $pitch - 0.1)}]
    set midp_outer [expr {max($input_outer, $cascode_last + 0.15 + 5 * $pitch + 0.1)}]
    rect m2 $midp_inner [lindex $midp_bus 0] $midp_outer [lindex $midp_bus 1]
    rect via2 $input_inner [lindex $sp_bus 0] $input_outer [lindex $sp_bus 1]

    # outp bus on metal3 and metal4, and its riser to the top edge clear of the line drivers
    rect via3 2.0 [lindex $outp_bus 0] $cascode_outer [lindex $outp_bus 1]
    rect m4 7.0 [lindex $outp_bus 1] 9.6 $block_top

    # input gate feed
    # the wide bar under the fingers is tapped between every two source strips onto a
    # strap of metal3 to metal5 that runs the row's length into the dc block's bottom plate
    # the strap keeps 1 um off the sp bus, since a wider one adds gate-source capacitance
    set cap_inner [expr {$ring_outer + 1.5}]
    set strap {-1.25 -0.15}
    rect m1 $input_inner [lindex $gate_bar 0] $input_outer [lindex $gate_bar 1]
    foreach metal {m3 m4 m5} {
        rect $metal $input_inner [lindex $strap 0] [expr {$cap_inner + 3.3}] [lindex $strap 1]
    }
    foreach via {via3 via4} {
        rect $via $input_inner [expr {[lindex $strap 0] + 0.1}] [expr {$cap_inner + 0.3}] [expr {[lindex $strap 1] - 0.1}]
    }
    rect m3 [expr {$cap_inner + 0.3}] [lindex $strap 0] [expr {$cap_inner + 3.3}] 4.5
    rect via3 [expr {$cap_inner + 0.5}] -1.05 [expr {$cap_inner + 3.1}] 4.3
    rect via4 [expr {$cap_inner + 0.5}] -1.05 [expr {$cap_inner + 3.1}] 4.3

    # dc block and cascode decoupling caps
    # the generator stops at 30 um, and 45 um stays inside the kit's 5625 um2 per mim
    place xcb$half cap_cmim $cap_inner [expr {$block_bottom + 1.0}] w 45 l 45 wmax 45 lmax 45
    place xcc$half cap_cmim 10 $y_decoupling w 30 l 30

    # decoupling cap bottom plate to the block ring
    rect m5 20 50.5 31.2 [expr {$block_top + 0.7}]
    rect m1 20 [expr {$block_top - 0.7}] 31.2 [expr {$block_top + 0.7}]
    foreach via {via1 via2 via3 via4} {
        rect $via 20.2 [expr {$block_top - 0.55}] 31.0 [expr {$block_top + 0.55}]
    }

    port_label in$half m6 70 10 72 12
    port_label vg$half m3 [expr {$cap_inner - 1.2}] -1.1 [expr {$cap_inner - 0.4}] -0.3
    port_label s$half m3 20 -6 22 -4
    port_label out$half m4 7.3 48 9.3 50
}

# from here on, plain x and y about the centre line
set side 1
set inset 0
set row_outer [expr {$standoff + $cascode_outer}]

# block tie ring, the spine that joins it to the row rings, and vdd across both halves
set block_outer [expr {$standoff + $cap_inner + 46.2 + 1.0}]
box -${block_outer}um ${block_bottom}um ${block_outer}um ${block_top}um
sg13g2::subconn_guard_draw
rect m1 -0.5 $block_bottom 0.5 $block_top
foreach y [list $tie_bottom $tie_top] {
    rect m1 -$standoff [expr {$y - 0.15}] $standoff [expr {$y + 0.15}]
}
rect m3 -$row_outer [lindex $vdd_bus 0] $row_outer [lindex $vdd_bus 1]

# vcas on the cap top plates of both halves
set plates [expr {$standoff + 16}]
rect m6 -$plates 30 $plates 40

# line drivers, a band each from the bottom, nmos left of the risers and pmos right of
# them, inputs on metal3 under the devices and outputs on metal3 across them
set band_base 20.0
set band_pitch 3.3
set nmos_x -3.21
set pmos_x 2.09
set nmos_out [expr {$nmos_x + 0.15}]
set nmos_gate [expr {$nmos_x + 0.405}]
set nmos_source [expr {$nmos_x + 0.66}]
set pmos_out [expr {$pmos_x + 0.97}]
set tap_x -3.8
set ntap_x 4.45
set input(gt0) $tap_x
foreach k {1 2 3} {
    set input(gt$k) [expr {-5.2 - 1.2 * ($k - 1)}]
    set input(gv$k) [expr {$input(gt$k) + 0.6}]
}
set index 0
foreach line $lines {
    set b [expr {$band_base + $index * $band_pitch}]
    set x $column($line)
    set k [string index $line end]
    if {[string match gt* $line]} {
        set pmos xp$k
        set nmos xn$k
    } else {
        set pmos xq$k
        set nmos xr$k
    }
    place $pmos sg13_lv_pmos $pmos_x $b w 2 l 0.13 nf 2 conn_gates 1 topc 0 botc 1 viagate 0 viadrn 0 viasrc -50
    if {$line ne "gt0"} {
        place $nmos sg13_lv_nmos $nmos_x $b w 2 l 0.13 nf 1 topc 0 botc 1 viagate 0 viadrn -50 viasrc 0
        cut {via1 via2} $nmos_gate [expr {$b - 0.005}]
        rect m2 [expr {$nmos_gate - 0.15}] [expr {$b - 0.36}] [expr {$nmos_gate + 0.15}] [expr {$b + 0.14}]
        cut via2 $nmos_out [expr {$b + 1.9}]
        rect m1 [expr {$nmos_source - 0.15}] [expr {$b + 2.2}] [expr {$nmos_source + 0.15}] [expr {$b + 2.6}]
    }

    # input, from the enable inverters or, for the always-on line, from vss
    cut {via1 via2} $pmos_out [expr {$b - 0.005}]
    rect m2 [expr {$pmos_out - 0.15}] [expr {$b - 0.36}] [expr {$pmos_out + 0.15}] [expr {$b + 0.14}]
    if {$line eq "gt0"} {
        cut {via1 via2} $tap_x [expr {$b - 0.005}]
        rect m2 [expr {$tap_x - 0.15}] [expr {$b - 0.36}] [expr {$tap_x + 0.15}] [expr {$b + 0.14}]
    } else {
        cut via2 $input($line) [expr {$b - 0.005}]
    }
    rect m3 [expr {$input($line) - 0.145}] [expr {$b - 0.16}] [expr {$pmos_out + 0.145}] [expr {$b + 0.15}]

    # output down its riser to the line's track, joined on the centre line so that both
    # halves see the same line from the driver
    cut via2 $pmos_out [expr {$b + 1.9}]
    cut via2 $x [expr {$b + 1.9}]
    set left [expr {$line eq "gt0" ? $x : $nmos_out}]
    rect m3 [expr {$left - 0.145}] [expr {$b + 1.75}] [expr {$pmos_out + 0.145}] [expr {$b + 2.05}]
    set y $track($line)
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$b + 1.9}]
    cut via2 $x $y
    rect m3 [expr {min($x, 0) - 0.145}] [expr {$y - 0.15}] [expr {max($x, 0) + 0.145}] [expr {$y + 0.15}]
    stack {via3 via4} -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
    rect m5 -$reach($line) [expr {$y - 0.25}] $reach($line) [expr {$y + 0.25}]

    # supply rails over each band
    rect m1 $tap_x [expr {$b + 2.6}] 0.5 [expr {$b + 2.9}]
    rect m1 [expr {$pmos_out - 0.66}] [expr {$b + 2.6}] [expr {$ntap_x + 0.15}] [expr {$b + 2.9}]
    foreach strip [list [expr {$pmos_out - 0.51}] [expr {$pmos_out + 0.51}]] {
        rect m1 [expr {$strip - 0.15}] [expr {$b + 2.2}] [expr {$strip + 0.15}] [expr {$b + 2.6}]
    }
    incr index
}
set bands_top [expr {$band_base + [llength $lines] * $band_pitch}]

# substrate tie beside the nmos and the vdrv well with its tap beside the pmos
box [expr {$tap_x - 0.15}]um [expr {$band_base - 0.2}]um [expr {$tap_x + 0.15}]um [expr {$bands_top - 0.4}]um
sg13g2::subconn_draw
rect nwell $pmos_x $band_base [expr {$ntap_x + 0.6}] [expr {$bands_top - 0.1}]
rect nsd [expr {$ntap_x - 0.22}] [expr {$band_base + 0.3}] [expr {$ntap_x + 0.22}] [expr {$bands_top - 0.4}]
rect nsc [expr {$ntap_x - 0.15}] [expr {$band_base + 0.37}] [expr {$ntap_x + 0.15}] [expr {$bands_top - 0.47}]

# damping resistor from the vcas plates down to vdrv, heads 1.39 um either side of its centre
set resistor_x 7.2
set resistor_y 32.8
place xrdamp rppd [expr {$resistor_x - 1.0}] [expr {$resistor_y - 1.58}] w 2 l 2.3 bar 0 guard 0
set head [expr {$resistor_y + 1.39}]
rect m1 [expr {$ntap_x - 0.15}] [expr {$resistor_y - 1.535}] [expr {$resistor_x - 0.8}] [expr {$resistor_y - 1.245}]
stack {via2 via3 via4} [expr {$resistor_x - 0.7}] [expr {$head - 0.14}] [expr {$resistor_x + 0.7}] [expr {$head + 0.14}]
rect m5 [expr {$resistor_x - 0.8}] [expr {$head - 0.3}] [expr {$resistor_x + 0.8}] [expr {$head + 1.1}]
rect via5 [expr {$resistor_x - 0.6}] [expr {$head - 0.1}] [expr {$resistor_x + 0.6}] [expr {$head + 0.9}]

# the kit's GDS output leaves the implant block off rppd
select clear
property MASKHINTS_EXTBLOCK [expr {$resistor_x - 1.18}] [expr {$resistor_y - 1.76}] [expr {$resistor_x + 1.18}] [expr {$resistor_y + 1.76}]

# enable inverters from vdd, pmos below and nmos above, with the vdd rail under them;
# each sits over its own enb riser, with its en riser one column to the right
set rail {44.0 44.44}
set enable_pmos_y 44.59
set enable_nmos_y 46.5
set link {46.2 46.5}
set enable_left -9.3
set enable_right -4.0
rect nwell $enable_left 43.7 $enable_right 46.3
rect nsd [expr {$enable_left + 0.3}] [lindex $rail 0] [expr {$enable_right - 0.25}] [lindex $rail 1]
rect nsc [expr {$enable_left + 0.37}] [expr {[lindex $rail 0] + 0.07}] [expr {$enable_right - 0.32}] [expr {[lindex $rail 1] - 0.07}]
foreach k {1 2 3} {
    set x $input(gt$k)
    set e $input(gv$k)
    place xpe$k sg13_lv_pmos [expr {$x - 0.46}] $enable_pmos_y w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0 viadrn 100 viasrc 0
    place xne$k sg13_lv_nmos [expr {$x - 0.15}] $enable_nmos_y w 0.5 l 0.13 nf 1 topc 0 botc 1 viagate 0 viadrn 100 viasrc 0

    # sources to the vdd rail and the block ring, gates joined and tapped for en
    set source [expr {$x + 0.51}]
    rect m1 [expr {$source - 0.13}] [expr {[lindex $rail 1] - 0.14}] [expr {$source + 0.13}] [expr {$enable_pmos_y + 0.61}]
    rect m1 [expr {$source - 0.13}] [expr {$enable_nmos_y + 0.7}] [expr {$source + 0.13}] [expr {$block_top - 0.05}]
    rect m1 [expr {$x + 0.125}] [expr {$enable_pmos_y + 1.46}] [expr {$x + 0.385}] [expr {$enable_nmos_y + 0.2}]
    rect m1 [expr {$x + 0.125}] [lindex $link 0] [expr {$e + 0.145}] [lindex $link 1]
    rect via1 [expr {$e - 0.145}] [expr {[lindex $link 0] + 0.005}] [expr {$e + 0.145}] [expr {[lindex $link 1] - 0.005}]

    # enb down to its tank line's band, en from the top edge down to its vdd line's band
    rect m2 [expr {$x - 0.1}] [expr {$band_base + (2 * $k - 1) * $band_pitch}] [expr {$x + 0.1}] [expr {$enable_nmos_y + 0.8}]
    rect m2 [expr {$e - 0.1}] [expr {$band_base + 2 * $k * $band_pitch}] [expr {$e + 0.1}] [expr {$block_top + 0.3}]
    port_label en$k m2 [expr {$e - 0.1}] [expr {$block_top - 0.8}] [expr {$e + 0.1}] [expr {$block_top + 0.3}]
}

# vdd up the left side on metal4, over the en and enb risers and away from outp's riser,
# then across to the rail's end
set riser -6.1
set rail_end -8.6
set jog 42.8
rect m4 [expr {$riser - 0.3}] [lindex $vdd_bus 0] [expr {$riser + 0.3}] [expr {$jog + 0.6}]
rect via3 [expr {$riser - 0.3}] [expr {[lindex $vdd_bus 0] + 0.1}] [expr {$riser + 0.3}] [expr {[lindex $vdd_bus 1] - 0.1}]
rect m4 [expr {$rail_end - 0.3}] $jog [expr {$riser + 0.3}] [expr {$jog + 0.6}]
rect m4 [expr {$rail_end - 0.3}] $jog [expr {$rail_end + 0.3}] [lindex $rail 1]
cut {via1 via2 via3} $rail_end [expr {[lindex $rail 0] + 0.22}]
rect m2 [expr {$rail_end - 0.15}] [expr {[lindex $rail 0] + 0.075}] [expr {$rail_end + 0.15}] [expr {[lindex $rail 0] + 0.575}]
rect m3 [expr {$rail_end - 0.15}] [expr {[lindex $rail 0] + 0.075}] [expr {$rail_end + 0.15}] [expr {[lindex $rail 0] + 0.575}]

port_label vcas m6 -1 34 1 36
port_label vss m1 -0.4 20 0.4 22
port_label vdd m3 -0.5 17.8 0.5 18.6

select top cell
gds write lna_core
quit -noprompt
