# bacelle__c2_conv_1 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um
set gate 0.15
set wn 0.36
set wp 0.42
set on 0.65
set op 0.675

# Diffusion gaps between gate columns, left to right. Nodes and gates
# alternate as x, A2, VGND, A, m, B, QN, Q, x, B2, VGND, OUT, Q on both
# sides. The gaps right of B and Q hold a poly flag with its contact, and the
# gap before the output column lets the taller diffusion clear the B2 poly.
set gaps {0.265 0.28 0.21 0.35 0.33 0.325 0.265}
set names {A2 A B QG B2 OUT}

set xleft [expr {$row::keepout(diff)}]
set xright [shape::columns $xleft $gaps $names $gate g0 g1]
set sites [row::sites_for [expr {$xright + $row::keepout(diff)}]]

draw::frame bacelle__c2_conv_1 $sites
set h $row::height

# vertical levels
set nb $row::ndiff_y0
set nt [expr {$nb + $wn}]
set ntout [expr {$nb + $on}]
set pt_out $row::pdiff_y1
set pb_out [expr {$pt_out - $op}]

# B crosses to B2 on a poly bar above the pfets, so the inner pfets end
# low enough for the bar to keep poly spacing to their gate ends.
set bar1 [expr {$h - $row::keepout(poly)}]
set bar0 [expr {$bar1 - $gate}]
set pt [expr {$bar0 - $rule::poly_space - $rule::gate_past_diff}]
set pb [expr {$pt - $wp}]

# contact rows at the outer edges of the inner bands
set nc0 [expr {$nb + $rule::diff_licon_end}]
set pc1 [expr {$pt - $rule::diff_licon_end}]
set pc0 [expr {$pc1 - $rule::licon_size}]

# The QN mcon keeps met1 spacing to the VGND rail. The x wire, the gate
# contacts and the y wire stack above it at li1 spacing.
set qnm0 [expr {$row::met1_rail / 2.0 + $rule::met1_space + $rule::met1_mcon}]
set qnm1 [expr {$qnm0 + $rule::mcon_size}]
set xw0 [expr {$qnm1 + $rule::li_space}]
set xw1 [expr {$xw0 + $rule::li_width}]
set tap0 [expr {$xw1 + $rule::li_space}]
set tap1 [expr {$tap0 + $rule::licon_size}]
set yw1 [expr {$pc0 - $rule::li_space}]
set yw0 [expr {$yw1 - $rule::li_width}]

# output gate contact between the output diffusions, Q wires below and above it
set op0 [expr {$ntout + $rule::polycont_diff}]
set op1 [expr {$op0 + $rule::licon_size}]
set qlow1 [expr {$op0 - $rule::li_licon - $rule::li_space}]
set qlow0 [expr {$qlow1 - $rule::li_width}]
set qhigh0 [expr {$op1 + $rule::li_licon + $rule::li_space}]
set qhigh1 [expr {$qhigh0 + $rule::li_width}]

# diffusion at inner height, then at output height from the output column's gap
set step [expr {$g1(B2) + $rule::poly_diff}]
draw::rect ndiff $xleft $nb $step $nt
draw::rect ndiff $step $nb $xright $ntout
draw::rect pdiff $xleft $pb $step $pt
draw::rect pdiff $step $pb_out $xright $pt_out

# Contacts sit in the inner bands, which run on under the output diffusion,
# or in the output diffusion.
set nband [list $xleft $nb $xright $nt]
set pband [list $xleft $pb $xright $pt]
set nout [list $step $nb $xright $ntout]
set pout [list $step $pb_out $xright $pt_out]

# gates; B and B2 rise to the bar
foreach name $names {
    if {$name eq "OUT"} {
        draw::gate $g0($name) $gate -nfet [list $nb $ntout] -pfet [list $pb_out $pt_out]
    } elseif {$name in {B B2}} {
        draw::gate $g0($name) $gate -nfet [list $nb $nt] -pfet [list $pb $pt] -top $bar1
    } else {
        draw::gate $g0($name) $gate -nfet [list $nb $nt] -pfet [list $pb $pt]
    }
}

# join B to B2 over the top
draw::rect poly $g0(B) $bar0 $g1(B2) $bar1

# join A to A2 across the VGND gap
set ca [expr {($g1(A2) + $g0(A)) / 2.0 - $rule::licon_size / 2.0}]
set a_cut [shape::cut $ca $tap0]
set a_bridge [shape::stretch [shape::grow $a_cut 0 $rule::poly_licon] \
                  -left $g0(A2) -right $g1(A)]
draw::licon polycont $a_cut h -pad $a_bridge

# Flag B and Q into the gaps on their right. The B landing runs left to
# the B pin, the Q one right to the Q column left of the output gate.
set qv [expr {$g0(OUT) - 0.35}]
foreach name {B QG} {
    set flag($name) [expr {$g0($name) + $rule::poly_licon}]
}
draw::licon polycont [shape::cut $flag(B) $tap0] h -pad v \
    -left [expr {[row::pin_x 2] - $row::pin_half}]
draw::licon polycont [shape::cut $flag(QG) $tap0] h -pad v \
    -right [expr {$qv + $rule::li_width}]

# output gate contact, QN
set co [expr {($g0(OUT) + $g1(OUT)) / 2.0 - $rule::licon_size / 2.0}]
set qn_cut [shape::cut $co $op0]
draw::licon polycont $qn_cut v -pad v

# diffusion contact columns
set c0 [expr {$xleft + $rule::diff_licon}]
set c1 [expr {($g1(A2) + $g0(A)) / 2.0 - $rule::licon_size / 2.0}]
set c3 [expr {$g1(B) + $rule::licon_gate}]
set c4 [expr {$g1(QG) + $rule::licon_gate}]
set c5 [expr {$g0(OUT) - $rule::licon_gate - $rule::licon_size}]
set c6 [expr {$g1(OUT) + $rule::licon_gate}]

# join the x contacts over the VGND contact
draw::licon ndiffc [shape::cut $c0 $nc0] h -in $nband
draw::licon ndiffc [shape::cut $c4 $nc0] h -in $nband
draw::rect locali $c0 $nc0 [expr {$c0 + $rule::li_width}] $xw1
draw::rect locali $c4 $nc0 [expr {$c4 + $rule::li_width}] $xw1
draw::rect locali $c0 $xw0 [expr {$c4 + $rule::li_width}] $xw1

# join the y contacts under the VPWR contact
draw::licon pdiffc [shape::cut $c0 $pc0] v -in $pband -bottom $yw0
draw::licon pdiffc [shape::cut $c4 $pc0] v -in $pband -bottom $yw0
draw::rect locali $c0 $yw0 [expr {$c4 + $rule::li_width}] $yw1

# VGND and VPWR contacts
draw::licon ndiffc [shape::cut $c1 $nc0] v -in $nband -bottom 0
draw::licon pdiffc [shape::cut $c1 $pc0] h -in $pband -top $h
draw::licon ndiffc [shape::cut $c5 $nc0] h -in $nband -bottom 0
draw::licon pdiffc [shape::cut $c5 $pc0] h -in $pband -top $h

# strap the QN contacts to the output gate on met1
draw::licon ndiffc [shape::cut $c3 $nc0] h -in $nband -top $qnm1
draw::licon pdiffc [shape::cut $c3 $pc0] h -in $pband
set cm [expr {$c3 + $rule::li_licon}]
draw::mcon [shape::via $cm $qnm0] h
draw::mcon [shape::via $cm $pc0] h

# Keep the strap narrow and to the right, so that a router via on the B pin
# still has met1 spacing to it.
set strap1 [expr {$cm + $rule::mcon_size + $rule::met1_mcon}]
set strap0 [expr {$strap1 - $rule::met1_width}]
draw::rect metal1 $strap0 [expr {$qnm0 - $rule::met1_mcon}] $strap1 [expr {$pc1 + $rule::met1_mcon}]
draw::mcon $qn_cut h -left $strap0

# run Q from its gate flag below and above the output gate contact
set q_right [expr {$c6 + $rule::licon_size + $rule::li_licon}]
draw::rect locali $qv $qlow0 [expr {$qv + $rule::li_width}] $qhigh1
draw::rect locali $qv $qlow0 $q_right $qlow1
draw::rect locali $qv $qhigh0 $q_right $qhigh1

# Q drains: one cut near the top of the output nfet, two over the output pfet
set q_ncut [expr {$ntout - 0.08 - $rule::licon_size}]
draw::licon ndiffc [shape::cut $c6 $q_ncut] h -in $nout -top $qlow1
set q_cuts [shape::cut_column $c6 [expr {$qhigh0 + 0.085}] 2]
set q_column [shape::stretch [shape::li_span v {*}$q_cuts] \
                  -bottom $qhigh0 -right $q_right]
foreach cut $q_cuts {
    draw::licon pdiffc $cut $q_column -in $pout
}

# Cover the three gate contacts above the NPC band with one shape, because
# separate ones would leave notches narrower than the NPC spacing.
set npc_a [shape::grow $a_cut $rule::npc_polycont $rule::npc_polycont]
set npc_q [shape::grow [shape::cut $flag(QG) $tap0] $rule::npc_polycont $rule::npc_polycont]
draw::hint NPC [lindex $npc_a 0] $row::npc_y0 [lindex $npc_q 2] [lindex $npc_q 3]

# ports
draw::pin A 1 3 1 input
draw::pin B 2 3 2 input
draw::pin Q 6 5 3 output
draw::supplies 4
draw::setbox {*}$qn_cut
label QN c locali
