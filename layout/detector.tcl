# new branch left of the centre line, best branch right of it, u measured outward

drc off

proc um {value} {
    return [format %.3fum $value]
}

# a box on the current side, u1 u2 measured outward from the centre line
proc rect {layer u1 y1 u2 y2} {
    set x1 [expr {$::side * $u1}]
    set x2 [expr {$::side * $u2}]
    box values [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
    paint $layer
}

proc twin {layer u1 y1 u2 y2} {
    foreach ::side {1 -1} {
        rect $layer $u1 $y1 $u2 $y2
    }
}

# one cut of each via in layers, centred on u y, with 0.3 x 0.5 um pads on the metals
# between two cuts for the minimum area (M2.d)
array set above {via1 m2 via2 m3 via3 m4 via4 m5}
proc cut {layers u y} {
    foreach layer $layers {
        rect $layer [expr {$u - 0.145}] [expr {$y - 0.145}] [expr {$u + 0.145}] [expr {$y + 0.145}]
    }
    foreach layer [lrange $layers 0 end-1] {
        rect $::above($layer) [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    }
}

# each device cell is drawn once, and mirrored on the new side
proc device {args} {
    global devices
    if {![info exists devices($args)]} {
        set devices($args) [magic::gencell_makecell {*}$args]
    }
    return $devices($args)
}

proc put {cell u y} {
    set orient [expr {$::side > 0 ? "0" : "h"}]
    getcell $cell $orient child 0 0 parent [um [expr {$::side * $u}]] [um $y]
}

proc mos {type w nf args} {
    return [device sg13g2::sg13_lv_$type w $w l 0.13 nf $nf viagate 0 conn_gates 1 {*}$args]
}

# substrate and well ties in the box u1 y1 u2 y2
proc ptie {u1 y1 u2 y2} {
    set x1 [expr {$::side * $u1}]
    set x2 [expr {$::side * $u2}]
    box values [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
    sg13g2::subconn_draw
}

proc ntie {u1 y1 u2 y2} {
    rect nsc $u1 $y1 $u2 $y2
    rect nsd [expr {$u1 - 0.07}] [expr {$y1 - 0.07}] [expr {$u2 + 0.07}] [expr {$y2 + 0.07}]
}

# rows: nmos actives end at y_nmos, pmos actives start at y_pmos, gates face each other
set y_nmos 5.0
set y_pmos 7.8
set vss_rail {-0.25 0.25}
set vdd_rail {13.45 14.05}
set well_bottom 7.3
set well_top 14.4

# the kit's generator keeps the active 0.095 um off centre, away from the gate contacts
proc nmos_at {cell w u} {
    put $cell $u [expr {$::y_nmos - $w / 2.0 + 0.095}]
}
proc pmos_at {cell w u} {
    put $cell $u [expr {$::y_pmos + $w / 2.0 - 0.095}]
}

# horizontal metal3 tracks: gate lines between the rows, branch nets over them
set track_a 5.75
set track_b 6.35
set track_c 6.95
set venv_low 4.2
set held_low 2.0
set venv_high 8.6
set held_high 10.4

proc track {y u1 u2} {
    rect m3 [expr {min($u1, $u2) - 0.15}] [expr {$y - 0.15}] [expr {max($u1, $u2) + 0.15}] [expr {$y + 0.15}]
}

# a gate stub from the edge of a gate bar to a track, ending in a via stack to metal3
proc gate_stub {u edge y} {
    if {$edge < $y} {
        rect m1 [expr {$u - 0.13}] $edge [expr {$u + 0.13}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$u - 0.13}] [expr {$y - 0.145}] [expr {$u + 0.13}] $edge
    }
    cut {via1 via2} $u $y
}

# column places
set switch_u 11.5
set stage_u {23.5 21.5 19.5 17.5}
set row_inner 9.8
set row_outer 26.0

# isolated well: ptap ring on venv around the followers, n ring on vdd, nBuLay under both
set follower_u 2.6
set follower_y 6.6
set ptap_ring {5.6 1.6 11.6}
set ring_inner 6.6
set ring_outer 7.65
set ring_bottom -0.45
set ring_top 13.65
set strap_u 4.77

# capacitors: holds side by side over the rows, smoothing above them
set hold_u 15.0
set hold_y 33.0
set hold_plate 13.6
set env_y 63.0
set tab_u 13.25
set tab_y 17.0
set vdd_strap_u 24.0

# lose capacitor and its twin: width, length, centre u and y
set small(-1) {1.14 1.15 17.25 17.0}
set small(1) {1.14 1.15 17.25 17.0}

cellname create detector
load detector

# one side of everything but the centre
proc half {chain} {
    global y_nmos y_pmos vss_rail vdd_rail well_bottom well_top track_a track_b track_c
    global venv_low held_low venv_high held_high switch_u stage_u row_inner row_outer

    # rows' ties and well
    ptie $row_inner -0.15 [expr {$row_outer - 0.3}] 0.15
    rect m1 $row_inner [lindex $vss_rail 0] $row_outer [lindex $vss_rail 1]
    rect nwell $row_inner $well_bottom [expr {$row_outer + 0.3}] $well_top
    ntie [expr {$row_inner + 0.4}] 13.6 [expr {$row_outer - 0.4}] 13.9
    rect m1 7.0 [lindex $vdd_rail 0] $row_outer [lindex $vdd_rail 1]

    # switches: transmission gate and dummies of half its size on the held side
    set u $switch_u
    nmos_at [mos nmos 4 2 topc 1 botc 0] 4 $u
    pmos_at [mos pmos 4 4 topc 0 botc 1] 4 $u
    nmos_at [mos nmos 4 1 topc 1 botc 0] 4 [expr {$u + 3.3}]
    pmos_at [mos pmos 4 2 topc 0 botc 1] 4 [expr {$u + 2.6}]

    # outer stripes on venv, inner stripes on the held node
    foreach offset {-0.51 0.51} {
        cut via2 [expr {$u + $offset}] $venv_low
    }
    cut via2 $u $held_low
    foreach offset {-1.02 0 1.02} {
        cut via2 [expr {$u + $offset}] $venv_high
    }
    foreach offset {-0.51 0.51} {
        cut via2 [expr {$u + $offset}] $held_high
    }
    foreach offset {-0.255 0.255} {
        cut via2 [expr {$u + 3.3 + $offset}] $held_low
    }
    foreach offset {-0.51 0 0.51} {
        cut via2 [expr {$u + 2.6 + $offset}] $held_high
    }
    track $held_low $u [expr {$u + 3.555}]
    track $held_high [expr {$u - 0.51}] [expr {$u + 3.11}]

    # gates: inverted drive on the pmos and the nmos dummy, plain drive on the others
    gate_stub [expr {$u + 0.6}] 7.66 $track_a
    gate_stub [expr {$u - 0.3}] 5.14 $track_b
    gate_stub [expr {$u + 3.215}] 5.14 $track_a
    gate_stub [expr {$u + 2.3}] 7.66 $track_b

    # buffer stages, from the input at the outer edge inward: the output stripe faces inward
    set lines [list $track_c $track_a $track_b $track_c]
    set index 0
    foreach stage $chain {
        lassign $stage nw pw
        set u [lindex $stage_u $index]
        nmos_at [mos nmos $nw 1 topc 1 botc 0 viasrc 0] $nw $u
        pmos_at [mos pmos $pw 1 topc 0 botc 1 viasrc 0] $pw $u

        # sources to the rails
        set source [expr {$u + 0.255}]
        rect m1 [expr {$source - 0.15}] 0 [expr {$source + 0.15}] [expr {$y_nmos - $nw + 0.2}]
        rect m1 [expr {$source - 0.15}] [expr {$y_pmos + $pw - 0.2}] [expr {$source + 0.15}] [lindex $vdd_rail 1]

        # gates joined, the input taken on its line beside them
        set input [lindex $lines $index]
        rect m1 [expr {$u - 0.13}] 5.14 [expr {$u + 0.13}] 7.66
        rect m1 $u [expr {$input - 0.145}] [expr {$u + 0.645}] [expr {$input + 0.145}]
        cut {via1 via2} [expr {$u + 0.5}] $input

        # drains joined on metal2 across the gates
        set drain [expr {$u - 0.255}]
        rect m2 [expr {$drain - 0.1}] [expr {$y_nmos - 0.4}] [expr {$drain + 0.1}] [expr {$y_pmos + 0.4}]
        if {$index < [llength $chain] - 1} {
            cut via2 $drain [lindex $lines [expr {$index + 1}]]
        }
        incr index
    }

    # gate lines: the input from the outer edge, then the first and second stage outputs
    # to the switches, the third stage output to the fourth stage
    track $track_c [expr {[lindex $stage_u 0] + 0.5}] $row_outer
    track $track_a [expr {[lindex $stage_u 0] - 0.255}] [expr {$switch_u + 0.6}]
    track $track_b [expr {[lindex $stage_u 1] - 0.255}] [expr {$switch_u - 0.3}]
    if {[llength $chain] == 4} {
        track $track_c [expr {[lindex $stage_u 2] - 0.255}] [expr {[lindex $stage_u 3] + 0.5}]
    }
}

# best branch: sample buffers, the third stage as the load twin of the track side's
set side 1
half {{2 4} {2 4} {0.5 1}}

# new branch: track buffers, the fourth stage driving the lose capacitor
set side -1
half {{2 4} {2 4} {0.5 1} {0.5 1}}

# followers in the isolated well, gates on the outer side, drains on vdd, sources on venv
foreach side {-1 1} {
    put [mos nmos 8 6] $follower_u $follower_y
    for {set stripe 0} {$stripe <= 6} {incr stripe} {
        set u [expr {$follower_u + ($stripe - 3) * 0.51}]
        if {$stripe % 2} {
            cut via2 $u $venv_low
            cut via2 $u $venv_high
        } else {
            cut via2 $u $follower_y
        }
    }
    set bar_low [expr {$follower_y - 4.3}]
    set bar_high [expr {$follower_y + 4.3}]
    rect m1 [expr {$follower_u + 1.4}] $bar_low [expr {$strap_u + 0.13}] [expr {$bar_low + 0.16}]
    rect m1 [expr {$follower_u + 1.4}] [expr {$bar_high - 0.16}] [expr {$strap_u + 0.13}] $bar_high
    rect m1 [expr {$strap_u - 0.13}] $bar_low [expr {$strap_u + 0.13}] $bar_high

    # the well's ptap ring onto both venv tracks
    cut {via1 via2} [lindex $ptap_ring 0] $venv_low
    cut {via1 via2} [lindex $ptap_ring 0] $venv_high

    # n ring
    rect nwell $ring_inner $ring_bottom $ring_outer $ring_top
    rect m1 6.95 13.0 7.25 [lindex $vdd_rail 0]
}
set side 1
rect nwell [expr {-$ring_outer}] $ring_bottom $ring_outer [expr {$ring_bottom + 1.05}]
rect nwell [expr {-$ring_outer}] [expr {$ring_top - 1.05}] $ring_outer $ring_top
rect dnwell [expr {-$ring_outer + 0.4}] [expr {$ring_bottom + 0.4}] [expr {$ring_outer - 0.4}] [expr {$ring_top - 0.4}]
set middle [expr {($ring_inner + $ring_outer) / 2}]
box values [um [expr {-$middle}]] [um [expr {$ring_bottom + 0.525}]] [um $middle] [um [expr {$ring_top - 0.525}]]
set units_before [units]
units microns
tech unlock *
sg13g2::guard_ring_draw nsc nsd
tech revert
units {*}$units_before
lassign $ptap_ring ring_u ring_low ring_high
box values [um [expr {-$ring_u}]] [um $ring_low] [um $ring_u] [um $ring_high]
sg13g2::subconn_guard_draw

# follower tracks across the well
track $venv_low [expr {-$switch_u - 0.51}] [expr {$switch_u + 0.51}]
track $venv_high [expr {-$switch_u - 1.02}] [expr {$switch_u + 1.02}]
track $follower_y [expr {-$follower_u - 1.53}] [expr {$follower_u + 1.53}]

# sink under the well: drains on venv, sources to the vss strip below
set sink_y -2.6
put [device sg13g2::sg13_lv_nmos w 2 l 1 nf 4 viagate 0 conn_gates 1 topc 1 botc 0] 0 $sink_y
foreach u {-2.76 0 2.76} {
    cut via2 $u -2.3
}
track -2.3 -2.76 2.76
foreach u {-1.38 1.38} {
    rect m1 [expr {$u - 0.15}] -4.6 [expr {$u + 0.15}] -3.5
}
ptie -9.5 -4.75 9.5 -4.45
rect m1 -9.9 -4.85 9.9 -4.35
twin m1 9.0 -4.85 9.9 0.25
set side 1
rect m1 -2.2 -1.555 -1.94 -0.8
cut via1 -2.07 -0.9
rect m2 -2.22 -1.15 -1.92 -0.65

# venv up the centre line to the smoothing capacitor, vdd up from the follower drains
rect m4 -0.2 -2.5 0.2 [expr {$env_y - 14.4}]
foreach y [list -2.3 $venv_low $venv_high] {
    cut via3 0 $y
}
foreach side {-1 1} {
    rect m4 3.3 [expr {$follower_y - 0.2}] 3.7 20.2
    cut via3 3.5 $follower_y
    cut via4 3.5 19.9
}

# holds with their switches' held nodes
set hold [device sg13g2::cap_cmim w 26 l 26]
foreach side {-1 1} {
    put $hold $hold_u $hold_y

    # held node: riser from both tracks to a TopMetal1 tab off the hold's top plate
    rect m4 [expr {$tab_u - 0.2}] [expr {$held_low - 0.2}] [expr {$tab_u + 0.2}] [expr {$tab_y + 0.3}]
    track $held_low [expr {$switch_u + 0.5}] $tab_u
    track $held_high [expr {$switch_u + 0.5}] $tab_u
    cut via3 $tab_u $held_low
    cut via3 $tab_u $held_high
    rect m5 [expr {$tab_u - 0.6}] [expr {$tab_y - 0.6}] [expr {$tab_u + 0.6}] [expr {$tab_y + 0.6}]
    cut via4 $tab_u $tab_y
    rect via5 [expr {$tab_u - 0.45}] [expr {$tab_y - 0.45}] [expr {$tab_u + 0.45}] [expr {$tab_y + 0.45}]
    rect m6 [expr {$tab_u - 0.9}] [expr {$tab_y - 0.9}] [expr {$tab_u + 0.9}] [expr {$hold_y - $hold_plate + 1.2}]

    # vdd: hold bottom plate down to the row's rail
    rect m5 [expr {$vdd_strap_u - 1.0}] [lindex $vdd_rail 0] [expr {$vdd_strap_u + 1.0}] [expr {$hold_y - $hold_plate + 0.2}]
    cut {via1 via2 via3 via4} $vdd_strap_u 13.75

    # smoothing capacitor's bottom plate joined to the hold's
    rect m5 8.0 [expr {$hold_y + $hold_plate - 0.2}] 10.0 [expr {$env_y - $hold_plate + 0.2}]
}

# lose capacitor on the new side and its twin on the best side, top plates on the held
# node's tab through TopMetal1, bottom plates tapped on Metal4 just below their MIM
foreach side {-1 1} {
    lassign $small($side) width length u y
    put [device sg13g2::cap_cmim w $width l $length wmin 1.14 lmin 1.14] $u $y

    # the generator's top contact on a MIM under 2 um is too narrow for a Vmim cut (MIM.h),
    # so the contact is drawn over the whole MIM, which leaves room for one
    if {$width < 2.0} {
        rect mimcc [expr {$u - 0.57}] [expr {$y - 0.57}] [expr {$u + 0.57}] [expr {$y + 0.57}]
    }
    rect m6 $tab_u [expr {$tab_y - 0.82}] [expr {$u + 0.82}] [expr {$tab_y + 0.82}]
    rect m6 [expr {$u - 0.82}] [expr {min($y, $tab_y) - 0.82}] [expr {$u + 0.82}] [expr {max($y, $tab_y) + 0.82}]
    set tap($side) [expr {$y - $length / 2 - 0.3}]
    rect m4 [expr {$u - 0.2}] [expr {min($tap($side), 14.75)}] [expr {$u + 0.2}] [expr {max($tap($side), 14.75) + 0.3}]
    cut via4 $u $tap($side)
}

# lose from the fourth track stage to the lose capacitor's tap
set side -1
set lose_u [lindex $small(-1) 2]
set lose_stage [expr {[lindex $stage_u 3] - 0.255}]
rect m2 [expr {$lose_stage - 0.1}] [expr {$y_pmos + 0.4}] [expr {$lose_stage + 0.1}] 15.0
cut {via2 via3} $lose_stage 14.9
rect m4 [expr {$lose_stage - 0.2}] 14.75 [expr {$lose_u + 0.2}] 15.05

# the twin's bottom plate down to the vss rail
set side 1
set twin_u [lindex $small(1) 2]
rect m4 [expr {$twin_u - 0.2}] 0 [expr {$twin_u + 0.2}] 15.0
cut {via1 via2 via3} $twin_u 0

# smoothing capacitor, top plate on venv through a tab under its bottom edge
set side 1
put [device sg13g2::cap_cmim w 26 l 26] 0 $env_y
set env_tab [expr {$env_y - $hold_plate - 0.8}]
rect m5 -0.6 [expr {$env_tab - 0.6}] 0.6 [expr {$env_tab + 0.5}]
cut via4 0 $env_tab
rect via5 -0.45 [expr {$env_tab - 0.45}] 0.45 [expr {$env_tab + 0.45}]
rect m6 -0.9 [expr {$env_tab - 0.9}] 0.9 [expr {$env_y - $hold_plate + 1.2}]

# ports, in the schematic's order, and the inner nets that the benches probe
proc port_label {name layer u y} {
    set x [expr {$::side * $u}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

proc net_label {name layer u y} {
    set x [expr {$::side * $u}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

set side -1
port_label outp m1 $strap_u $follower_y
set side 1
port_label outn m1 $strap_u $follower_y
port_label vbdet m2 -2.07 -0.7
set side -1
port_label track m3 [expr {$row_outer - 0.1}] $track_c
set side 1
port_label sample m3 [expr {$row_outer - 0.1}] $track_c
set side -1
port_label vnew m4 $tab_u 15.0
set side 1
port_label vbest m4 $tab_u 15.0
set side -1
port_label vdd m1 [expr {$row_outer - 0.15}] 13.75
port_label vss m1 [expr {$row_outer - 0.15}] 0
set side 1
net_label venv m4 0 15.0
set side -1
net_label lose m4 $lose_u 15.5

select top cell
gds write detector
quit -noprompt
