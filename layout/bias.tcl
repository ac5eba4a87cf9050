drc off

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# one cut of each via in layers, centred on x y
proc cut {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
}

# each device cell is drawn once and placed by its origin as often as needed
proc device {args} {
    global devices
    if {![info exists devices($args)]} {
        set devices($args) [magic::gencell_makecell {*}$args]
    }
    return $devices($args)
}

proc put {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# rppd placed by its centre, with the implant block hint 0.18 um around its poly
proc rppd {x y l} {
    global hints
    put [device sg13g2::rppd w 1 l $l bar 0 guard 0] $x $y
    set half [expr {$l / 2.0 + 0.61}]
    foreach value [list [expr {$x - 0.68}] [expr {$y - $half}] [expr {$x + 0.68}] [expr {$y + $half}]] {
        lappend hints [format %.3f $value]
    }
}

# half the poly of a resistor of length l, heads included
proc reach {l} {
    return [expr {$l / 2.0 + 0.43}]
}

# a head of a resistor of length l centred on y, 1 at the top and -1 at the bottom
proc head {y l side} {
    return [expr {$y + $side * ($l / 2.0 + 0.24)}]
}

# metal between stacked vias, drawn to the minimum area
proc landing {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
}

# a cap's bottom plate out to the block ring at x1, stacked down to its metal1
proc plate_tie {x1 x2 y} {
    rect m5 [expr {min($x1, $x2)}] [expr {$y - 1.0}] [expr {max($x1, $x2)}] [expr {$y + 1.0}]
    set ring [expr {$x1 + ($x1 < 0 ? 0.6 : -0.6)}]
    rect m1 [expr {$ring - 0.6}] [expr {$y - 1.0}] [expr {$ring + 0.6}] [expr {$y + 1.0}]
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$ring - 0.5}] [expr {$y - 0.8}] [expr {$ring + 0.5}] [expr {$y + 0.8}]
    }
}

proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

cellname create bias
load bias
set hints {}

set replica_unit [device sg13g2::sg13_lv_nmos w 3.6 l 0.13 nf 1 viagate 0 botc 0]
set mirror_unit [device sg13g2::sg13_lv_pmos w 2 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set sink_unit [device sg13g2::sg13_lv_nmos w 2 l 1 nf 1 viagate 0 botc 0 viasrc 0 viadrn 0]
set rsil_unit [device sg13g2::rsil w 1 l 36 bar 0 guard 0]

# levels
set ring_top 146.0
set ring_x 46.7
set mos_bottom 13.0
set mos_top 31.6
set mos_x 10.5
set tail_bus 14.0
set sinktail_bus 14.7
set y_replica 17.0
set iref_bus 20.0
set y_mirror 24.0
set jog 27.0
set y_sink 29.5
set field 33.5

# source resistors: dummy, sink half, tail, sink half, dummy from the bottom, so that the
# two sink halves centre on the tail unit; vss heads join straps at either side
set rsil_rows {3.0 5.0 7.0 9.0 11.0}
foreach y $rsil_rows {
    put $rsil_unit 0 $y 90
}
foreach side {-1 1} {
    rect m1 [expr {$side * 21.0}] -0.08 [expr {$side * 21.6}] [expr {$mos_bottom + 0.08}]
    rect m1 [expr {$side * 10.4}] [expr {$mos_bottom - 0.3}] [expr {$side * 21.6}] [expr {$mos_bottom + 0.08}]
}
foreach y {3.0 7.0 11.0} {
    rect m1 -21.6 [expr {$y - 0.3}] -18.1 [expr {$y + 0.3}]
}
foreach y {3.0 9.0 11.0} {
    rect m1 18.1 [expr {$y - 0.3}] 21.6 [expr {$y + 0.3}]
}
cut via2 -18.2 5.0
cut via2 -18.2 9.0
rect m3 -18.35 4.85 -18.05 9.15

# tail up on metal3, sinktail up on metal4 across the tail's stub
cut via2 18.2 7.0
rect m3 15.35 6.85 18.345 7.15
rect m3 15.35 6.85 15.65 [expr {$tail_bus + 0.15}]
cut {via2 via3} 18.2 5.0
landing m3 18.2 5.0
rect m4 18.05 4.85 18.35 [expr {$sinktail_bus + 0.15}]
cut via3 18.2 $sinktail_bus
rect m3 -1.29 [expr {$tail_bus - 0.15}] 15.65 [expr {$tail_bus + 0.15}]
rect m3 0.11 [expr {$sinktail_bus - 0.15}] 18.35 [expr {$sinktail_bus + 0.15}]

# replica row: dummy, replica, sink reference, replica, dummy
set pitch 1.4
set kinds {dummy replica sink replica dummy}
set index 0
foreach kind $kinds {
    set x [expr {($index - 2) * $pitch}]
    put $replica_unit $x $y_replica
    set drain [expr {$x - 0.255}]
    set source [expr {$x + 0.255}]
    switch $kind {
        dummy {
            rect m1 [expr {$x - 0.405}] [expr {$mos_bottom - 0.08}] [expr {$x + 0.405}] [expr {$y_replica + 2.005}]
        }
        replica {
            rect m1 [expr {$x - 0.405}] [expr {$y_replica + 1.6}] [expr {$x - 0.105}] [expr {$y_replica + 2.2}]
            rect m2 [expr {$drain - 0.1}] [expr {$y_replica + 1.6}] [expr {$drain + 0.1}] $iref_bus
            cut via2 $drain $iref_bus
            rect m2 [expr {$source - 0.1}] $tail_bus [expr {$source + 0.1}] [expr {$y_replica - 1.8}]
            cut via2 $source $tail_bus
        }
        sink {
            rect m2 [expr {$drain - 0.1}] [expr {$y_replica + 1.6}] [expr {$drain + 0.1}] [expr {$y_mirror + 1.35}]
            cut via1 $drain [expr {$y_mirror + 1.25}]
            rect m2 [expr {$source - 0.1}] $sinktail_bus [expr {$source + 0.1}] [expr {$y_replica - 1.8}]
            cut via2 $source $sinktail_bus
        }
    }
    incr index
}
rect m1 [expr {-$pitch - 0.405}] [expr {$y_replica + 1.845}] [expr {$pitch + 0.13}] [expr {$y_replica + 2.2}]
rect m3 -3.15 [expr {$iref_bus - 0.15}] 3.15 [expr {$iref_bus + 0.15}]

# pmos mirror: five units of the diode and one output unit, dummies at the ends
set pitch 2.3
set kinds {dummy diode diode diode output diode diode dummy}
set index 0
foreach kind $kinds {
    set x [expr {($index - 3.5) * $pitch}]
    put $mirror_unit $x $y_mirror
    switch $kind {
        dummy {
            rect m1 [expr {$x - 0.84}] [expr {$y_mirror - 1.9}] [expr {$x + 0.84}] [expr {$y_mirror + 1.205}]
        }
        diode {
            rect m1 [expr {$x - 0.82}] [expr {$y_mirror + 0.8}] [expr {$x - 0.56}] [expr {$y_mirror + 1.4}]
            rect m1 [expr {$x + 0.56}] [expr {$y_mirror - 1.9}] [expr {$x + 0.82}] [expr {$y_mirror - 0.9}]
        }
        output {
            cut via1 [expr {$x - 0.69}] $y_mirror
            rect m2 [expr {$x - 0.79}] $y_mirror [expr {$x - 0.59}] [expr {$jog + 0.1}]
            rect m1 [expr {$x + 0.56}] [expr {$y_mirror - 1.9}] [expr {$x + 0.82}] [expr {$y_mirror - 0.9}]
        }
    }
    incr index
}
rect m1 [expr {-2.5 * $pitch - 0.82}] [expr {$y_mirror + 1.045}] [expr {2.5 * $pitch + 0.48}] [expr {$y_mirror + 1.4}]

# vdd rail on the well tap under the mirror
set rail [expr {$y_mirror - 2.1}]
rect nwell -9.6 [expr {$rail - 0.8}] 9.6 [expr {$y_mirror + 1.9}]
rect nsd -8.67 [expr {$rail - 0.22}] 8.67 [expr {$rail + 0.22}]
rect nsc -8.6 [expr {$rail - 0.15}] 8.6 [expr {$rail + 0.15}]
rect m1 -8.9 [expr {$rail - 0.3}] 8.9 [expr {$rail + 0.3}]

# detector sink twin with its dummies, sources on a vss rail below
set sink_rail [expr {$y_sink - 1.8}]
rect m1 -$mos_x [expr {$sink_rail - 0.2}] $mos_x [expr {$sink_rail + 0.2}]
foreach index {-1 0 1} {
    set x [expr {$index * 2.3}]
    put $sink_unit $x $y_sink
    if {$index == 0} {
        rect m1 -0.82 [expr {$y_sink + 0.8}] -0.56 [expr {$y_sink + 1.4}]
        rect m1 -0.82 [expr {$y_sink + 1.045}] 0.48 [expr {$y_sink + 1.4}]
        rect m1 0.56 $sink_rail 0.82 [expr {$y_sink - 0.9}]
    } else {
        rect m1 [expr {$x - 0.84}] $sink_rail [expr {$x + 0.84}] [expr {$y_sink + 1.205}]
    }
}

# sink: mirror output up to the twin's drain and on to the detector feed resistor
cut via1 -0.69 [expr {$y_sink - 0.5}]
rect m2 -0.79 [expr {$jog - 0.1}] 0.56 [expr {$jog + 0.1}]
rect m2 -0.79 [expr {$jog - 0.1}] -0.59 [expr {$field + 0.2}]
rect m2 -0.79 [expr {$field - 0.2}] 0.43 [expr {$field + 0.2}]

# tie ring around the transistors
box values [um -$mos_x] [um $mos_bottom] [um $mos_x] [um $mos_top]
sg13g2::subconn_guard_draw

# gate feeds, mirrored about the centre line: 5 k from iref to the filter node, then
# 15 k to the gate line; the detector feed resistor on the centre line between them
set detector_y [expr {$field + [reach 77]}]
set lower [expr {$field + [reach 19]}]
set node [expr {$field + 2 * [reach 19] + 0.5}]
set upper [expr {$node + 0.5 + [reach 58]}]
set gate [head $upper 58 1]
rppd 0 $detector_y 77
foreach side {-1 1} {
    set x [expr {$side * 3.0}]
    rppd $x $lower 19
    rppd $x $upper 58

    # iref up to the lower heads
    cut via3 $x $iref_bus
    rect m4 [expr {$x - 0.15}] [expr {$iref_bus - 0.15}] [expr {$x + 0.15}] [head $lower 19 -1]
    cut {via2 via3} $x [head $lower 19 -1]
    landing m3 $x [head $lower 19 -1]

    # filter node to the cap's top plate through a tab beside the bottom plate
    rect m2 [expr {$x - 0.3}] [expr {$node - 0.76}] [expr {$x + 0.3}] [expr {$node + 0.74}]
    cut via2 $x $node
    set stack [expr {$side * 7.1}]
    rect m3 [expr {min($x, $stack) - 0.15}] [expr {$node - 0.15}] [expr {max($x, $stack) + 0.15}] [expr {$node + 0.15}]
    cut {via3 via4} $stack $node
    landing m4 $stack $node
    rect m5 [expr {$stack - 0.8}] [expr {$node - 0.7}] [expr {$stack + 0.8}] [expr {$node + 0.7}]
    rect via5 [expr {$stack - 0.6}] [expr {$node - 0.5}] [expr {$stack + 0.6}] [expr {$node + 0.5}]
    rect m6 [expr {min($side * 10.5, $side * 5.9)}] [expr {$node - 1.0}] [expr {max($side * 10.5, $side * 5.9)}] [expr {$node + 1.0}]

    # gate line end
    rect m2 [expr {$x - 0.3}] [expr {$gate - 0.2}] [expr {$x + 0.3}] [expr {$gate + 1.0}]
}

# filter caps beside the field, bottom plates to the block ring
set cap36 [device sg13g2::cap_cmim w 36 l 36]
set cap30 [device sg13g2::cap_cmim w 30 l 30]
set cap26 [device sg13g2::cap_cmim w 26 l 26]
put $cap36 -27.1 [expr {$field + 18.6}]
put $cap36 27.1 [expr {$field + 18.6}]
put $cap30 -24.1 [expr {$field + 54.8}]
put $cap26 22.1 [expr {$field + 52.8}]

plate_tie -47.3 -45.5 [expr {$field + 18.6}]
plate_tie 47.3 45.5 [expr {$field + 18.6}]
plate_tie -47.3 -39.5 [expr {$field + 54.8}]
plate_tie 47.3 35.5 [expr {$field + 52.8}]

# cascode rail: vdd up on metal4 to the rail resistor, its other head to the cap's tab
set tab [expr {$field + 67.0}]
set vcas_tab $tab
set rail_resistor [expr {$tab - [head 0 1.5 1]}]
rppd -5.0 $rail_resistor 1.5
cut {via1 via2 via3} -5.0 $rail
landing {m2 m3} -5.0 $rail
rect m4 -5.15 [expr {$rail - 0.15}] -4.85 [head $rail_resistor 1.5 -1]
cut {via2 via3} -5.0 [head $rail_resistor 1.5 -1]
landing m3 -5.0 [head $rail_resistor 1.5 -1]
cut via2 -5.0 $tab
rect m3 -7.25 [expr {$tab - 0.15}] -4.85 [expr {$tab + 0.15}]
cut {via3 via4} -7.1 $tab
landing m4 -7.1 $tab
rect m5 -7.9 [expr {$tab - 0.7}] -6.3 [expr {$tab + 0.7}]
rect via5 -7.7 [expr {$tab - 0.5}] -6.5 [expr {$tab + 0.5}]
rect m6 -10.5 [expr {$tab - 1.0}] -5.9 [expr {$tab + 1.0}]

# vbdet from the detector resistor's top head across to its cap's tab
set top [head $detector_y 77 1]
set tab [expr {$field + 64.0}]
cut {via2 via3} 0 $top
landing m3 0 $top
rect m4 -0.15 [expr {$top - 0.15}] 7.25 [expr {$top + 0.15}]
rect m4 6.95 $tab 7.25 [expr {$top + 0.15}]
cut via4 7.1 $tab
rect m5 6.3 [expr {$tab - 0.7}] 7.9 [expr {$tab + 0.7}]
rect via5 6.5 [expr {$tab - 0.5}] 7.7 [expr {$tab + 0.5}]
rect m6 5.9 [expr {$tab - 1.0}] 10.5 [expr {$tab + 1.0}]

# supply damping: vdd up a 2 um Metal4 column from the well tap rail to the resistor, its
# other head across on TopMetal1 to the cap's top plate
set snub_x -5.0
set snub_y 121.0
set snub_cap [expr {$field + 91.5}]
put [device sg13g2::rsil w 2 l 6 bar 0 guard 0] $snub_x $snub_y
put $cap36 -27.1 $snub_cap
plate_tie -47.3 -45.5 $snub_cap

set x1 [expr {$snub_x - 1.0}]
set x2 [expr {$snub_x + 1.0}]
foreach layer {m2 m3} {
    rect $layer $x1 [expr {$rail - 0.3}] $x2 [expr {$rail + 0.3}]
}
foreach via {via1 via2 via3} {
    rect $via [expr {$x1 + 0.2}] [expr {$rail - 0.15}] [expr {$x2 - 0.2}] [expr {$rail + 0.15}]
}
set low [expr {$snub_y - 3.2}]
rect m4 $x1 [expr {$rail - 0.3}] $x2 [expr {$low + 0.3}]
foreach layer {m2 m3} {
    rect $layer $x1 [expr {$low - 0.7}] $x2 [expr {$low + 0.3}]
}
foreach via {via2 via3} {
    rect $via [expr {$x1 + 0.2}] [expr {$low - 0.5}] [expr {$x2 - 0.2}] [expr {$low + 0.1}]
}

set high [expr {$snub_y + 3.6}]
foreach layer {m2 m3 m4 m5} {
    rect $layer $x1 [expr {$high - 0.8}] $x2 [expr {$high + 0.8}]
}
foreach via {via2 via3 via4} {
    rect $via [expr {$x1 + 0.2}] [expr {$high - 0.6}] [expr {$x2 - 0.2}] [expr {$high + 0.6}]
}
rect via5 [expr {$snub_x - 0.6}] [expr {$high - 0.5}] [expr {$snub_x + 0.6}] [expr {$high + 0.5}]
rect m6 -10.5 [expr {$high - 1.0}] [expr {$x2 + 0.2}] [expr {$high + 1.0}]

# block tie ring
box values [um -$ring_x] 0um [um $ring_x] [um $ring_top]
sg13g2::subconn_guard_draw

# the kit's GDS output leaves the implant block off rppd
select clear
property MASKHINTS_EXTBLOCK {*}$hints

port_label iref m3 2.0 $iref_bus
port_label vgp m2 -3.0 [expr {$gate + 0.6}]
port_label vgn m2 3.0 [expr {$gate + 0.6}]
port_label vcas m3 -6.0 $vcas_tab
port_label vbdet m4 4.0 $top
port_label vdd m4 -5.0 40.0
port_label vss m1 -21.3 1.5

select top cell
gds write bias
quit -noprompt
