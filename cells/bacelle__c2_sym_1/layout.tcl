# bacelle__c2_sym_1 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um
set wn 0.36
set wp 0.42
set on 0.65
set op 0.675
set gate 0.15

# The inner strip runs NM1, A, QN, B, NM2, Q, NM1, B, VGND, A, NM2 with a
# contact between every pair of gates, and the pull-up uses the same columns.
# Contacts keep the standard-cell space to the gates (licon.11a), which holds
# under the areaid.sc layer of the frame.
set pitch [expr {$gate + 2 * $rule::licon_sc_gate + $rule::licon_size}]
set xleft $row::keepout(diff)
for {set k 0} {$k < 6} {incr k} {
    set c($k) [expr {$xleft + $rule::diff_licon + $k * $pitch}]
}
for {set k 1} {$k < 6} {incr k} {
    set g($k) [expr {$c([expr {$k - 1}]) + $rule::licon_size + $rule::licon_sc_gate}]
}
set inner_right [expr {$c(5) + $rule::licon_size + $rule::diff_licon}]

# B bridge between the strips
# The bridge carries B down from the runner over the p strip, and its pad
# keeps poly spacing from the A pad on g5.
set bridge0 [expr {$inner_right + $rule::poly_diff}]
set bridge1 [expr {$bridge0 + $gate}]
set pad_half [expr {$rule::licon_size / 2.0 + $rule::poly_licon}]
set a_pad5_edge [expr {$g(5) + $gate / 2.0 + $pad_half}]
set b_pad [expr {$a_pad5_edge + $rule::poly_space + $rule::poly_licon}]
set b_pad_end [expr {$b_pad + $rule::licon_size}]

# output strip: Q contact, QN gate, VGND/VPWR contact
# The Q contact keeps the licon.5c diffusion on its outer side, so its cuts
# can sit anywhere in the column.
set out_q [expr {$b_pad_end + $rule::li_space}]
set out_left [expr {max($out_q - $rule::diff_licon_end, $bridge1 + $rule::poly_diff)}]
set out_q [expr {$out_left + $rule::diff_licon_end}]
set go0 [expr {$out_q + $rule::licon_size + $rule::licon_sc_gate}]
set go1 [expr {$go0 + $gate}]
set out_supply [expr {$go1 + $rule::licon_sc_gate}]
set out_right [expr {$out_supply + $rule::licon_size + $rule::diff_licon}]
set sites [row::sites_for [expr {$out_right + $row::keepout(diff)}]]

draw::frame bacelle__c2_sym_1 $sites
set h $row::height

# rows
# The inner n strip sits against the top of the n band, and the inner p
# strip low enough for the B runner to pass over its gates.
set n1 $row::ndiff_y1
set n0 [expr {$n1 - $wn}]
set runner1 [expr {$h - $row::keepout(poly)}]
set runner0 [expr {$runner1 - $gate}]
set p1 [expr {$runner0 - $rule::poly_space - $rule::gate_past_diff}]
set p0 [expr {$p1 - $wp}]
set pc0 [expr {$row::npc_y0 + $rule::npc_polycont}]
set pc1 [expr {$pc0 + $rule::licon_size}]
set r0_0 [expr {$row::li1_rail / 2.0 + $rule::li_space}]
set r0_1 [expr {$r0_0 + $rule::li_width}]

# diffusion
set out_n0 $row::ndiff_y0
set out_n1 [expr {$out_n0 + $on}]
set out_p0 $row::pdiff_y0
set out_p1 [expr {$out_p0 + $op}]
set ninner [list $xleft $n0 $inner_right $n1]
set pinner [list $xleft $p0 $inner_right $p1]
set nout [list $out_left $out_n0 $out_right $out_n1]
set pout [list $out_left $out_p0 $out_right $out_p1]
draw::rect ndiff {*}$ninner
draw::rect pdiff {*}$pinner
draw::rect ndiff {*}$nout
draw::rect pdiff {*}$pout

# gates; g2 and g4 (B) rise to the runner
for {set k 1} {$k < 6} {incr k} {
    set options [list -nfet [list $n0 $n1] -pfet [list $p0 $p1]]
    if {$k in {2 4}} {
        lappend options -top $runner1
    }
    draw::gate $g($k) $gate {*}$options
}
draw::gate $go0 $gate -nfet [list $out_n0 $out_n1] -pfet [list $out_p0 $out_p1]

# B runner over the p strip and its bridge down to the pad
draw::rect poly $g(2) $runner0 $bridge1 $runner1
draw::rect poly $bridge0 [expr {$pc0 - $rule::poly_licon_end}] $bridge1 $runner1

# diffusion contact rows
# Contacts that feed a row outside their strip sit at its outer edge and
# the others at its inner edge. The QN and NM2 cuts of the p strip sit
# lower, so that the PM1 row above their landings clears the VPWR rail.
set n_low [expr {$n0 + $rule::diff_licon_end}]
set n_high [expr {$n1 - $rule::diff_licon - $rule::licon_size}]
set n_edge [expr {$n0 + $rule::diff_licon}]
set p_high [expr {$p1 - $rule::diff_licon_end - $rule::licon_size}]
set p_edge [expr {$p1 - $rule::diff_licon - $rule::licon_size}]
set p_low [expr {$p1 - 0.1 - $rule::licon_size}]
foreach {k yn yp} [list 0 $n_low $p_high 1 $n_high $p_low 2 $n_high $p_low \
                       3 $n_edge $p_edge 4 $n_edge $p_edge 5 $n_low $p_high] {
    set yn_cut($k) $yn
    set yp_cut($k) $yp
    set ncut($k) [shape::cut $c($k) $yn]
    set pcut($k) [shape::cut $c($k) $yp]
}
set t0 [expr {$p_low + $rule::licon_size + $rule::li_licon + $rule::li_space}]
set t1 [expr {$t0 + $rule::li_width}]

# NM1 under the n strip, PM1 over the p strip. The first NM1 landing ends
# at its cut's top, to leave room for the A via above it, and the last NM2
# landing below does the same under the A pad on g5.
draw::licon ndiffc $ncut(0) h -in $ninner -bottom $r0_0
draw::licon ndiffc $ncut(3) v -in $ninner -bottom $r0_0
foreach k {0 3} {
    draw::licon pdiffc $pcut($k) v -in $pinner -top $t1
}
draw::rect locali $c(0) $r0_0 [expr {$c(3) + $rule::licon_size}] $r0_1
draw::rect locali $c(0) $t0 [expr {$c(3) + $rule::licon_size}] $t1

# VGND and VPWR taps of the strips
set supply_ncut [shape::cut $out_supply [expr {$out_n0 + $rule::diff_licon_end}]]
set supply_pcut [expr {$out_p1 - $rule::diff_licon_end - $rule::licon_size}]
draw::licon ndiffc $ncut(4) v -in $ninner -bottom 0
draw::licon pdiffc $pcut(4) v -in $pinner -top $h
draw::licon ndiffc $supply_ncut v -in $nout -bottom 0
draw::licon pdiffc [shape::cut $out_supply $supply_pcut] v -in $pout -top $h

# QN column, NM2 and PM2 contacts
set qn_column [shape::li_span v $ncut(1) $pcut(1)]
draw::licon ndiffc $ncut(1) $qn_column -in $ninner
draw::licon pdiffc $pcut(1) $qn_column -in $pinner
draw::licon ndiffc $ncut(2) h -in $ninner
draw::licon pdiffc $pcut(2) v -in $pinner
draw::licon ndiffc $ncut(5) h -in $ninner
draw::licon pdiffc $pcut(5) h -in $pinner

# Q column of the output strip
set q_pcut0 [expr {$out_p0 + $rule::diff_licon_end}]
set q_pcut1 [expr {$out_p1 - 0.105 - $rule::licon_size}]
set q_ncuts [shape::cut_column $out_q [expr {$r0_0 + $rule::li_licon}] 2]
set q_pcuts [list [shape::cut $out_q $q_pcut0] [shape::cut $out_q $q_pcut1]]
set q_column [shape::li_span v {*}$q_ncuts {*}$q_pcuts]
foreach cut $q_ncuts {
    draw::licon ndiffc $cut $q_column -in $nout
}
foreach cut $q_pcuts {
    draw::licon pdiffc $cut $q_column -in $pout
}

# poly contacts
# All of them sit in the NPC band. The A pad on g1 is pushed off the QN
# column, and the QN pad on the output gate off the Q column.
set a_pad1 [expr {$c(1) - $rule::li_space - $rule::licon_size}]
set a_pad5 [expr {$g(5) + $gate / 2.0 - $rule::licon_size / 2.0}]
set q_pad [expr {$g(3) + $gate / 2.0 - $rule::licon_size / 2.0}]
set qn_pad [expr {$out_q + $rule::licon_size + $rule::li_space}]
set qn_via1 [expr {$supply_pcut - $rule::li_licon - $rule::li_space}]
set qn_via0 [expr {$qn_via1 - $rule::mcon_size}]

# The A via on g1 sits below the pin point, so that the pin label lies on li1.
set a_via1_y [expr {$yn_cut(0) + $rule::licon_size + $rule::li_space}]
draw::licon polycont [shape::cut $a_pad1 $pc0] v -pad v \
    -left $row::keepout(li1) -bottom $a_via1_y
draw::licon polycont [shape::cut $a_pad5 $pc0] v -pad v
draw::licon polycont [shape::cut $q_pad $pc0] h -pad v

# B pad, widened toward g5 to hold the pin track
draw::licon polycont [shape::cut $b_pad $pc0] v -pad v \
    -left [expr {$a_pad5 + $rule::licon_size + $rule::li_space}]

# QN pad on the output gate, up to its via
draw::licon polycont [shape::cut $qn_pad $pc0] v -pad v -top $qn_via1

# Q: g3 pad, then a run over the A pad on g5 to the output column
set q_run0 [expr {$pc1 + $rule::li_licon + $rule::li_space}]
set q_run1 [expr {$q_run0 + $rule::li_width}]
set q_low0 [expr {$q_run0 - 0.06}]
set q_step [expr {$a_pad5 - $rule::li_space}]
draw::rect locali $q_pad $pc1 [expr {$q_pad + $rule::licon_size}] $q_low0
draw::rect locali $q_pad $q_low0 $q_step [expr {$q_low0 + $rule::li_width}]
draw::rect locali [expr {$q_step - $rule::li_width}] $q_run0 \
    [expr {$out_q + $rule::licon_size}] $q_run1

# li1 under the A via on g5, left of the pad
set a_via5 [expr {$a_pad5 - $rule::mcon_size}]
set a_via_y [expr {$pc0 - 0.01}]
draw::rect locali [expr {$a_via5 - 0.06}] $a_via_y $a_pad5 $pc1

# metal1 bridges
# A, NM2, PM2 and QN cross on metal1, because the local interconnect rows
# are taken by NM1 and PM1 outside the strips and by the pads and Q in the gap.
set a_via1 [expr {$row::keepout(mcon) + 0.045}]
draw::mcon [shape::via $a_via1 $a_via1_y] h
draw::mcon [shape::via $a_via5 $a_via_y] h \
    -left [expr {$a_via1 - $rule::met1_mcon_end}]

set qn_vias [list [shape::via $c(1) $qn_via0] [shape::via $qn_pad $qn_via0]]
set qn_strap [shape::met1_span h {*}$qn_vias]
foreach via $qn_vias {
    draw::mcon $via $qn_strap
}

# NM2 and PM2 straps, each one met1 box over both vias
set pm2_via [expr {$yp_cut(2) + $rule::licon_size + $rule::li_licon - $rule::mcon_size}]
foreach {y2 y5} [list $yn_cut(2) $yn_cut(5) $pm2_via $yp_cut(5)] {
    set vias [list [shape::via $c(2) $y2] [shape::via $c(5) $y5]]
    set strap [shape::met1_span h {*}$vias]
    foreach via $vias {
        draw::mcon $via $strap
    }
}

# ports
draw::pin A 0 3 1 input
draw::pin B 5 3 2 input
draw::pin Q 6 3 3 output
draw::supplies 4
set y [row::pin_y 3]
draw::setbox $c(1) [expr {$y - $row::pin_half}] \
    [expr {$c(1) + $rule::licon_size}] [expr {$y + $row::pin_half}]
label QN c locali
