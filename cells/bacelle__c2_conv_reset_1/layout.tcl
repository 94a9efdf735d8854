# bacelle__c2_conv_reset_1 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um
set gate 0.15
set wn 0.36
set wp 0.42
set on 0.65
set op 0.675

# The core strip holds the reset pair, the stack and the staticizer. Nodes
# and gates alternate as VGND, R, NRST, B2, NFB, A2, NRST, A, NMID, B, QN, QG,
# NFB on the nfet side and QN, R, VPWR, B2, PFB, A2, VPWR, A, PMID, B, QN, QG,
# PFB on the pfet side. The pfet network has four nodes of odd degree, so the
# two inverters on QN stand in their own strip on the right: QI, FB, the
# shared supplies, OUT, then Q. QI drives the staticizer gate QG, so that Q's
# load does not hold the staticizer on after a short reset pulse. The FB pair
# is minimum width, so the strip steps up to the output pair's width just
# right of FB, at the poly to diffusion spacing from its gate.
set core_gaps {0.265 0.28 0.28 0.28 0.21 0.35 0.265}
set core_names {R B2 A2 A B QG}
set sites 10
set q_track 9

set xleft [expr {$row::keepout(diff)}]
set core_right [shape::columns $xleft $core_gaps $core_names $gate g0 g1]

# Push the inverter strip to the right edge, so that the Q contacts come as
# close as they can to the Q pin track. Both ends keep 0.06 um of diffusion
# past their contacts (licon.5c), because the two Q n cuts leave too little
# room above and below them.
set end_gap [expr {$rule::diff_licon_end + $rule::licon_size + $rule::licon_gate}]
set step_gap [expr {$rule::poly_diff + $rule::diff_licon + $rule::licon_size + $rule::licon_gate}]
set out_gaps [list $end_gap $step_gap $end_gap]
set out_width [shape::columns 0 $out_gaps {FB OUT} $gate g0 g1]
set out_left [expr {[row::width $sites] - $row::keepout(diff) - $out_width}]
set out_right [shape::columns $out_left $out_gaps {FB OUT} $gate g0 g1]
if {$out_left - $core_right < $rule::diff_space - $shape::slack} {
    error "the inverter strip is [expr {$out_left - $core_right}] um from the core strip"
}
set out_step [expr {$g1(FB) + $rule::poly_diff}]
if {$g0(OUT) - $out_step < $rule::diff_past_gate - $shape::slack} {
    error "the strip steps [expr {$g0(OUT) - $out_step}] um from the OUT gate (poly.7)"
}

draw::frame bacelle__c2_conv_reset_1 $sites
set h $row::height

# vertical levels of the diffusions
set nb $row::ndiff_y0
set nt [expr {$nb + $wn}]
set ntout [expr {$nb + $on}]
set ntfb [expr {$nb + $wn}]
set pt_out $row::pdiff_y1
set pb_out [expr {$pt_out - $op}]
set pbfb [expr {$pt_out - $wp}]

# B crosses to B2 on a poly bar above the pfets, so the core pfets end low
# enough for the bar to keep poly spacing to the other gate ends.
set bar1 [expr {$h - $row::keepout(poly)}]
set bar0 [expr {$bar1 - $gate}]
set pt [expr {$bar0 - $rule::poly_space - $rule::gate_past_diff}]
set pb [expr {$pt - $wp}]

# Diffusion contacts. The n contacts whose li1 runs up keep li1 spacing to
# the rail below their landing.
set nc_rail [expr {$nb + $rule::diff_licon_end}]
set nc0 [expr {$row::li1_rail / 2.0 + $rule::li_space + $rule::li_licon}]
set pc1 [expr {$pt - $rule::diff_licon_end}]
set pc0 [expr {$pc1 - $rule::licon_size}]
set pc_out1 [expr {$pt_out - $rule::diff_licon_end}]
set pc_out0 [expr {$pc_out1 - 2 * $rule::licon_size - $rule::licon_space}]

# mcons on the n contacts stay clear of the VGND rail by met1 spacing
set nm0 [expr {$row::met1_rail / 2.0 + $rule::met1_space + $rule::met1_mcon}]
set nm1 [expr {$nm0 + $rule::mcon_size}]

# li1 levels between the diffusions: the NFB wire, the gate contacts, then
# the PFB wire under the pfet contacts
set n_land [expr {max($nm1, $nc0 + $rule::licon_size + $rule::li_licon)}]
set nfb0 [expr {$n_land + $rule::li_space}]
set nfb1 [expr {$nfb0 + $rule::li_width}]
set gc0 [expr {$nfb1 + $rule::li_space}]
set gc1 [expr {$gc0 + $rule::licon_size}]
set pfb1 [expr {$pc0 - $rule::li_space}]
set pfb0 [expr {$pfb1 - $rule::li_width}]
if {$pb - $gc1 < $rule::polycont_pdiff - $shape::slack} {
    error "the gate contacts are [expr {$pb - $gc1}] um from the pfets (licon.9, psdm.5a)"
}
if {$pfb0 - $gc1 < $rule::li_space - $shape::slack} {
    error "the PFB wire is [expr {$pfb0 - $gc1}] um from the gate contacts (li.3)"
}

# The inverters' gate contact sits on a poly bar between the strip's
# diffusions, inside the standard NPC band.
set oc0 [expr {$ntout + $rule::polycont_diff}]
if {$pb_out - ($oc0 + $rule::licon_size) < $rule::polycont_pdiff - $shape::slack} {
    error "the inverter gate contact is too close to the pfets (licon.9, psdm.5a)"
}

# diffusions
draw::rect ndiff $xleft $nb $core_right $nt
draw::rect pdiff $xleft $pb $core_right $pt
draw::rect ndiff $out_left $nb $out_step $ntfb
draw::rect ndiff $out_step $nb $out_right $ntout
draw::rect pdiff $out_left $pbfb $out_step $pt_out
draw::rect pdiff $out_step $pb_out $out_right $pt_out
set nband [list $xleft $nb $core_right $nt]
set pband [list $xleft $pb $core_right $pt]
set n_fb [list $out_left $nb $out_step $ntfb]
set p_fb [list $out_left $pbfb $out_step $pt_out]
set nout [list $out_step $nb $out_right $ntout]
set pout [list $out_step $pb_out $out_right $pt_out]

# gates; B and B2 rise to the bar
foreach name $core_names {
    if {$name in {B B2}} {
        draw::gate $g0($name) $gate -nfet [list $nb $nt] -pfet [list $pb $pt] -top $bar1
    } else {
        draw::gate $g0($name) $gate -nfet [list $nb $nt] -pfet [list $pb $pt]
    }
}
draw::gate $g0(FB) $gate -nfet [list $nb $ntfb] -pfet [list $pbfb $pt_out]
draw::gate $g0(OUT) $gate -nfet [list $nb $ntout] -pfet [list $pb_out $pt_out]
draw::rect poly $g0(B2) $bar0 $g1(B) $bar1

# Contact columns take the names of their nfet nodes. They stand in the
# middle of a shared gap, or one enclosure in from a strip end.
proc gap_contact {left right} {
    return [expr {($left + $right) / 2.0 - $rule::licon_size / 2.0}]
}
set column(end) [expr {$xleft + $rule::diff_licon}]
set column(NRST) [gap_contact $g1(R) $g0(B2)]
set column(NFB) [gap_contact $g1(B2) $g0(A2)]
set column(NRST1) [gap_contact $g1(A2) $g0(A)]
set column(QN) [expr {$g0(QG) - $rule::licon_gate - $rule::licon_size}]
set column(NFB1) [expr {$core_right - $rule::diff_licon - $rule::licon_size}]
set column(QI) [expr {$out_left + $rule::diff_licon_end}]
set column(supply) [expr {$out_step + $rule::diff_licon}]
set column(Q) [expr {$out_right - $rule::diff_licon_end - $rule::licon_size}]

# supply contacts to the rails
draw::licon ndiffc [shape::cut $column(end) $nc_rail] h -in $nband -bottom 0
foreach name {NRST NRST1} {
    draw::licon pdiffc [shape::cut $column($name) $pc0] h -in $pband -top $h
}
foreach cut [shape::cut_column $column(supply) $nc_rail 2] {
    draw::licon ndiffc $cut h -in $nout -bottom 0
}
foreach cut [shape::cut_column $column(supply) $pc_out0 2] {
    draw::licon pdiffc $cut h -in $pout -top $h
}

# join the NRST contacts on met1 under the NFB wire
foreach name {NRST NRST1} {
    draw::licon ndiffc [shape::cut $column($name) $nc0] v -in $nband -top $n_land
    set via($name) [shape::via $column($name) $nm0]
    draw::mcon $via($name) h
}
draw::shapes [list [list metal1 {*}[shape::met1_span h $via(NRST) $via(NRST1)]]]

# NFB wire over the NRST and QN contacts
foreach name {NFB NFB1} {
    draw::licon ndiffc [shape::cut $column($name) $nc0] v -in $nband -top $nfb1
}
draw::rect locali $column(NFB) $nfb0 [expr {$column(NFB1) + $rule::licon_size}] $nfb1

# PFB wire under the pfet contacts
foreach name {NFB NFB1} {
    draw::licon pdiffc [shape::cut $column($name) $pc0] v -in $pband -bottom $pfb0
}
draw::rect locali $column(NFB) $pfb0 [expr {$column(NFB1) + $rule::licon_size}] $pfb1

# QN contacts: the reset pfet drain at the left end and the stack top
set via(QN,n) [shape::via $column(QN) $nm0]
set via(QN,p) [shape::via $column(QN) $pc0]
set via(end,p) [shape::via $column(end) $pc0]
draw::licon ndiffc [shape::cut $column(QN) $nc0] v -in $nband -top $n_land
draw::licon pdiffc [shape::cut $column(QN) $pc0] h -in $pband
draw::licon pdiffc [shape::cut $column(end) $pc0] v -in $pband
draw::mcon $via(QN,n) h
draw::mcon $via(QN,p) h
draw::mcon $via(end,p) h

# Join the QN contacts on met1 along the pfets. Keep the strap through the
# gate contact level narrow and to the right, so that a router via on the B
# pin still has met1 spacing to it.
draw::shapes [list [list metal1 {*}[shape::met1_span h $via(end,p) $via(QN,p)]]]
set strap1 [expr {[lindex $via(QN,n) 2] + $rule::met1_mcon}]
set strap0 [expr {$strap1 - $rule::met1_width}]
draw::rect metal1 $strap0 [expr {$nm0 - $rule::met1_mcon}] $strap1 [expr {$pc1 + $rule::met1_mcon}]

# QI drains, one cut a side, on one li1 column
set qi_ncut [shape::cut $column(QI) $nc0]
set qi_pcut [shape::cut $column(QI) [expr {$pc_out1 - $rule::licon_size}]]
set qi_column [shape::li_span v $qi_ncut $qi_pcut]
draw::licon ndiffc $qi_ncut $qi_column -in $n_fb
draw::licon pdiffc $qi_pcut $qi_column -in $p_fb

# Q drains, two cuts a side, on one li1 column that reaches the pin track
set q_ncuts [shape::cut_column $column(Q) $nc0 2]
set q_pcuts [shape::cut_column $column(Q) $pc_out0 2]
set q_column [shape::stretch [shape::li_span v {*}$q_ncuts {*}$q_pcuts] \
                  -right [expr {[row::pin_x $q_track] + $row::pin_half}]]
foreach cut $q_ncuts {
    draw::licon ndiffc $cut $q_column -in $nout
}
foreach cut $q_pcuts {
    draw::licon pdiffc $cut $q_column -in $pout
}

# Inverter gate contact on a poly bar from FB to OUT, with the QN strap
# brought to it on met1
set out_cut [shape::cut $column(supply) $oc0]
draw::licon polycont $out_cut v \
    -pad [shape::stretch [shape::around $out_cut v $rule::poly_licon $rule::poly_licon_end] \
              -left $g0(FB) -right $g1(OUT)]
draw::mcon $out_cut h -left $strap0

# Join A2 to A across the NRST gap, with the A pin on the contact
set a_cut [shape::cut $column(NRST1) $gc0]
set a_bridge [shape::stretch [shape::grow $a_cut 0 $rule::poly_licon] -left $g0(A2) -right $g1(A)]
draw::licon polycont $a_cut h -pad $a_bridge

# reset gate contact, its landing run right to the RESET_B pin
set r_cut [shape::cut [expr {($g0(R) + $g1(R)) / 2.0 - $rule::licon_size / 2.0}] $gc0]
draw::licon polycont $r_cut h -pad v -right [expr {[row::pin_x 1] + $row::pin_half}]

# Flag B and QG into the gaps on their right. The QG landing runs right to
# the QI column.
foreach name {B QG} {
    set flag($name) [shape::cut [expr {$g0($name) + $rule::poly_licon}] $gc0]
}
draw::licon polycont $flag(B) h -pad v
draw::licon polycont $flag(QG) h -pad v -right [lindex $qi_column 2]

# Cover the gate contacts above the NPC band with one shape, so that no notch
# is left narrower than the NPC spacing
set npc_left [shape::grow $r_cut $rule::npc_polycont $rule::npc_polycont]
set npc_right [shape::grow $flag(QG) $rule::npc_polycont $rule::npc_polycont]
draw::hint NPC [lindex $npc_left 0] $row::npc_y0 [lindex $npc_right 2] [lindex $npc_right 3]

# ports
draw::pin A 3 3 1 input
draw::pin B 4 3 2 input
draw::pin RESET_B 1 3 3 input
draw::pin Q $q_track 5 4 output
draw::supplies 5
draw::setbox {*}$out_cut
label QN c locali
