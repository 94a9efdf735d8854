# bacelle__c2_sym_1 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um
set wi 0.42
set on 0.65
set op 0.675
set gate 0.15

# process spacings used to place columns
# Contacts keep 0.05 um from the gates, the standard-cell value that holds
# under the areaid.sc layer of the frame (licon.11).
set cut 0.17
set cut_gate 0.05
set cut_diff 0.04
set poly_space 0.21
set poly_diff 0.075
set endcap 0.13
set li_space 0.17
set li_over 0.08

# The inner strip runs NM1, A, QN, B, NM2, Q, NM1, B, VGND, A, NM2 with a
# contact between every pair of gates, and the pull-up uses the same columns.
set pitch [expr {$gate + 2 * $cut_gate + $cut}]
set xleft $row::keepout(diff)
for {set k 0} {$k < 6} {incr k} {
    set c($k) [expr {$xleft + $cut_diff + $k * $pitch}]
}
for {set k 1} {$k < 6} {incr k} {
    set g($k) [expr {$c([expr {$k - 1}]) + $cut + $cut_gate}]
}
set inner_right [expr {$c(5) + $cut + $cut_diff}]

# B bridge between the strips
# The bridge carries B down from the runner over the p strip, and its pad
# keeps poly spacing from the A pad on g5.
set bridge0 [expr {$inner_right + $poly_diff}]
set bridge1 [expr {$bridge0 + $gate}]
set pad_half [expr {$cut / 2.0 + 0.05}]
set a_pad5_edge [expr {$g(5) + $gate / 2.0 + $pad_half}]
set b_pad [expr {$a_pad5_edge + $poly_space + 0.05}]
set b_pad_end [expr {$b_pad + $cut}]

# output strip: Q contact, QN gate, VGND/VPWR contact
# The Q contact keeps 0.06 um of diffusion on its outer side (licon.5c), so
# its cuts can sit anywhere in the column.
set out_q [expr {$b_pad_end + $li_space}]
set out_left [expr {max($out_q - 0.06, $bridge1 + $poly_diff)}]
set out_q [expr {$out_left + 0.06}]
set go0 [expr {$out_q + $cut + $cut_gate}]
set go1 [expr {$go0 + $gate}]
set out_supply [expr {$go1 + $cut_gate}]
set out_right [expr {$out_supply + $cut + $cut_diff}]
set sites [row::sites_for [expr {$out_right + $row::keepout(diff)}]]

draw::frame bacelle__c2_sym_1 $sites
set h $row::height

# rows
# The inner n strip sits against the top of the n band, and the inner p
# strip low enough for the B runner to pass over its gates.
set n1 $row::ndiff_y1
set n0 [expr {$n1 - $wi}]
set runner1 [expr {$h - $row::keepout(poly)}]
set runner0 [expr {$runner1 - $gate}]
set p1 [expr {$runner0 - $poly_space - $endcap}]
set p0 [expr {$p1 - $wi}]
set pc0 [expr {$row::npc_y0 + 0.1}]
set pc1 [expr {$pc0 + $cut}]
set r0_0 [expr {$row::li1_rail / 2.0 + $li_space}]
set r0_1 [expr {$r0_0 + 0.17}]

# diffusion
draw::rect ndiff $xleft $n0 $inner_right $n1
draw::rect pdiff $xleft $p0 $inner_right $p1
draw::rect ndiff $out_left $row::ndiff_y0 $out_right [expr {$row::ndiff_y0 + $on}]
draw::rect pdiff $out_left $row::pdiff_y0 $out_right [expr {$row::pdiff_y0 + $op}]

# gates; g2 and g4 (B) rise to the runner
set low [expr {$n0 - $endcap}]
set high [expr {$p1 + $endcap}]
foreach k {1 3 5} {
    draw::rect poly $g($k) $low [expr {$g($k) + $gate}] $high
}
foreach k {2 4} {
    draw::rect poly $g($k) $low [expr {$g($k) + $gate}] $runner1
}
for {set k 1} {$k < 6} {incr k} {
    draw::rect scnfet $g($k) $n0 [expr {$g($k) + $gate}] $n1
    draw::rect scpfet $g($k) $p0 [expr {$g($k) + $gate}] $p1
}
draw::rect poly $go0 [expr {$row::ndiff_y0 - $endcap}] $go1 [expr {$row::pdiff_y0 + $op + $endcap}]
draw::rect scnfet $go0 $row::ndiff_y0 $go1 [expr {$row::ndiff_y0 + $on}]
draw::rect scpfet $go0 $row::pdiff_y0 $go1 [expr {$row::pdiff_y0 + $op}]

# B runner over the p strip and its bridge down to the pad
draw::rect poly $g(2) $runner0 $bridge1 $runner1
draw::rect poly $bridge0 [expr {$pc0 - 0.08}] $bridge1 $runner1

# diffusion contacts
# Contacts that feed a row outside their strip sit at its outer edge and
# the others at its inner edge. Strip ends keep 0.06 um of diffusion above
# and below the cut (licon.5c).
proc cut_at {layer x y} {
    draw::rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}
set n_low [expr {$n0 + 0.06}]
set n_high [expr {$n1 - 0.04 - $cut}]
set p_high [expr {$p1 - 0.06 - $cut}]
set p_low [expr {$p1 - 0.04 - $cut - 0.06}]
foreach {k yn yp} [list 0 $n_low $p_high 1 $n_high $p_low 2 $n_high $p_low \
                       3 [expr {$n0 + 0.04}] [expr {$p1 - 0.04 - $cut}] \
                       4 [expr {$n0 + 0.04}] [expr {$p1 - 0.04 - $cut}] \
                       5 $n_low $p_high] {
    cut_at ndiffc $c($k) $yn
    cut_at pdiffc $c($k) $yp
    set yn_cut($k) $yn
    set yp_cut($k) $yp
}
set q_ncut [expr {$r0_0 + $li_over}]
cut_at ndiffc $out_q $q_ncut
cut_at ndiffc $out_q [expr {$q_ncut + 2 * $cut}]
cut_at ndiffc $out_supply [expr {$row::ndiff_y0 + 0.06}]
cut_at pdiffc $out_q [expr {$row::pdiff_y0 + 0.06}]
cut_at pdiffc $out_q [expr {$row::pdiff_y0 + $op - 0.105 - $cut}]
set supply_pcut [expr {$row::pdiff_y0 + $op - 0.06 - $cut}]
cut_at pdiffc $out_supply $supply_pcut

# poly contacts
# All of them sit in the NPC band. The A pad on g1 is pushed off the QN
# column, and the QN pad on the output gate off the Q column.
proc poly_pad {x} {
    global pc0 pc1
    draw::rect polycont $x $pc0 [expr {$x + 0.17}] $pc1
    draw::rect poly [expr {$x - 0.05}] [expr {$pc0 - 0.08}] [expr {$x + 0.22}] [expr {$pc1 + 0.08}]
}
set a_pad1 [expr {$c(1) - $li_space - $cut}]
set a_pad5 [expr {$g(5) + $gate / 2.0 - $cut / 2.0}]
set q_pad [expr {$g(3) + $gate / 2.0 - $cut / 2.0}]
set qn_pad [expr {$out_q + $cut + $li_space}]
foreach x [list $a_pad1 $a_pad5 $q_pad $b_pad $qn_pad] {
    poly_pad $x
}

# NM1 under the n strip, PM1 over the p strip
set t0 [expr {$p_low + $cut + $li_over + $li_space}]
set t1 [expr {$t0 + 0.17}]
draw::rect locali $c(0) $r0_0 [expr {$c(3) + $cut}] $r0_1
draw::rect locali $c(0) $t0 [expr {$c(3) + $cut}] $t1
foreach k {0 3} {
    draw::rect locali $c($k) $r0_0 [expr {$c($k) + $cut}] [expr {$yn_cut($k) + $cut + $li_over}]
    draw::rect locali $c($k) [expr {$yp_cut($k) - $li_over}] [expr {$c($k) + $cut}] $t1
}

# VGND and VPWR taps of the strips
foreach x [list $c(4) $out_supply] yn [list $yn_cut(4) [expr {$row::ndiff_y0 + 0.06}]] \
        yp [list $yp_cut(4) $supply_pcut] {
    draw::rect locali $x 0 [expr {$x + $cut}] [expr {$yn + $cut + $li_over}]
    draw::rect locali $x [expr {$yp - $li_over}] [expr {$x + $cut}] $h
}

# QN column and output gate pad
set qn_via1 [expr {$supply_pcut - $li_over - $li_space}]
set qn_via0 [expr {$qn_via1 - 0.17}]
draw::rect locali $c(1) [expr {$yn_cut(1) - $li_over}] [expr {$c(1) + $cut}] [expr {$yp_cut(1) + $cut + $li_over}]
draw::rect locali $qn_pad [expr {$pc0 - $li_over}] [expr {$qn_pad + $cut}] $qn_via1

# NM2 and PM2 contacts
draw::rect locali [expr {$c(2) - $li_over}] $yn_cut(2) [expr {$c(2) + $cut + $li_over}] [expr {$yn_cut(2) + $cut}]
draw::rect locali $c(2) [expr {$yp_cut(2) - $li_over}] [expr {$c(2) + $cut}] [expr {$yp_cut(2) + $cut + $li_over}]
draw::rect locali $c(5) [expr {$yn_cut(5) - $li_over}] [expr {$c(5) + $cut}] [expr {$yn_cut(5) + $cut + $li_over}]
draw::rect locali [expr {$c(5) - $li_over}] $yp_cut(5) [expr {$c(5) + $cut + $li_over}] [expr {$yp_cut(5) + $cut}]

# Q: output column, g3 pad and run
draw::rect locali $out_q $r0_0 [expr {$out_q + $cut}] \
    [expr {$row::pdiff_y0 + $op - 0.105 + $li_over}]
draw::rect locali [expr {$q_pad - $li_over}] $pc0 [expr {$q_pad + $cut + $li_over}] $pc1
set q_run0 [expr {$pc1 + 0.08 + $li_space}]
set q_run1 [expr {$q_run0 + 0.17}]
set q_low0 [expr {$q_run0 - 0.06}]
set q_step [expr {$a_pad5 - $li_space}]
draw::rect locali $q_pad $pc1 [expr {$q_pad + $cut}] $q_low0
draw::rect locali $q_pad $q_low0 $q_step [expr {$q_low0 + 0.17}]
draw::rect locali [expr {$q_step - 0.17}] $q_run0 [expr {$out_q + $cut}] $q_run1

# A: pads on g1 and g5, joined on metal1
# The via on g1 sits below the pin point, so that the pin label lies on li1.
set a_via1_y [expr {$yn_cut(0) + $cut + $li_over + $li_space}]
draw::rect locali [expr {$row::keepout(li1)}] $a_via1_y [expr {$a_pad1 + $cut}] [expr {$pc1 + $li_over}]
draw::rect locali $a_pad5 [expr {$pc0 - $li_over}] [expr {$a_pad5 + $cut}] [expr {$pc1 + $li_over}]
set a_via5 [expr {$a_pad5 - $cut}]
draw::rect locali [expr {$a_via5 - 0.06}] [expr {$pc0 - 0.01}] $a_pad5 $pc1

# B: bridge pad, widened toward g5 to hold the pin track
draw::rect locali [expr {$a_pad5 + $cut + $li_space}] [expr {$pc0 - $li_over}] $b_pad_end [expr {$pc1 + $li_over}]

# metal1 bridges
# NM2, PM2 and QN cross on metal1, because the local interconnect rows are
# taken by NM1 and PM1 outside the strips and by the pads and Q in the gap.
proc via_at {x y} {
    draw::rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}
set a_via1 [expr {$row::keepout(mcon) + 0.045}]
set a_via_y [expr {$pc0 - 0.01}]
via_at $a_via1 $a_via1_y
via_at $a_via5 $a_via_y
draw::rect metal1 [expr {$a_via1 - 0.06}] [expr {$a_via1_y - 0.03}] [expr {$a_via1 + $cut + 0.06}] [expr {$a_via1_y + $cut + 0.03}]
draw::rect metal1 [expr {$a_via1 - 0.06}] [expr {$a_via_y - 0.03}] [expr {$a_via5 + $cut + 0.06}] [expr {$a_via_y + $cut + 0.03}]
via_at $c(1) $qn_via0
via_at $qn_pad $qn_via0
draw::rect metal1 [expr {$c(1) - 0.06}] [expr {$qn_via0 - 0.03}] [expr {$qn_pad + $cut + 0.06}] [expr {$qn_via1 + 0.03}]
via_at $c(2) $yn_cut(2)
via_at $c(5) $yn_cut(5)
draw::rect metal1 [expr {$c(2) - 0.06}] [expr {$yn_cut(5) - 0.03}] [expr {$c(5) + $cut + 0.06}] [expr {$yn_cut(2) + $cut + 0.03}]
set pm2_via [expr {$yp_cut(2) + $cut + $li_over - $cut}]
via_at $c(2) $pm2_via
via_at $c(5) $yp_cut(5)
draw::rect metal1 [expr {$c(2) - 0.06}] [expr {$yp_cut(5) - 0.03}] [expr {$c(5) + $cut + 0.06}] [expr {$pm2_via + $cut + 0.03}]

# ports
draw::pin A 0 3 1 input
draw::pin B 5 3 2 input
draw::pin Q 6 3 3 output
draw::supplies 4
set y [row::pin_y 3]
draw::setbox $c(1) [expr {$y - 0.05}] [expr {$c(1) + $cut}] [expr {$y + 0.05}]
label QN c locali
