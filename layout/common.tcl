# DRAWING
set cuts {}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vias from metal level $from up to $to over one area. They are painted last, over grown metal on
# every level, so later wires never cover a cut and every cut keeps its enclosure.
proc cut {from to x1 y1 x2 y2} {
    lappend ::cuts [list $from $to $x1 $y1 $x2 $y2]
}

proc paint_cuts {} {
    set grow 0.06
    foreach item $::cuts {
        lassign $item from to x1 y1 x2 y2
        for {set level $from} {$level <= $to} {incr level} {
            if {$level < 6} {
                rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
            }
        }
    }
    foreach item $::cuts {
        lassign $item from to x1 y1 x2 y2
        for {set level $from} {$level < $to} {incr level} {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc place_gds {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# A generated device is drawn about its own origin, so its instance box is centred there.
proc centre {instance x y} {
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    select clear
}

# FLOOR PLAN
# In um, with the pair row's emitters on y = 0 and the symmetry axis on x = 0.
set pitch 21.0                    ;# npn13G2 Nx=8 cells, 19.65 um wide
set order {A B B A A B B A}
set tail_pitch 8.26               ;# thick-oxide markers 0.88 um apart
set tail_y -26.0                  ;# tail units 30.02 um tall, their markers 1.3 um under em_bus
set track_a {3.0 8.0}             ;# collector tracks between the rows
set track_b {9.0 14.0}
set bus_p {-5.0 -3.2}             ;# base buses over the pair row
set bus_n {-2.1 -0.75}
set em_bus {-9.7 -6.3}            ;# over the tail row
set gnd_bus {-46.4 -41.0}         ;# under the tail row, clear of its guard rings (M1.e)
set vce_bus {-45.4 -43.4}
set cell_edge 194.0

proc column_x {i} {
    return [expr {($i - 3.5) * $::pitch - 6.475}]
}

# NPN13G2 TERMINALS
# The PCell has its collector bar above the emitters, the base bar below, both 0.44 and 0.24 um
# tall on Metal1, and the emitters on one Metal2 bar. Each bar gets a Metal1 and Metal2 plate
# along its whole length, so the 2.5 mA of a device spreads over many cuts.
proc npn_terminals {x y} {
    rect metal1 [expr {$x - 0.925}] [expr {$y + 1.02}] [expr {$x + 13.875}] [expr {$y + 2.20}]
    rect metal2 [expr {$x - 0.925}] [expr {$y + 1.02}] [expr {$x + 13.875}] [expr {$y + 2.20}]
    cut 1 3 [expr {$x - 0.80}] [expr {$y + 1.30}] [expr {$x + 13.75}] [expr {$y + 2.06}]

    rect metal1 [expr {$x - 2.8}] [expr {$y - 2.40}] [expr {$x + 13.925}] [expr {$y - 1.02}]
    rect metal2 [expr {$x - 2.8}] [expr {$y - 2.40}] [expr {$x + 13.925}] [expr {$y - 1.06}]
    cut 1 2 [expr {$x - 2.70}] [expr {$y - 2.28}] [expr {$x + 13.80}] [expr {$y - 1.30}]

    cut 2 3 [expr {$x - 0.80}] [expr {$y - 0.65}] [expr {$x + 13.75}] [expr {$y + 0.28}]
}

# CE PAIR ROW
# Each emitter plate narrows to a 4 um Metal3 strap down to the tail bus, so the base buses on
# Metal4 cross little of the emitter node. Base straps on Metal3 reach the base buses, and the
# collector plates rise on Metal3 to the track of their side.
proc ce_row {collector_top tracks} {
    set y 0.0
    foreach side $::order i {0 1 2 3 4 5 6 7} {
        set x [column_x $i]
        place_gds npn13G2_nx8 $x $y
        npn_terminals $x $y

        rect metal3 [expr {$x - 0.925}] [expr {$y - 0.71}] [expr {$x + 13.875}] [expr {$y + 0.40}]
        rect metal3 [expr {$x + 4.475}] [expr {[lindex $::em_bus 0] + 0.2}] [expr {$x + 8.475}] [expr {$y + 0.40}]

        if {$side eq "A"} { set bus $::bus_p } else { set bus $::bus_n }
        set low [expr {min([lindex $bus 0], $y - 2.40)}]
        set high [expr {max([lindex $bus 1], $y - 1.24)}]
        rect metal3 [expr {$x - 2.8}] $low [expr {$x - 1.6}] $high
        cut 2 3 [expr {$x - 2.74}] [expr {$y - 2.28}] [expr {$x - 1.66}] [expr {$y - 1.30}]
        cut 3 4 [expr {$x - 2.74}] [expr {[lindex $bus 0] + 0.1}] [expr {$x - 1.66}] [expr {[lindex $bus 1] - 0.1}]

        rect metal3 [expr {$x - 0.925}] [expr {$y + 1.10}] [expr {$x + 13.875}] $collector_top
        set track [dict get $tracks $side]
        cut 3 4 [expr {$x - 0.80}] [expr {[lindex $track 0] + 0.1}] [expr {$x + 13.75}] [expr {[lindex $track 1] - 0.1}]
    }

    lassign $::bus_p low high
    rect metal4 -118.3 $low [expr {[column_x 7] - 1.6}] $high
    lassign $::bus_n low high
    rect metal4 [expr {[column_x 1] - 2.8}] $low 118.3 $high
    foreach track [list $::track_a $::track_b] {
        rect metal4 -85.0 [lindex $track 0] 85.0 [lindex $track 1]
    }
}

# INPUT COUPLING AND BASE FEED
# The coupling MIMs sit beyond the row ends with their bottom plates on the base buses, and the
# 2 kohm feeds stand between them and the row with v_ce on a Metal5 line over the ground bus.
proc input_network {} {
    place_gds cmim_58u0 -179.4 -1.0
    rect metal5 -121.0 -5.0 -112.0 -1.0
    cut 4 5 -118.0 -4.9 -113.0 -3.3
    place_gds cmim_58u0 121.4 -1.0
    rect metal5 112.0 -2.1 121.0 -0.75
    cut 4 5 113.0 -2.0 118.0 -0.85
    pin inp metal6 -150.4 28.0
    pin inn metal6 150.4 28.0

    foreach {name x bus} [list rbp -100.0 $::bus_p rbn 100.0 $::bus_n] {
        magic::gencell sg13g2::rppd $name w 1.0 l 7.4 bar 0
        centre $name $x 6.0
        rect metal4 [expr {$x - 0.6}] [lindex $bus 1] [expr {$x + 0.6}] 2.30
        cut 2 4 [expr {$x - 0.37}] 1.915 [expr {$x + 0.37}] 2.205
        cut 2 5 [expr {$x - 0.37}] 9.795 [expr {$x + 0.37}] 10.085
        rect metal5 [expr {$x - 0.5}] [lindex $::vce_bus 0] [expr {$x + 0.5}] 10.1
    }
    lassign $::vce_bus low high
    rect metal5 -100.5 $low 100.5 $high
    pin v_ce metal5 0.0 [expr {($low + $high) / 2.0}]
}

# TAIL ROW
# Twenty 1 mA units under the pair, each of four 28 um fingers, so that Magic extracts 80 devices
# a tail rather than 240. Strips alternate source and drain from an outer source, 1.38 um apart.
# Each drain rises on Metal3 from the upper half of its strip, over the gate strap, to the em
# band. The middle source drops on Metal3 from the lower half of its strip to the ground bus. The
# outer sources are joined on Metal1 to their guard rings and to the next unit's source, one plate
# a gap, which with a Metal2 plate over it runs down to the ground bus.
proc tail_row {} {
    set y $::tail_y
    set pitch $::tail_pitch
    lassign $::gnd_bus low high
    lassign $::em_bus em_low em_high
    for {set k 0} {$k < 20} {incr k} {
        set x [expr {($k - 9.5) * $pitch}]
        set name [format "mt%02d" [expr {$k + 1}]]
        magic::gencell sg13g2::sg13_hv_nmos $name w 28 l 1.0 nf 4 guard 1 viasrc 0 viadrn 0 conn_gates 1
        centre $name $x $y
        foreach xs [list [expr {$x - 1.38}] [expr {$x + 1.38}]] {
            cut 1 3 [expr {$xs - 0.13}] [expr {$y + 0.5}] [expr {$xs + 0.13}] [expr {$y + 13.6}]
            rect metal3 [expr {$xs - 0.3}] [expr {$y + 0.44}] [expr {$xs + 0.3}] [expr {$em_low + 0.2}]
        }
        cut 1 3 [expr {$x - 0.13}] [expr {$y - 13.6}] [expr {$x + 0.13}] [expr {$y - 0.5}]
        rect metal3 [expr {$x - 0.3}] [expr {$low + 0.24}] [expr {$x + 0.3}] [expr {$y - 0.44}]
        cut 1 3 [expr {$x - 0.13}] [expr {$low + 0.3}] [expr {$x + 0.13}] [expr {$high - 0.5}]
    }
    # Source plates keep 0.18 um (Metal1) and 0.22 um (Metal2) from the gate straps at the ends.
    for {set j -10} {$j <= 10} {incr j} {
        set xg [expr {$j * $pitch}]
        rect metal1 [expr {$xg - 1.5}] [expr {$y - 13.93}] [expr {$xg + 1.5}] [expr {$y + 13.93}]
        rect metal1 [expr {$xg - 1.19}] $high [expr {$xg + 1.19}] [expr {$y - 13.93}]
        rect metal2 [expr {$xg - 1.15}] [expr {$high - 0.4}] [expr {$xg + 1.15}] [expr {$y + 13.8}]
        cut 1 2 [expr {$xg - 1.0}] [expr {$y - 13.6}] [expr {$xg + 1.0}] [expr {$y + 13.6}]
    }

    set edge [expr {9.5 * $pitch + 2.76}]
    rect metal2 [expr {-$edge}] [expr {$y + 14.075}] $edge [expr {$y + 14.365}]
    pin vb_tail metal2 0.0 [expr {$y + 14.22}]

    # The em band reaches the outermost drain straps, at 80.15 um.
    set edge 81.0
    rect metal4 [expr {-$edge}] $em_low $edge $em_high
    rect metal3 [expr {-$edge}] [expr {$em_low + 0.14}] $edge [expr {$em_high - 0.04}]
    cut 3 4 [expr {-$edge + 0.2}] [expr {$em_low + 0.2}] [expr {$edge - 0.2}] [expr {$em_high - 0.1}]

    rect metal1 [expr {-$::cell_edge}] $low $::cell_edge $high
    rect metal2 [expr {-$::cell_edge}] $low $::cell_edge [expr {$high - 0.2}]
    cut 1 2 [expr {-$::cell_edge + 0.5}] [expr {$low + 0.3}] [expr {$::cell_edge - 0.5}] [expr {$high - 0.5}]
    set edge [expr {$::cell_edge - 0.6}]
    box values [um [expr {-$edge}]] [um [expr {$low + 2.0}]] [um $edge] [um [expr {$low + 3.0}]]
    sg13g2::subconn_draw
    pin gnd metal1 0.0 [expr {$low + 0.15}]
}
