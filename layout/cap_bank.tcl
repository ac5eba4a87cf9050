# outp half above the differential axis (y = 0), outn half below it

drc off

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a box and its mirror image across the axis
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc put {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# each device cell is drawn once and placed as often as needed
proc device {args} {
    global devices
    if {![info exists devices($args)]} {
        set devices($args) [magic::gencell_makecell {*}$args]
    }
    return $devices($args)
}

proc mos {type w nf args} {
    return [device sg13g2::sg13_lv_$type w $w l 0.13 nf $nf viagate 0 conn_gates 1 {*}$args]
}

proc via {bottom top x y {nx 1}} {
    put [device sg13g2::via metalbot $bottom metaltop $top nxcuts $nx nycuts 1] $x $y
}

# the unused far gate contact of a one-finger device is below the Metal1 minimum area
proc far_pad {x w side} {
    set near [expr {$side * (1.24 + $w)}]
    set far [expr {$side * (1.52 + $w)}]
    rect m1 [expr {$x - 0.255}] [expr {min($near, $far)}] [expr {$x + 0.255}] [expr {max($near, $far)}]
}

# substrate tie in the contact box x1 y1 x2 y2
proc tie {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
}

# array geometry
set pitch 10.55
set plate 4.975
set base 10.8
set ring_x 72.2
set ring_y 63.6

proc row_y {row} {
    global base plate pitch
    return [expr {$base + $plate + $row * $pitch}]
}

# bottom plate tracks: bit, x, rows. From the axis outward the active rows hold the bits
# 3 2 3 2 3, 3 1 0 1 3 and 3 2 3 2 3, so that every bit is centred on the middle column.
set tracks {
    3 -21.1 {1 2 3}   3 21.1 {1 2 3}   3 -2.2 {1 3}
    2 -12.75 {1 3}    2 12.75 {1 3}
    1 -8.35 {2}       1 8.35 {2}
    0 2.2 {2}
}

# collector level of each bit, and the resistor levels (h end, a end)
array set level {3 6.3 2 7.5 1 8.7 0 9.9}
array set res_level {1 {11.4 12.8} 0 {14.2 15.6} 3 {17.0 18.4} 2 {19.8 21.2}}

# second inverter and shunt sizes: width of a finger, fingers
array set n2_size {0 {0.5 1} 1 {1 1} 2 {2 1} 3 {2 2}}
array set p2_size {0 {1.2 1} 1 {2.4 1} 2 {2.4 2} 3 {2.4 4}}
array set shunt_size {0 {0.5 1} 1 {1 1} 2 {2 1} 3 {2 2}}
array set code_y {0 0.26 1 0.78 2 -0.26 3 -0.78}

proc block_width {bit} {
    global n2_size p2_size shunt_size
    set second [expr {max([lindex $n2_size($bit) 1], [lindex $p2_size($bit) 1])}]
    return [expr {7.92 + 0.51 * ($second + [lindex $shunt_size($bit) 1] + (8 << $bit))}]
}

cellname create cap_bank
load cap_bank

# device cells
set unit [device sg13g2::cap_cmim w 8.7 l 8.7]
set fixed [device sg13g2::cap_cmim w 31.6 l 31.6]
set n1 [mos nmos 0.5 1]
set p1 [mos pmos 1.2 1]

# unit array with its ring of dummies, mirrored across the axis
foreach side {1 -1} {
    for {set row 0} {$row <= 4} {incr row} {
        for {set column -3} {$column <= 3} {incr column} {
            put $unit [expr {$column * $pitch}] [expr {$side * [row_y $row]}]
        }
    }
}

# dummies: plates joined around the ring, and both plates tied to the substrate ring
for {set column -3} {$column < 3} {incr column} {
    set x [expr {($column + 0.5) * $pitch}]
    foreach row {0 4} {
        set y [row_y $row]
        twin m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        twin m6 [expr {$x - 1.3}] [expr {$y - 1.0}] [expr {$x + 1.3}] [expr {$y + 1.0}]
    }
}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {[row_y $row] + $pitch / 2}]
    foreach x [list [expr {-3 * $pitch}] [expr {3 * $pitch}]] {
        twin m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        twin m6 [expr {$x - 1.0}] [expr {$y - 1.3}] [expr {$x + 1.0}] [expr {$y + 1.3}]
    }
}
set top [row_y 4]
twin m5 -1.0 [expr {$top + 4.5}] 1.0 [expr {$ring_y + 0.8}]
twin m6 -0.82 [expr {$top + 4.0}] 0.82 [expr {$ring_y + 0.3}]
foreach side {1 -1} {
    via metal5 metal6 0 [expr {$side * ($ring_y + 0.3)}]
    via metal1 metal5 0 [expr {$side * $ring_y}]
}

# top plates: column straps inside the array, one TopMetal2 bar per half
for {set column -2} {$column <= 2} {incr column} {
    set x [expr {$column * $pitch}]
    foreach row {1 2} {
        set y [expr {[row_y $row] + $pitch / 2}]
        twin m6 [expr {$x - 1.0}] [expr {$y - 1.3}] [expr {$x + 1.0}] [expr {$y + 1.3}]
    }
}
set bar [row_y 2]
twin m7 -70.5 [expr {$bar - 2.0}] 70.5 [expr {$bar + 2.0}]
foreach side {1 -1} {
    for {set column -2} {$column <= 2} {incr column} {
        via metal6 metal7 [expr {$column * $pitch}] [expr {$side * $bar}]
    }
}

# fixed capacitors, top plate on the bar, bottom plate on vdd
set fixed_x 54.05
set fixed_y [expr {$base + 16.775}]
foreach side {1 -1} {
    foreach x [list [expr {-$fixed_x}] $fixed_x] {
        put $fixed $x [expr {$side * $fixed_y}]
        via metal6 metal7 $x [expr {$side * $bar}] 6
    }
}

# bottom plate tracks down to the collectors
foreach {bit x rows} $tracks {
    set last [row_y [lindex $rows end]]
    twin m4 [expr {$x - 0.3}] [expr {$level($bit) - 0.3}] [expr {$x + 0.3}] [expr {$last + 0.3}]
    foreach side {1 -1} {
        via metal3 metal4 $x [expr {$side * $level($bit)}]
        foreach row $rows {
            via metal4 metal5 $x [expr {$side * [row_y $row]}]
        }
    }
    lappend span($bit) $x
}

# switch row along the axis: for each bit a driver, its shunts, a tie and the switch
set order {1 0 3 2}
set width 0.3
foreach bit $order {
    set width [expr {$width + [block_width $bit]}]
}
set x [expr {-$width / 2}]
set hints {}

foreach bit $order {
    lassign $n2_size($bit) n2_w n2_nf
    lassign $p2_size($bit) p2_w p2_nf
    lassign $shunt_size($bit) shunt_w shunt_nf
    set fingers [expr {8 << $bit}]

    set code_via [expr {$x + 1.0}]
    set first_x [expr {$x + 2.0}]
    set h_link [expr {$first_x + 0.85}]
    set second_x [expr {$first_x + 1.32}]
    set second_right [expr {$second_x + 0.3 + 0.51 * max($n2_nf, $p2_nf)}]
    set shunt_x [expr {$second_right + 1.2}]
    set shunt_right [expr {$shunt_x + 0.3 + 0.51 * $shunt_nf}]
    set tie_x [expr {$shunt_right + 0.5}]
    set g_link [expr {$tie_x + 1.0}]
    set switch_x [expr {$g_link + 0.4}]
    set switch_right [expr {$switch_x + 0.3 + 0.51 * $fingers}]

    # ties
    tie $x 1.5 [expr {$x + 0.3}] 4.6
    tie $tie_x -4.3 [expr {$tie_x + 0.3}] 4.6

    # first inverter, code to h
    put $n1 $first_x 1.35
    put $p1 $first_x -1.7
    far_pad $first_x 0.5 1
    far_pad $first_x 1.2 -1
    set y $code_y($bit)
    via metal1 metal4 $code_via $y
    rect m4 [expr {-$ring_x}] [expr {$y - 0.14}] [expr {$code_via + 0.1}] [expr {$y + 0.14}]
    rect m1 $code_via [expr {$y - 0.1}] $first_x [expr {$y + 0.1}]
    rect m1 [expr {$first_x - 0.13}] -0.96 [expr {$first_x + 0.13}] 0.96
    rect m2 [expr {$first_x - 0.355}] 1.57 [expr {$first_x - 0.155}] 4.85
    rect m2 [expr {$first_x - 0.355}] -4.85 [expr {$first_x - 0.155}] -2.27
    via metal1 metal2 [expr {$first_x - 0.255}] 4.85
    via metal1 metal2 [expr {$first_x - 0.255}] -4.85

    # h from the first inverter to both resistors and the second inverter's gates
    set h_x [expr {$first_x + 0.255}]
    lassign $res_level($bit) level_h level_a
    rect m2 [expr {$h_x - 0.1}] [expr {-$level_h}] [expr {$h_x + 0.1}] $level_h
    rect m2 [expr {$h_x - 0.1}] -0.1 $h_link 0.1
    via metal1 metal2 $h_link 0
    rect m1 [expr {$h_link - 0.13}] -0.96 [expr {$h_link + 0.13}] 0.96
    twin m1 [expr {$h_link - 0.13}] 0.8 [expr {$second_x + 0.3}] 0.96

    # second inverter, h to g; even stripes are sources, odd stripes drains
    put [mos nmos $n2_w $n2_nf] [expr {$second_x + 0.15 + 0.255 * $n2_nf}] [expr {1.1 + $n2_w / 2.0}]
    put [mos pmos $p2_w $p2_nf] [expr {$second_x + 0.15 + 0.255 * $p2_nf}] [expr {-1.1 - $p2_w / 2.0}]
    if {$n2_nf == 1} {
        far_pad [expr {$second_x + 0.405}] $n2_w 1
    }
    if {$p2_nf == 1} {
        far_pad [expr {$second_x + 0.405}] $p2_w -1
    }
    for {set stripe 0} {$stripe <= max($n2_nf, $p2_nf)} {incr stripe} {
        set stripe_x [expr {$second_x + 0.15 + 0.51 * $stripe}]
        if {$stripe % 2 == 0} {
            if {$stripe <= $n2_nf} {
                rect m2 [expr {$stripe_x - 0.1}] [expr {1.07 + $n2_w}] [expr {$stripe_x + 0.1}] 4.85
                via metal1 metal2 $stripe_x 4.85
            }
            if {$stripe <= $p2_nf} {
                rect m2 [expr {$stripe_x - 0.1}] -4.85 [expr {$stripe_x + 0.1}] [expr {-1.07 - $p2_w}]
                via metal1 metal2 $stripe_x -4.85
            }
        } else {
            set upper [expr {$stripe <= $n2_nf ? 1.13 : 0}]
            set lower [expr {$stripe <= $p2_nf ? -1.13 : 0}]
            rect m2 [expr {$stripe_x - 0.1}] $lower [expr {$stripe_x + 0.1}] $upper
            via metal2 metal3 $stripe_x 0
        }
    }
    rect nwell [expr {$first_x - 0.715}] -5.6 [expr {$second_right + 0.31}] -0.7
    rect nsd [expr {$first_x - 0.37}] -5.07 [expr {$second_right - 0.03}] -4.63
    rect nsc [expr {$first_x - 0.3}] -5.0 [expr {$second_right - 0.1}] -4.7

    # g to the shunt gates and the switch gates
    rect m3 [expr {$second_x + 0.51}] -0.15 [expr {$g_link + 0.15}] 0.15
    set shunt_gate [expr {$shunt_x + 0.405}]
    rect m1 [expr {$shunt_gate - 0.13}] -0.96 [expr {$shunt_gate + 0.13}] 0.96
    via metal1 metal3 $shunt_gate 0
    rect m1 [expr {$g_link - 0.13}] -1.55 [expr {$g_link + 0.13}] 1.55
    twin m1 [expr {$g_link - 0.13}] 1.39 [expr {$switch_x + 0.3}] 1.55
    via metal1 metal3 $g_link 0

    # shunts: even stripes on the switch node, odd stripes to the tie
    set cell [mos nmos $shunt_w $shunt_nf]
    set shunt_y [expr {1.1 + $shunt_w / 2.0}]
    put $cell [expr {$shunt_x + 0.15 + 0.255 * $shunt_nf}] $shunt_y
    put $cell [expr {$shunt_x + 0.15 + 0.255 * $shunt_nf}] [expr {-$shunt_y}]
    if {$shunt_nf == 1} {
        far_pad [expr {$shunt_x + 0.405}] $shunt_w 1
        far_pad [expr {$shunt_x + 0.405}] $shunt_w -1
    }
    for {set stripe 0} {$stripe <= $shunt_nf} {incr stripe} {
        set stripe_x [expr {$shunt_x + 0.15 + 0.51 * $stripe}]
        if {$stripe % 2 == 0} {
            set end [expr {$stripe == 0 ? $level_a : $level($bit)}]
            twin m2 [expr {$stripe_x - 0.1}] [expr {1.07 + $shunt_w}] [expr {$stripe_x + 0.1}] $end
            via metal2 metal3 $stripe_x $level($bit)
            via metal2 metal3 $stripe_x [expr {-$level($bit)}]
            lappend span($bit) $stripe_x
        } else {
            twin m2 [expr {$stripe_x - 0.1}] [expr {1.07 + $shunt_w}] [expr {$stripe_x + 0.1}] 4.0
            twin m3 [expr {$stripe_x - 0.145}] 3.9 [expr {$tie_x + 0.3}] 4.1
            via metal2 metal3 $stripe_x 4.0
            via metal2 metal3 $stripe_x -4.0
        }
    }
    via metal1 metal3 [expr {$tie_x + 0.15}] 4.0
    via metal1 metal3 [expr {$tie_x + 0.15}] -4.0

    # switch: even stripes on a, odd stripes on b. The contacts cover only the middle 40%
    # of each stripe and the vias only the end toward the stripe's own node, because the
    # sidewall capacitance between a and b across the fingers costs tuning range; this
    # cuts it to a fifth and adds a few ohms to some 300 ohm of channel per finger.
    put [mos nmos 2.5 $fingers diffcov 40 viadrn -30 viasrc +30] [expr {$switch_x + 0.15 + 0.255 * $fingers}] 0
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set stripe_x [expr {$switch_x + 0.15 + 0.51 * $stripe}]
        set side [expr {$stripe % 2 == 0 ? 1 : -1}]
        if {$side > 0} {
            rect m2 [expr {$stripe_x - 0.1}] 0.6 [expr {$stripe_x + 0.1}] $level($bit)
        } else {
            rect m2 [expr {$stripe_x - 0.1}] [expr {-$level($bit)}] [expr {$stripe_x + 0.1}] -0.6
        }
        via metal2 metal3 $stripe_x [expr {$side * $level($bit)}]
    }
    lappend span($bit) $switch_x $switch_right

    # bias resistors as two segments each, far ends joined, both near ends at the driver
    set a_x [expr {$shunt_x + 0.15}]
    set first_length [expr {round((38.5 + ($a_x - $h_x) / 2) * 100) / 100.0}]
    set lengths [list $first_length [expr {77.0 - $first_length}]]
    set far [expr {$h_x + $first_length + 0.48}]
    foreach near [list $h_x $a_x] length $lengths y [list $level_h $level_a] {
        set cell [device sg13g2::rppd w 0.5 l $length bar 0 guard 0]
        set middle [expr {$near + $length / 2 + 0.24}]
        foreach side {1 -1} {
            put $cell $middle [expr {$side * $y}] 90
            set extent [expr {$length / 2 + 0.61}]
            foreach value [list [expr {$middle - $extent}] [expr {$side * $y - 0.43}] [expr {$middle + $extent}] [expr {$side * $y + 0.43}]] {
                lappend hints [format %.3f $value]
            }
        }
    }
    twin m1 [expr {$far - 0.145}] [expr {$level_h - 0.23}] [expr {$far + 0.145}] [expr {$level_a + 0.23}]
    twin m2 [expr {$far - 0.1}] $level_h [expr {$far + 0.1}] $level_a

    set x [expr {$switch_right + 0.6}]
}
tie $x -4.3 [expr {$x + 0.3}] 4.6

# collectors
foreach bit {0 1 2 3} {
    set ends [lsort -real $span($bit)]
    twin m3 [expr {[lindex $ends 0] - 0.3}] [expr {$level($bit) - 0.3}] [expr {[lindex $ends end] + 0.3}] [expr {$level($bit) + 0.3}]
}

# supplies: vss rail and substrate ring, vdd rail up to the fixed capacitors' bottom plates
rect m1 [expr {-$ring_x}] 4.6 $ring_x 5.1
rect m1 -62.0 -5.1 62.0 -4.6
foreach x {-60.0 60.0} {
    rect m5 [expr {$x - 1.0}] -11.3 [expr {$x + 1.0}] 11.3
    via metal1 metal5 $x -4.85
}
box values [um [expr {-$ring_x}]] [um [expr {-$ring_y}]] [um $ring_x] [um $ring_y]
sg13g2::subconn_guard_draw

# the kit's GDS output leaves the implant block off rppd
property MASKHINTS_EXTBLOCK {*}$hints

# ports
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}
port_label outp m7 0 $bar
port_label outn m7 0 [expr {-$bar}]
foreach bit {0 1 2 3} {
    port_label code$bit m4 [expr {-$ring_x + 0.3}] $code_y($bit)
}
port_label vdd m5 -60.0 0
port_label vss m1 [expr {-$ring_x}] 0

select top cell
gds write cap_bank.gds
quit -noprompt
