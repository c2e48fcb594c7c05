drc off
gds readonly true
foreach device {npn13G2_nx8 cmim_58u0} {
    gds read $device.gds
}
load canceller -quiet
source [file join [file dirname [info script]] common.tcl]

# CE PAIR, TAILS AND INPUTS
# The row and its tracks are the main pair's, so the two pairs see the same parasitics. The
# device driven from inp (A) collects on the lower track, as in main_amp.
ce_row [expr {[lindex $track_b 1] - 0.1}] [dict create A $track_a B $track_b]
input_network
tail_row

# CROSSING
# The tracks swap once past the row's end, so the lower track's current leaves on xn and the
# upper one's on xp. The lower track climbs on Metal5, the upper one drops on Metal3.
lassign $track_a a_low a_high
lassign $track_b b_low b_high
rect metal4 85.0 $a_low 88.0 $a_high
rect metal5 86.0 $a_low 88.0 $b_high
cut 4 5 86.1 [expr {$a_low + 0.1}] 87.9 [expr {$a_high - 0.1}]
rect metal4 86.0 $b_low 97.0 $b_high
cut 4 5 86.1 [expr {$b_low + 0.1}] 87.9 [expr {$b_high - 0.1}]

rect metal3 82.5 $a_low 84.5 $b_high
cut 3 4 82.6 [expr {$b_low + 0.1}] 84.4 [expr {$b_high - 0.1}]
rect metal3 82.5 $a_low 97.0 $a_high
rect metal4 90.0 $a_low 97.0 $a_high
cut 3 4 90.1 [expr {$a_low + 0.1}] 96.9 [expr {$a_high - 0.1}]

pin xp metal4 95.0 [expr {($a_low + $a_high) / 2.0}]
pin xn metal4 95.0 [expr {($b_low + $b_high) / 2.0}]

paint_cuts
select top cell
puts "CELL canceller [box values]"
gds write canceller.gds
quit -noprompt
