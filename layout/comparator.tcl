drc off
load comparator

# x runs from the comparator's axis, y upward, all in um
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# one cut of each via in layers, centred on x y
proc cut {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
}

# a vertical wire centred on x, from y1 to y2
proc riser {layer x y1 y2} {
    rect $layer [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# a horizontal wire centred on y, from x1 to x2
proc track {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# cuts from metal1 up to via top, with the pads between drawn to the minimum area
proc stack {x y top} {
    foreach via {via1 via2 via3} metal {m2 m3 m4} {
        cut $via $x $y
        if {$via eq $top} {
            break
        }
        rect $metal [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
    }
}

proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select clear
}

proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

proc net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select clear
}

# levels
set ring {-10.0 35.8}
set ring_x 18.4
set trunk -8.6
set y_tail -7.75
set gate_tracks {s1 -1.4 inp -2.2 s2 -3.0 inm -3.8 s3 -4.6}
set y_input 0
set tail_bus 2.0
set drain_tracks {s4 11.4 dp 12.2 s5 13.0 dm 13.8 s6 14.6}
set y_latch 15.4
set own_lower 22.8
set own_upper 23.6
set cross 24.4
set y_load 25.4
set y_precharge 25.46
set clock_bus 29.2
set vdd_bus 33.0
set ntap 34.0

# input pair, one row of 32 fingers: even strips on tail, odd strips the drains of
# two-finger units in the order ABBA ABBA ABBA ABBA, A for xinp and B for xinm
set pitch 0.88
set strip0 -14.08
place xin sg13_lv_nmos [expr {$strip0 - 0.15}] $y_input w 10 l 0.5 nf 32 topc 0 botc 1 \
    gate_ring 0 conn_gates 0 viagate 0 viadrn +50 viasrc -50
array set unit_net {0 inp 1 inm 2 inm 3 inp}
array set unit_track {inp -2.2 inm -3.8}
array set unit_drain {inp 12.2 inm 13.8}
for {set u 0} {$u < 16} {incr u} {
    set x [expr {$strip0 + (2 * $u + 1) * $pitch}]
    set net $unit_net([expr {$u % 4}])

    # both gates of the unit onto one stub, every stub across both gate tracks
    rect m1 [expr {$x - 0.67}] 0.07 [expr {$x + 0.67}] 0.23
    rect m1 [expr {$x - 0.15}] -0.9 [expr {$x + 0.15}] 0.23
    cut via1 $x -0.6
    riser m2 $x -4.0 -0.455
    cut via2 $x $unit_track($net)

    # drain up across both drain tracks
    riser m2 $x 9.5 14.0
    cut via2 $x $unit_drain($net)
}
for {set j 0} {$j <= 32} {incr j 2} {
    cut via2 [expr {$strip0 + $j * $pitch}] $tail_bus
}
rect m3 -14.2 [expr {$tail_bus - 0.8}] 14.2 [expr {$tail_bus + 0.8}]

# shielded gate and drain tracks, vss between and outside
foreach {net y} [concat $gate_tracks $drain_tracks] {
    if {[string match s* $net]} {
        track m3 $y -17.6 17.6
        foreach side {-1 1} {
            set x [expr {$side * 17.45}]
            cut via1 $x $y
            cut via2 $x $y
            rect m2 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
            rect m1 [expr {$side * 17.3}] [expr {$y - 0.145}] [expr {$side * $ring_x}] [expr {$y + 0.145}]
        }
    } else {
        track m3 $y -15.5 15.5
    }
}

# tail under the gate tracks, on the axis
place xtail sg13_lv_nmos -1.53 $y_tail w 2 l 1 nf 2 topc 0 botc 1 gate_ring 0 conn_gates 1 \
    viagate 0 viadrn 0 viasrc 0
cut via1 0 -5.75
riser m2 0 -5.895 1.0
foreach x {-1.38 1.38} {
    cut via1 $x -5.75
    riser m2 $x -5.895 -4.4
    cut via2 $x -4.6
}
cut via1 0 -7.7
riser m2 0 -8.75 -7.555
cut via2 0 $trunk
track m3 $trunk -15.15 15.15

# dummies at the row ends, shorted to the ring
set dummy_input {w 10 l 0.5 nf 2 gate_ring 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
foreach side {-1 1} {
    set inner [expr {$side * 14.48}]
    set outer [expr {$side * 16.54}]
    place xdi$side sg13_lv_nmos [expr {min($inner, $outer)}] $y_input {*}$dummy_input
    rect m1 [expr {$inner + $side * 0.02}] 0.07 [expr {$outer - $side * 0.02}] 10.67
    rect m1 [expr {$outer - $side * 0.5}] 4.8 [expr {$side * $ring_x}] 5.8
}

# latch, mirrored about the axis: nmos row and pmos row, each with its dummies
set latch_strip 1.76
set load_pitch 0.78
foreach side {-1 1} half {p m} other {m p} {
    set left [expr {$side > 0 ? 1.61 : -8.95}]
    place xln$half sg13_lv_nmos $left $y_latch w 6 l 0.5 nf 8 topc 1 botc 0 gate_ring 0 \
        conn_gates 1 viagate 0 viadrn +50 viasrc -50
    set left [expr {$side > 0 ? 1.30 : -8.46}]
    place xlp$half sg13_lv_pmos $left $y_load w 6 l 0.4 nf 8 topc 0 botc 1 gate_ring 0 \
        conn_gates 1 viagate 0 viadrn -50 viasrc +50

    # sources down across both drain tracks to their own, drains up to the lower own track
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$side * ($latch_strip + $k * $pitch)}]
        if {$k % 2 == 0} {
            riser m2 $x 11.2 16.0
            cut via2 $x [expr {$side < 0 ? 12.2 : 13.8}]
        } else {
            riser m2 $x 21.0 [expr {$own_lower + 0.2}]
            cut via2 $x $own_lower
        }
    }

    # pmos drains down to the upper own track, sources up to vdd
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$side * ($latch_strip + $k * $load_pitch)}]
        if {$k % 2} {
            riser m2 $x [expr {$own_upper - 0.2}] 26.2
            cut via2 $x $own_upper
        } else {
            riser m2 $x 31.0 [expr {$vdd_bus + 0.4}]
            cut via2 $x $vdd_bus
        }
    }

    # both gate bars onto the crossed track, between the drain stubs of both rows
    foreach u {3.37 5.03} {
        set x [expr {$side * $u}]
        cut via1 $x 21.9
        cut via1 $x 25.4
        riser m2 $x 21.755 25.545
        cut via2 $x $cross
    }

    # own tracks joined at the outer end, crossed track over the gate stubs
    track m3 $own_lower [expr {$side * 2.3}] [expr {$side * 8.8}]
    rect m3 [expr {$side * 8.2}] [expr {$own_lower - 0.2}] [expr {$side * 8.8}] [expr {$own_upper + 0.2}]
    track m3 $cross [expr {$side * 0.855}] [expr {$side * 5.4}]

    # precharge: xm or xp beside the load, then dm or dp, then the dummy
    set x [expr {$side * 8.6}]
    place xpx$half sg13_lv_pmos [expr {$side > 0 ? 8.14 : -9.57}] $y_precharge w 2 l 0.13 nf 1 \
        topc 1 botc 0 viagate 0 viadrn 0 viasrc 0
    cut via1 $x 26.2
    riser m2 $x [expr {$own_upper - 0.2}] 26.345
    cut via2 $x $own_upper
    set x [expr {$side * 10.22}]
    place xpd$half sg13_lv_pmos [expr {$side > 0 ? 9.25 : -10.68}] $y_precharge w 2 l 0.13 nf 1 \
        topc 1 botc 0 viagate 0 viadrn 0 viasrc 0
    stack $x 26.2 via3
    riser m4 $x 12.0 26.5
    cut via3 $x [expr {$side < 0 ? 12.2 : 13.8}]

    # precharge gates to the clock bus over them, sources up to vdd
    foreach gate {8.6 10.22} source {9.11 9.71} {
        set x [expr {$side * $gate}]
        set centre [expr {($gate + $source) / 2}]
        set low [expr {min($gate - 0.15, $centre - 0.13)}]
        set high [expr {max($gate + 0.15, $centre + 0.13)}]
        rect m1 [expr {$side * $low}] 27.91 [expr {$side * $high}] 28.5
        cut via1 $x 28.3
        riser m2 $x 28.155 [expr {$clock_bus + 0.2}]
        cut via2 $x $clock_bus
        set x [expr {$side * $source}]
        cut via1 $x 27.3
        riser m2 $x 27.155 [expr {$vdd_bus + 0.4}]
        cut via2 $x $vdd_bus
    }
    track m3 $clock_bus [expr {$side * 8.3}] [expr {$side * 15.15}]

    # dummies shorted to vss and to vdd
    set inner [expr {$side * 9.2}]
    set outer [expr {$side * 11.26}]
    place xdl$side sg13_lv_nmos [expr {min($inner, $outer)}] 15.21 w 6 l 0.5 nf 2 gate_ring 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0
    rect m1 [expr {$inner + $side * 0.02}] 15.28 [expr {$outer - $side * 0.02}] 21.88
    rect m1 [expr {$outer - $side * 0.5}] 18.0 [expr {$side * $ring_x}] 19.0
    set inner [expr {$side * 10.36}]
    set outer [expr {$side * 12.84}]
    place xdp$side sg13_lv_pmos [expr {min($inner, $outer)}] $y_load w 6 l 0.4 nf 2 gate_ring 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0
    rect m1 [expr {$inner + $side * 0.33}] 25.47 [expr {$outer - $side * 0.33}] 32.03
    rect m1 [expr {$side * 11.0}] 32.03 [expr {$side * 12.2}] $ntap

    # clock riser from the trunk to the clock bus
    riser m4 [expr {$side * 15.0}] [expr {$trunk - 0.15}] [expr {$clock_bus + 0.15}]
    cut via3 [expr {$side * 15.0}] $trunk
    cut via3 [expr {$side * 15.0}] $clock_bus
}

# latch crossing on the axis: xp from the left own track over metal4 to the right crossed
# track, xm from the right own track to the left crossed track on metal3
track m3 $own_upper -16.15 -0.855
track m3 $own_upper -0.6 16.15
rect m3 -0.6 [expr {$own_upper - 0.2}] -0.3 [expr {$cross + 0.2}]
track m3 $cross -5.4 -0.3
cut via3 -1.0 $own_upper
cut via3 1.0 $cross
rect m4 -1.145 [expr {$own_upper - 0.145}] -0.855 [expr {$cross + 0.145}]
rect m4 -1.145 [expr {$cross - 0.145}] 1.145 [expr {$cross + 0.145}]

# vdd: load well with its tap, bus over it and risers to the logic
rect nwell -13.2 25.0 13.2 34.6
rect nsd -12.6 [expr {$ntap - 0.22}] 12.6 [expr {$ntap + 0.22}]
rect nsc -12.5 [expr {$ntap - 0.15}] 12.5 [expr {$ntap + 0.15}]
track m3 $vdd_bus -17.35 17.35 0.4
foreach x {-12.0 -4.0 0 4.0 12.0} {
    cut via1 $x $ntap
    riser m2 $x [expr {$vdd_bus - 0.145}] [expr {$ntap + 0.145}]
    cut via2 $x $vdd_bus
}
foreach x {-17.2 17.2} {
    cut via3 $x $vdd_bus
}

# substrate ring around the matched part
box values [um -$ring_x] [um [lindex $ring 0]] [um $ring_x] [um [lindex $ring 1]]
sg13g2::subconn_guard_draw

# logic under the ring: nmos row on the ring, pmos row on the vdd rail, wired in the
# channel between them. A column is one nmos over one pmos with a common gate; the
# gate stub runs on the strip that goes to a rail or a neighbour, the other strip is
# wired in the channel. Mirrored columns swap the two strips.
set y_nmos -13.2
set y_pmos_pad -17.6
set rail -21.6
array set logic_track {xp -14.2 setb -14.2 en1 -14.2 enb -14.2 gob -14.2 resetb -14.2 xm -14.2
    xpb -14.9 en2 -14.9 go -14.9 eval -14.9 xmb -14.9 q -15.6 qb -16.3}
set local {sq rq gomid}

# mirrored, nmos w, pmos w, gate, nmos strips, pmos strips
set columns {
    {0 0.5 1 xp vss xpb vdd xpb}
    {0 0.5 1 xpb vss setb vdd setb}
    {0 1 1 setb vss sq vdd q}
    {0 1 1 qb sq q vdd q}
    {0 1 2 qb vss win vdd win}
    {0 0.5 1 cmp_en vss en1 vdd en1}
    {0 0.5 1 en1 vss en2 vdd en2}
    {0 0.5 1 en2 vss enb vdd enb}
    {0 0.5 2 enb vss go vdd gomid}
    {0 0.5 2 clk vss go gomid go}
    {0 1 2 go vss gob vdd gob}
    {0 1.5 3 gob vss eval vdd eval}
    {0 1.5 3 gob vss eval vdd eval}
    {0 1 2 q vss qdum vdd qdum}
    {1 1 1 q qb rq qb vdd}
    {1 1 1 resetb rq vss qb vdd}
    {1 0.5 1 xmb resetb vss resetb vdd}
    {1 0.5 1 xm xmb vss xmb vdd}
}
set names {op1 op2 s1 s2 win en1 en2 en3 go2 go1 dr1 dr2a dr2b dum r2 r1 om2 om1}

set column_pitch 1.6
set index 0
foreach column $columns name $names {
    lassign $column mirrored n_w p_w gate n_left n_right p_left p_right
    set x [expr {-14.0 + $index * $column_pitch}]
    set strips [list [expr {$x + 0.15}] [expr {$x + 0.66}]]
    set g [lindex $strips $mirrored]
    set d [lindex $strips [expr {1 - $mirrored}]]

    # the devices, gates toward the channel
    place xn$name sg13_lv_nmos $x $y_nmos w $n_w l 0.13 nf 1 topc 0 botc 1 viagate 0 viadrn 0 viasrc 0
    set p_y [expr {$y_pmos_pad - $p_w - 0.45}]
    place xp$name sg13_lv_pmos [expr {$x - 0.31}] $p_y w $p_w l 0.13 nf 1 topc 1 botc 0 viagate 0 viadrn 0 viasrc 0

    # common gate stub across the channel
    set pad [expr {$mirrored ? $x + 0.275 : $x + 0.005}]
    rect m1 $pad [expr {$y_nmos - 0.45}] [expr {$pad + 0.53}] [expr {$y_nmos + 0.23}]
    rect m1 $pad $y_pmos_pad [expr {$pad + 0.53}] [expr {$y_pmos_pad + 0.68}]
    cut via1 $g [expr {$y_nmos - 0.25}]
    cut via1 $g [expr {$y_pmos_pad + 0.48}]
    riser m2 $g [expr {$y_pmos_pad + 0.335}] [expr {$y_nmos - 0.105}]
    lappend taps($gate) $g

    # strips: rails, local links on the rail side, and the channel strip
    set n_top [expr {$y_nmos + 0.37 + $n_w - 0.07}]
    set p_bottom [expr {$y_pmos_pad - 0.14 - $p_w + 0.07}]
    set reach {}
    foreach net [list $n_left $n_right] strip $strips {
        if {$net eq "vss"} {
            rect m1 [expr {$strip - 0.13}] [expr {$n_top - 0.2}] [expr {$strip + 0.13}] [expr {[lindex $ring 0] + 0.08}]
        } elseif {$net in $local} {
            lappend link($net) [list $strip $n_top n]
        } else {
            cut via1 $strip [expr {$y_nmos + 0.62}]
            lappend reach [expr {$y_nmos + 0.765}]
            set channel $net
        }
    }
    foreach net [list $p_left $p_right] strip $strips {
        if {$net eq "vdd"} {
            rect m1 [expr {$strip - 0.13}] [expr {$p_bottom + 0.2}] [expr {$strip + 0.13}] [expr {$rail + 0.2}]
        } elseif {$net in $local} {
            lappend link($net) [list $strip $p_bottom p]
        } else {
            cut via1 $strip [expr {$y_pmos_pad - 0.39}]
            lappend reach [expr {$y_pmos_pad - 0.535}]
            set channel $net
        }
    }

    # drain stub from each row that has its strip in the channel
    if {[llength $reach] == 2} {
        riser m2 $d [lindex $reach 1] [lindex $reach 0]
    } elseif {[lindex $reach 0] > $y_pmos_pad} {
        riser m2 $d [expr {$logic_track($channel) - 0.2}] [lindex $reach 0]
    } else {
        riser m2 $d [lindex $reach 0] [expr {$logic_track($channel) + 0.2}]
    }
    if {[info exists logic_track($channel)]} {
        lappend taps($channel) $d
    }
    set stub($channel) $d
    set stub($gate) $g
    incr index
}

# local links between neighbouring strips, on the rail side of the row
foreach net $local {
    lassign [lindex $link($net) 0] x1 end row
    lassign [lindex $link($net) 1] x2
    if {$row eq "n"} {
        rect m1 [expr {$x1 - 0.13}] [expr {$end - 0.2}] [expr {$x2 + 0.13}] [expr {$end + 0.3}]
    } else {
        rect m1 [expr {$x1 - 0.13}] [expr {$end - 0.3}] [expr {$x2 + 0.13}] [expr {$end + 0.2}]
    }
}

# channel tracks, with xp and xm down from the latch and eval up to the trunk
lappend taps(xp) -16.0
lappend taps(xm) 16.0
foreach net [array names logic_track] {
    set y $logic_track($net)
    set ends [lsort -real $taps($net)]
    track m3 $y [expr {[lindex $ends 0] - 0.145}] [expr {[lindex $ends end] + 0.145}] 0.15
    foreach x $taps($net) {
        if {abs(abs($x) - 16.0) > 0.01} {
            cut via2 $x $y
        }
    }
}
foreach side {-1 1} {
    set x [expr {$side * 16.0}]
    cut via3 $x $logic_track(xp)
    cut via3 $x $own_upper
    riser m4 $x [expr {$logic_track(xp) - 0.145}] [expr {$own_upper + 0.145}]
}
cut via3 5.06 $logic_track(eval)
cut via3 5.06 $trunk
riser m4 5.06 [expr {$logic_track(eval) - 0.145}] [expr {$trunk + 0.145}]

# pmos well with its tap under the vdd rail, and vdd up to the bus on both sides
rect nwell -15.0 -22.2 14.8 -17.0
rect nsd -14.6 [expr {$rail - 0.22}] 14.4 [expr {$rail + 0.22}]
rect nsc -14.5 [expr {$rail - 0.15}] 14.3 [expr {$rail + 0.15}]
rect m1 -17.35 [expr {$rail - 0.2}] 17.35 [expr {$rail + 0.2}]
foreach x {-17.2 17.2} {
    stack $x $rail via3
    riser m4 $x [expr {$rail - 0.3}] [expr {$vdd_bus + 0.145}]
}

# ports in the schematic's order, and the latch outputs that the testbench sets
port_label inp m3 -15.0 -2.2
port_label inm m3 -15.0 -3.8
port_label clk m2 $stub(clk) -15.25
port_label cmp_en m2 $stub(cmp_en) -15.25
port_label win m2 $stub(win) -15.25
port_label vdd m3 -14.0 $vdd_bus
port_label vss m1 17.5 5.3
net_label q m3 0 $logic_track(q)
net_label qb m3 0 $logic_track(qb)

select top cell
gds write comparator
quit -noprompt
