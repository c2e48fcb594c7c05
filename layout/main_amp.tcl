drc off
gds readonly true
foreach device {npn13G2_nx8 cmim_58u0 cmim_56u6} {
    gds read $device.gds
}
load main_amp -quiet
source [file join [file dirname [info script]] common.tcl]

# CE PAIR, TAILS AND INPUTS
ce_row 16.40 [dict create A $track_a B $track_b]
input_network
tail_row
pin xp metal4 -84.0 [expr {([lindex $track_a 0] + [lindex $track_a 1]) / 2.0}]
pin xn metal4 -84.0 [expr {([lindex $track_b 0] + [lindex $track_b 1]) / 2.0}]

# CB CASCODE
# Each cascode stands over the CE device whose collector plate is its emitter plate. The bases
# share one Metal2 bar, and the collectors rise to the output bus of their side.
set cascode_y 16.0
set out_n {18.5 23.5}
set out_p {24.7 29.7}
foreach side $order i {0 1 2 3 4 5 6 7} {
    set x [column_x $i]
    place_gds npn13G2_nx8 $x $cascode_y
    npn_terminals $x $cascode_y
    if {$side eq "A"} { set bus $out_n } else { set bus $out_p }
    rect metal3 [expr {$x - 0.925}] [expr {$cascode_y + 1.10}] [expr {$x + 13.875}] [expr {[lindex $bus 1] - 0.1}]
    cut 3 4 [expr {$x - 0.80}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 13.75}] [expr {[lindex $bus 1] - 0.2}]
}
rect metal2 -92.5 [expr {$cascode_y - 2.40}] 92.5 [expr {$cascode_y - 1.06}]
pin v_cas metal2 0.0 [expr {$cascode_y - 1.73}]
foreach bus [list $out_n $out_p] {
    rect metal4 -86.0 [lindex $bus 0] 86.0 [lindex $bus 1]
}
pin outn metal4 0.0 21.0
pin outp metal4 0.0 27.2

# LOADS
# rln and rlp mirror each other about the axis. Each bottom head drops on Metal5 to its bus,
# and both top heads sit under the vcc bus.
set load_y 35.1
foreach {name x bus} [list rln -12.0 $out_n rlp 12.0 $out_p] {
    magic::gencell sg13g2::rppd $name w 20 l 4.6 bar 0
    centre $name $x $load_y
    cut 2 5 [expr {$x - 9.87}] [expr {$load_y - 2.685}] [expr {$x + 9.87}] [expr {$load_y - 2.395}]
    rect metal5 [expr {$x - 9.93}] 19.0 [expr {$x + 9.93}] [expr {$load_y - 2.335}]
    cut 4 5 [expr {$x - 9.8}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 9.8}] [expr {[lindex $bus 1] - 0.1}]
    cut 2 4 [expr {$x - 9.87}] [expr {$load_y + 2.395}] [expr {$x + 9.87}] [expr {$load_y + 2.685}]
}
rect metal4 -22.0 37.4 22.0 45.0
rect metal5 -22.0 38.5 22.0 45.0
cut 4 5 -21.5 38.8 21.5 44.7
pin vcc metal4 0.0 41.0

# CASCODE-BASE DECOUPLING
# Two 4.8 pF MIMs beside the loads. v_cas climbs at each end of the base bar to TopMetal2, which
# lands on the top plate inside the MIM, because a TopMetal1 wire may not cross the MIM edge.
# The bottom plates reach the ground bus by Metal5 down both sides of the cell.
foreach sign {-1 1} {
    if {$sign < 0} { set origin -88.0 } else { set origin 31.4 }
    place_gds cmim_56u6 $origin 33.0

    set near [expr {$sign * 86.0}]
    set far [expr {$sign * 92.5}]
    set inner [expr {min($near, $far)}]
    set outer [expr {max($near, $far)}]
    cut 2 5 [expr {$inner + 0.1}] [expr {$cascode_y - 2.34}] [expr {$outer - 0.1}] [expr {$cascode_y - 1.12}]
    rect metal5 $inner 12.9 $outer 15.6
    cut 5 6 [expr {$inner + 0.4}] 13.3 [expr {$outer - 0.4}] 15.2
    cut 6 7 $inner 12.9 $outer 15.6
    rect metal7 $inner 12.9 $outer 65.0
    set plate_inner [expr {$origin + 2.0}]
    set plate_outer [expr {$origin + 26.0}]
    if {$sign < 0} {
        rect metal7 $far 55.0 [expr {$origin + 28.0}] 65.0
    } else {
        rect metal7 [expr {$origin + 28.6}] 55.0 $far 65.0
        set plate_inner [expr {$origin + 30.6}]
        set plate_outer [expr {$origin + 54.6}]
    }
    cut 6 7 $plate_inner 56.0 $plate_outer 64.0

    set trunk_in [expr {$sign * 190.5}]
    set trunk_out [expr {$sign * $cell_edge}]
    set trunk_lo [expr {min($trunk_in, $trunk_out)}]
    set trunk_hi [expr {max($trunk_in, $trunk_out)}]
    rect metal5 $trunk_lo [lindex $gnd_bus 0] $trunk_hi 90.2
    cut 1 5 [expr {$trunk_lo + 0.1}] [expr {[lindex $gnd_bus 0] + 0.2}] [expr {$trunk_hi - 0.1}] [expr {[lindex $gnd_bus 1] - 0.2}]
    if {$sign < 0} {
        rect metal5 $trunk_lo 85.0 -88.2 90.2
    } else {
        rect metal5 88.2 85.0 $trunk_hi 90.2
    }
}

paint_cuts
select top cell
puts "CELL main_amp [box values]"
gds write main_amp.gds
quit -noprompt
