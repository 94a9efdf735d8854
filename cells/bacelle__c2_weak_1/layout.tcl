# bacelle__c2_weak_1 layout

# keeper gate length, um
set kl 1.70

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device widths, um: stack and output nfets, keeper pair
set wn 0.65
set wk 0.42

# contact to gate, contact width, uncontacted gate spacing
set cg 0.055
set lc 0.17
set gg 0.21

# diffusion bands; the keepers sit against the rails
set nb $row::ndiff_y0
set nt [expr {$nb + $wn}]
set nk [expr {$nb + $wk}]
set pb $row::pdiff_y0
set pt $row::pdiff_y1
set pk [expr {$pt - $wk}]

# Place columns: Q, output, supply, keeper, QN, B, A, supply, A2, B2, QN.
# The full-height diffusion on each side of the keeper ends 0.25 past the
# neighbouring gate, and the keeper's poly stays 0.075 clear of it.
set xl $row::keepout(diff)
set c0 [expr {$xl + 0.04}]
set gO0 [expr {$c0 + $lc + $cg}]
set c1 [expr {$gO0 + 0.15 + $cg}]
set tall1 [expr {$gO0 + 0.15 + 0.25}]
set gK0 [expr {$tall1 + 0.075}]
set gK1 [expr {$gK0 + $kl}]
set tall2 [expr {$gK1 + 0.075}]
set gB0 [expr {$tall2 + 0.25}]
set c2 [expr {$gB0 - $cg - $lc}]
set gA0 [expr {$gB0 + 0.15 + $gg}]
set c3 [expr {$gA0 + 0.15 + $cg}]
set gA20 [expr {$c3 + $lc + $cg}]
set gB20 [expr {$gA20 + 0.15 + $gg}]
set c4 [expr {$gB20 + 0.15 + $cg}]
set xn [expr {$c3 + $lc + 0.04}]
set xr [expr {$c4 + $lc + 0.04}]
foreach g {gO gB gA gA2 gB2} {
    set ${g}1 [expr {[set ${g}0] + 0.15}]
}
set sites [row::sites_for [expr {$xr + $row::keepout(diff)}]]

draw::frame bacelle__c2_weak_1 $sites
set h $row::height

# paint diffusion
draw::rect ndiff $xl $nb $tall1 $nt
draw::rect ndiff $xl $nb $tall2 $nk
draw::rect ndiff $tall2 $nb $xn $nt
draw::rect pdiff $xl $pb $tall1 $pt
draw::rect pdiff $xl $pk $tall2 $pt
draw::rect pdiff $tall2 $pb $xr $pt

# paint gates; A2 and B2 are pfet only
set ybot [expr {$nb - 0.13}]
set ytop [expr {$pt + 0.13}]
foreach {x0 x1} [list $gO0 $gO1 $gB0 $gB1 $gA0 $gA1] {
    draw::rect poly $x0 $ybot $x1 $ytop
    draw::rect scnfet $x0 $nb $x1 $nt
    draw::rect scpfet $x0 $pb $x1 $pt
}
foreach {x0 x1} [list $gA20 $gA21 $gB20 $gB21] {
    draw::rect poly $x0 [expr {$pb - 0.13}] $x1 $ytop
    draw::rect scpfet $x0 $pb $x1 $pt
}
draw::rect poly $gK0 $ybot $gK1 [expr {$nk + 0.13}]
draw::rect poly $gK0 [expr {$pk - 0.13}] $gK1 $ytop
draw::rect scnfet $gK0 $nb $gK1 $nk
draw::rect scpfet $gK0 $pk $gK1 $pt

# Place the supply and QN contacts at the rail side of each band, so that
# the li1 lanes below can pass them.
proc contact {layer x y0} {
    draw::rect $layer $x $y0 [expr {$x + 0.17}] [expr {$y0 + 0.17}]
}
set nlow [expr {$nb + 0.06}]
set phigh [expr {$pt - 0.06}]
contact ndiffc $c0 $nlow
contact pdiffc $c0 [expr {$pb + 0.08}]
contact pdiffc $c0 [expr {$pb + 0.42}]
foreach x [list $c1 $c2 $c3] {
    contact ndiffc $x $nlow
    contact pdiffc $x [expr {$phigh - 0.17}]
}
contact pdiffc $c4 [expr {$pb + 0.06}]
contact pdiffc $c4 [expr {$pb + 0.40}]

# strap supplies to the rails
foreach x [list $c1 $c3] {
    draw::rect locali $x 0 [expr {$x + 0.17}] [expr {$nlow + 0.25}]
    draw::rect locali $x [expr {$phigh - 0.25}] [expr {$x + 0.17}] $h
}

# li1 lanes: top of the n band, the poly contact row, bottom of the p band
set ln1 $nt
set ln0 [expr {$ln1 - 0.17}]
set lg0 [expr {$nt + 0.19}]
set lg1 [expr {$lg0 + 0.17}]
set lp0 [expr {$lg1 + 0.08 + 0.17}]
set lp1 [expr {$lp0 + 0.17}]

# Q: output drains, up the left edge, along the p lane to the keeper pad
set qwall [expr {$c0 - 0.08}]
draw::rect locali $qwall $nlow [expr {$c0 + 0.25}] [expr {$nlow + 0.17}]
draw::rect locali $c0 $pb [expr {$c0 + 0.17}] [expr {$pb + 0.67}]
draw::rect locali $qwall $nlow [expr {$qwall + 0.17}] $lp1
set qx [expr {$gK0 + 0.05}]
draw::rect locali $qwall $lp0 [expr {$qx + 0.17}] $lp1
draw::rect locali $qx $lg0 [expr {$qx + 0.17}] $lp1
draw::rect locali [expr {$qx - 0.08}] $lg0 [expr {$qx + 0.25}] $lg1
draw::rect poly $gK0 [expr {$nk + 0.13}] [expr {$qx + 0.22}] [expr {$pk - 0.13}]
draw::rect polycont $qx $lg0 [expr {$qx + 0.17}] $lg1

# QN: output gate pad, n lane over the keeper, up past the keeper's end to
# the stack drains, p lane to the far drain
set ox [expr {$qwall + 0.17 + 0.17}]
draw::rect poly [expr {$ox - 0.05}] [expr {$lg0 - 0.08}] [expr {$ox + 0.22}] [expr {$lg1 + 0.08}]
draw::rect polycont $ox $lg0 [expr {$ox + 0.17}] $lg1
draw::rect locali $ox $ln0 [expr {$ox + 0.17}] [expr {$lg1 + 0.08}]
set qnx [expr {$gK1 - 0.165}]
draw::rect locali $ox $ln0 [expr {$qnx + 0.17}] $ln1
draw::rect locali $qnx $nlow [expr {$qnx + 0.17}] $phigh
draw::rect locali $qnx $nlow [expr {$c2 + 0.25}] [expr {$nlow + 0.17}]
draw::rect locali $qnx [expr {$phigh - 0.17}] [expr {$c2 + 0.25}] $phigh
draw::rect locali $qnx $lp0 [expr {$c4 + 0.17}] $lp1
draw::rect locali $c4 [expr {$pb - 0.02}] [expr {$c4 + 0.17}] [expr {$pb + 0.65}]

# B: pad left of the B column, down to a lane on the pin track, along to a
# B2 pad beyond the n diffusion
set bx [expr {$gB1 - 0.22}]
draw::rect poly [expr {$bx - 0.05}] [expr {$lg0 - 0.08}] $gB1 [expr {$lg1 + 0.08}]
draw::rect polycont $bx $lg0 [expr {$bx + 0.17}] $lg1
set lb1 [expr {[row::pin_y 2] + 0.05}]
set lb0 [expr {$lb1 - 0.17}]
draw::rect locali $bx $lb0 [expr {$bx + 0.17}] [expr {$lg1 + 0.08}]

# Drop the B2 pad so that its corner keeps 0.21 from the A plate.
set b2x [expr {$gB20 - 0.01}]
set b2y [expr {$lg0 - 0.08 - 0.18 - 0.25}]
draw::rect locali $bx $lb0 [expr {$b2x + 0.25}] $lb1
draw::rect locali [expr {$b2x - 0.08}] $b2y [expr {$b2x + 0.25}] $lb1
draw::rect poly [expr {$b2x - 0.05}] [expr {$b2y - 0.08}] [expr {$b2x + 0.22}] [expr {$b2y + 0.25}]
draw::rect poly $gB20 [expr {$b2y + 0.25}] $gB21 $pb
draw::rect polycont $b2x $b2y [expr {$b2x + 0.17}] [expr {$b2y + 0.17}]
draw::hint NPC [expr {$b2x - 0.1}] [expr {$b2y - 0.1}] [expr {$b2x + 0.27}] $row::npc_y0

# A: poly plate from the A column to A2 over the supply contact
set ax [expr {$gA0 + 0.05}]
draw::rect poly $gA0 [expr {$lg0 - 0.08}] $gA21 [expr {$pb - 0.13}]
draw::rect polycont $ax $lg0 [expr {$ax + 0.17}] $lg1
set ka [expr {int(ceil(($ax - 0.08 + 0.05 - $row::pin_x0) / $row::pin_dx - 1e-9))}]
draw::rect locali [expr {$ax - 0.08}] $lg0 [expr {max($ax + 0.25, [row::pin_x $ka] + 0.085)}] $lg1

# ports
set kb [expr {int(ceil(($bx + 0.05 - $row::pin_x0) / $row::pin_dx - 1e-9))}]
draw::pin A $ka 3 1 input
draw::pin B $kb 2 2 input
draw::pin Q 0 5 3 output
draw::supplies 4
draw::setbox $qnx $lg0 [expr {$qnx + 0.17}] $lg1
label QN c locali
