# bacelle__c2_weak_1 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um: gate and keeper gate lengths, stack and output nfets, keeper pair
set gate 0.15
set kl 1.70
set wn 0.36
set on 0.65
set wk 0.42

# diffusion bands; the keepers sit against the rails
set nb $row::ndiff_y0
set nt [expr {$nb + $on}]
set ns [expr {$nb + $wn}]
set nk [expr {$nb + $wk}]
set pb $row::pdiff_y0
set pt $row::pdiff_y1
set pk [expr {$pt - $wk}]

# Place columns: Q, output, supply, keeper, QN, B, A, supply, A2, B2, QN.
# The full-height diffusion on each side of the keeper ends the poly.7
# extension past the neighbouring gate, and the keeper's poly keeps poly.4
# clear of it. B and A, and A2 and B2, share no contact.
set xl $row::keepout(diff)
set c0 [expr {$xl + $rule::diff_licon}]
set gO0 [expr {$c0 + $rule::licon_size + $rule::licon_gate}]
set c1 [expr {$gO0 + $gate + $rule::licon_gate}]
set tall1 [expr {$gO0 + $gate + $rule::diff_past_gate}]
set gK0 [expr {$tall1 + $rule::poly_diff}]
set gK1 [expr {$gK0 + $kl}]
set tall2 [expr {$gK1 + $rule::poly_diff}]
set gB0 [expr {$tall2 + $rule::diff_past_gate}]
set c2 [expr {$gB0 - $rule::licon_gate - $rule::licon_size}]
set gA0 [expr {$gB0 + $gate + $rule::poly_space}]
set c3 [expr {$gA0 + $gate + $rule::licon_gate}]
set gA20 [expr {$c3 + $rule::licon_size + $rule::licon_gate}]
set gB20 [expr {$gA20 + $gate + $rule::poly_space}]
set c4 [expr {$gB20 + $gate + $rule::licon_gate}]
set xn [expr {$c3 + $rule::licon_size + $rule::diff_licon}]
set xr [expr {$c4 + $rule::licon_size + $rule::diff_licon}]
foreach g {gO gB gA gA2 gB2} {
    set ${g}1 [expr {[set ${g}0] + $gate}]
}
set sites [row::sites_for [expr {$xr + $row::keepout(diff)}]]

# The keeper-height n diffusion runs the whole poly.7 extension past the
# keeper, which ends it poly.4 short of the B gate, then steps down to the
# stack height.
set nstep [expr {$gK1 + $rule::diff_past_gate}]

draw::frame bacelle__c2_weak_1 $sites
set h $row::height

# paint diffusion
draw::rect ndiff $xl $nb $tall1 $nt
draw::rect ndiff $xl $nb $nstep $nk
draw::rect ndiff $nstep $nb $xn $ns
draw::rect pdiff $xl $pb $tall1 $pt
draw::rect pdiff $xl $pk $tall2 $pt
draw::rect pdiff $tall2 $pb $xr $pt

# Contacts sit in the left full-height pfet, in the right one, or in the
# diffusion that runs the cell's width along each rail, as high as the
# stack nfets and the keeper pfet.
set pleft [list $xl $pb $tall1 $pt]
set pright [list $tall2 $pb $xr $pt]
set nrail [list $xl $nb $xn $ns]
set prail [list $xl $pk $xr $pt]

# paint gates; A2 and B2 are pfet only, the keeper's poly is split
draw::gate $gO0 $gate -nfet [list $nb $nt] -pfet [list $pb $pt]
foreach x0 [list $gB0 $gA0] {
    draw::gate $x0 $gate -nfet [list $nb $ns] -pfet [list $pb $pt]
}
foreach x0 [list $gA20 $gB20] {
    draw::gate $x0 $gate -pfet [list $pb $pt]
}
draw::gate $gK0 $kl -nfet [list $nb $nk]
draw::gate $gK0 $kl -pfet [list $pk $pt]

# Place the supply and QN contacts at the rail side of each band, so that
# the li1 lanes below can pass them.
set nlow [expr {$nb + $rule::diff_licon_end}]
set phigh [expr {$pt - $rule::diff_licon_end - $rule::licon_size}]

# strap supplies to the rails
foreach x [list $c1 $c3] {
    draw::licon ndiffc [shape::cut $x $nlow] v -in $nrail -bottom 0
    draw::licon pdiffc [shape::cut $x $phigh] v -in $prail -top $h
}

# li1 lanes: top of the n band, the poly contact row, bottom of the p band
set ln1 $nt
set ln0 [expr {$ln1 - $rule::li_width}]
set lg0 [expr {$nt + $rule::polycont_diff}]
set lg1 [expr {$lg0 + $rule::licon_size}]
set lp0 [expr {$lg1 + $rule::li_licon + $rule::li_space}]
set lp1 [expr {$lp0 + $rule::li_width}]

# Q: output drains, up the left edge, along the p lane to the keeper pad
set qwall [expr {$c0 - $rule::li_licon}]
draw::licon ndiffc [shape::cut $c0 $nlow] h -in $nrail
set q_cuts [shape::cut_column $c0 [expr {$pb + $rule::li_licon}] 2]
set q_column [shape::li_span v {*}$q_cuts]
foreach cut $q_cuts {
    draw::licon pdiffc $cut $q_column -in $pleft
}
draw::rect locali $qwall $nlow [expr {$qwall + $rule::li_width}] $lp1
set qx [expr {$gK0 + $rule::poly_licon}]
draw::rect locali $qwall $lp0 [expr {$qx + $rule::li_width}] $lp1
draw::rect locali $qx $lg0 [expr {$qx + $rule::li_width}] $lp1
set keeper_cut [shape::cut $qx $lg0]
set keeper_pad [shape::stretch [shape::grow $keeper_cut $rule::poly_licon 0] \
                    -bottom [expr {$nk + $rule::gate_past_diff}] \
                    -top [expr {$pk - $rule::gate_past_diff}]]
draw::licon polycont $keeper_cut h -pad $keeper_pad

# QN: output gate pad, n lane over the keeper, up past the keeper's end to
# the stack drains, p lane to the far drain
set ox [expr {$qwall + $rule::li_width + $rule::li_space}]
draw::licon polycont [shape::cut $ox $lg0] v -pad v -bottom $ln0
set qnx [expr {$gK1 - 0.165}]
draw::rect locali $ox $ln0 [expr {$qnx + $rule::li_width}] $ln1
draw::rect locali $qnx $nlow [expr {$qnx + $rule::li_width}] [expr {$phigh + $rule::licon_size}]
draw::licon ndiffc [shape::cut $c2 $nlow] h -in $nrail -left $qnx
draw::licon pdiffc [shape::cut $c2 $phigh] h -in $prail -left $qnx
draw::rect locali $qnx $lp0 [expr {$c4 + $rule::li_width}] $lp1
set qn_cuts [shape::cut_column $c4 [expr {$pb + $rule::diff_licon_end}] 2]
set qn_column [shape::li_span v {*}$qn_cuts]
foreach cut $qn_cuts {
    draw::licon pdiffc $cut $qn_column -in $pright
}

# B: pad left of the B column, down to a lane on the pin track, along to a
# B2 pad beyond the n diffusion
set bx [expr {$gB1 - $rule::poly_licon - $rule::licon_size}]
set lb1 [expr {[row::pin_y 2] + $row::pin_half}]
set lb0 [expr {$lb1 - $rule::li_width}]
draw::licon polycont [shape::cut $bx $lg0] v -pad v -bottom $lb0

# Drop the B2 pad under the A plate so that its corner keeps poly spacing
# to the plate's corner.
set a_plate0 [expr {$lg0 - $rule::poly_licon_end}]
set b2x [expr {$gB20 + $gate / 2.0 - $rule::licon_size / 2.0}]
set b2y [expr {$a_plate0 - 0.18 - $rule::poly_licon_end - $rule::licon_size}]
set b2_cut [shape::cut $b2x $b2y]
draw::rect locali $bx $lb0 [expr {$b2x + $rule::licon_size + $rule::li_licon}] $lb1
draw::licon polycont $b2_cut h -pad v -top $lb1
draw::rect poly $gB20 [expr {$b2y + $rule::licon_size + $rule::poly_licon_end}] $gB21 $pb
lassign [shape::grow $b2_cut $rule::npc_polycont $rule::npc_polycont] npc_x0 npc_y0 npc_x1
draw::hint NPC $npc_x0 $npc_y0 $npc_x1 $row::npc_y0

# A: poly plate from the A column to A2 over the supply contact, its
# landing run right to a pin track
set ax [expr {$gA0 + $rule::poly_licon}]
set a_plate [list $gA0 $a_plate0 $gA21 [expr {$pb - $rule::gate_past_diff}]]
set ka [row::first_pin_track [expr {$ax - $rule::li_licon}]]
set a_right [expr {max($ax + $rule::licon_size + $rule::li_licon,
                       [row::pin_x $ka] + $rule::li_width / 2.0)}]
draw::licon polycont [shape::cut $ax $lg0] h -pad $a_plate -right $a_right

# ports
set kb [row::first_pin_track $bx]
draw::pin A $ka 3 1 input
draw::pin B $kb 2 2 input
draw::pin Q 0 5 3 output
draw::supplies 4
draw::setbox $qnx $lg0 [expr {$qnx + $rule::li_width}] $lg1
label QN c locali
