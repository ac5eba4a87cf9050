load lna_core

# u runs outward from the centre line (x = side * u), y upward, all in um
proc rect {layer u1 y1 u2 y2} {
    set x1 [expr {$::side * $u1}]
    set x2 [expr {$::side * $u2}]
    box [expr {min($x1, $x2)}]um ${y1}um [expr {max($x1, $x2)}]um ${y2}um
    paint $layer
}

proc place {name device u y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set width [lindex [box values] 2]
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
set dummy {w 4 l 0.13 nf 2 gate_ring 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}

# generator geometry: strip pitch, first strip centre, and the metal1 gate bars
# (bottom bar 0.07 to 0.23, top bar 4.51 to 4.67 above the device origin)
set pitch 0.51
set first_strip 0.49
set bar_low 0.07
set bar_high 4.67

# levels
set block_bottom -8.8
set sp_bus {-7.0 -2.3}
set tie_bottom -1.9
set gate_bar {-1.27 0.23}
set y_input 0
set midp_bus {5.55 6.75}
set y_cascode 7.56
set tie_top 13.7
set outp_bus {14.1 19.1}
set y_decoupling 19.6
set block_top 52.0

set dummy_inset 0.8
set dummy_gap 1.6

foreach {side half} {-1 p 1 n} {

    # input row with its dummies
    set dummy_width [place xdi${half}0 sg13_lv_nmos $dummy_inset $y_input {*}$dummy]
    set input_inner [expr {$dummy_inset + $dummy_width + $dummy_gap}]
    set input_width [place xm1$half sg13_lv_nmos $input_inner $y_input nf 80 {*}$mos]
    set input_outer [expr {$input_inner + $input_width}]
    place xdi${half}1 sg13_lv_nmos [expr {$input_outer + $dummy_gap}] $y_input {*}$dummy
    set ring_outer [expr {$input_outer + $dummy_gap + $dummy_width + $dummy_inset}]

    # cascode row, centred over the input row
    set cascode_inner [expr {$input_inner + (80 - 50) * $pitch / 2}]
    set cascode_width [place xm2$half sg13_lv_nmos $cascode_inner $y_cascode nf 50 {*}$mos]
    set cascode_outer [expr {$cascode_inner + $cascode_width}]
    set cascode_dummy_inner [expr {$cascode_inner - $dummy_gap - $dummy_width}]
    set cascode_dummy_outer [expr {$cascode_outer + $dummy_gap}]
    place xdc${half}0 sg13_lv_nmos $cascode_dummy_inner $y_cascode {*}$dummy
    place xdc${half}1 sg13_lv_nmos $cascode_dummy_outer $y_cascode {*}$dummy

    # dummies shorted to the tie ring
    rect m1 0 $bar_low [expr {$dummy_inset + $dummy_width - 0.02}] $bar_high
    rect m1 [expr {$input_outer + $dummy_gap + 0.02}] $bar_low $ring_outer $bar_high
    foreach u [list $cascode_dummy_inner $cascode_dummy_outer] {
        rect m1 [expr {$u + 0.02}] [expr {$y_cascode + $bar_low}] [expr {$u + $dummy_width - 0.02}] [expr {$y_cascode + $bar_high}]
    }
    rect m1 0 [expr {$y_cascode + 1.9}] [expr {$cascode_dummy_inner + 0.5}] [expr {$y_cascode + 2.9}]
    rect m1 [expr {$cascode_dummy_outer + 0.5}] [expr {$y_cascode + 1.9}] $ring_outer [expr {$y_cascode + 2.9}]

    # tie ring around both rows
    box [expr {min(0, $side * $ring_outer)}]um ${tie_bottom}um [expr {max(0, $side * $ring_outer)}]um ${tie_top}um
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
    rect m2 $input_inner [lindex $midp_bus 0] $input_outer [lindex $midp_bus 1]
    rect via2 $input_inner [lindex $sp_bus 0] $input_outer [lindex $sp_bus 1]

    # cascode sources down to midp, drains up to outp
    for {set k 0} {$k <= 50} {incr k} {
        set u [expr {$cascode_inner + $first_strip + $k * $pitch}]
        if {$k % 2} {
            rect m2 [expr {$u - 0.1}] [expr {[lindex $midp_bus 1] - 0.05}] [expr {$u + 0.1}] [expr {$y_cascode + 1.0}]
        } else {
            rect m2 [expr {$u - 0.1}] [expr {$y_cascode + 3.7}] [expr {$u + 0.1}] [expr {[lindex $outp_bus 0] + 0.05}]
        }
    }

    # outp bus and its riser to the top edge, clear of the input side
    rect via2 1.5 [lindex $outp_bus 0] $cascode_outer [lindex $outp_bus 1]
    rect via2 1.5 [lindex $outp_bus 1] 6.5 $block_top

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

    # cascode gate feed at both ends of the gate ring, up the full ring height
    # the metal1 plate meets the ring at its corners only and stays 0.25 um off its side,
    # because a wide plate there would need 0.22 um to the last source and drain strip
    set ring_bottom [expr {$y_cascode + $bar_low}]
    set ring_top [expr {$y_cascode + 4.51}]
    set island [expr {$y_decoupling - 0.7}]
    foreach {edge outward} [list $cascode_inner -1 $cascode_outer 1] {
        set near [expr {$edge + 0.35 * $outward}]
        set far [expr {$edge + 1.15 * $outward}]
        set far_m1 [expr {$edge + 1.3 * $outward}]
        rect m1 [expr {$edge - 0.1 * $outward}] $ring_top $far_m1 [expr {$ring_top + 0.94}]
        rect m1 [expr {$edge - 0.1 * $outward}] [expr {$ring_bottom - 0.78}] $far_m1 [expr {$ring_bottom + 0.16}]
        rect m1 [expr {$edge + 0.25 * $outward}] [expr {$ring_bottom - 0.78}] $far_m1 [expr {$ring_top + 0.94}]
        foreach via {via1 via2 via3} {
            rect $via $near [expr {$ring_bottom + 0.1}] $far [expr {$ring_top + 0.9}]
        }
        rect m4 $near [expr {$ring_bottom + 0.1}] $far $island
        rect via4 $near [expr {$island - 2.1}] $far [expr {$island - 0.2}]
    }

    # the metal5 bar that joins both ends sits 0.7 um below the cap's bottom plate,
    # and topmetal1 drops to it along its length
    rect m5 [expr {$cascode_inner - 1.4}] [expr {$island - 2.3}] [expr {$cascode_outer + 1.4}] $island
    rect via5 [expr {$cascode_inner - 1.15}] [expr {$island - 2.0}] [expr {$cascode_outer + 1.15}] [expr {$island - 0.3}]
    rect m6 [expr {$cascode_inner - 1.65}] [expr {$island - 2.3}] [expr {$cascode_outer + 1.65}] [expr {$y_decoupling + 1.0}]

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
    port_label out$half m3 2.5 48 5.5 50
}

set side 1

# block tie ring and the spine that joins it to the row rings
set block_outer [expr {$cap_inner + 46.2 + 1.0}]
box -${block_outer}um ${block_bottom}um ${block_outer}um ${block_top}um
sg13g2::subconn_guard_draw
rect m1 -0.5 $block_bottom 0.5 $block_top

# cascode gates of both halves meet on the cap top plates
rect m6 -16 30 16 40

port_label vcas m6 -1 34 1 36
port_label vss m1 -0.4 20 0.4 22

select top cell
gds write lna_core
quit -noprompt
