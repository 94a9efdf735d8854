# bacelle__c2_conv_1 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um
set gate 0.15
set wn 0.42
set wp 0.42
set on 0.65
set op 0.675

# Diffusion gaps between gate columns, left to right. Nodes and gates
# alternate as x, A2, VGND, A, m, B, QN, Q, x, B2, VGND, OUT, Q on both
# sides. The gaps right of B and Q hold a poly flag with its contact, and the
# gap before the output column lets the taller diffusion clear the B2 poly.
set gaps {0.265 0.28 0.21 0.35 0.33 0.325 0.265}
set names {A2 A B QG B2 OUT}

set x [expr {$row::keepout(diff)}]
set xleft $x
foreach gap [lrange $gaps 0 end-1] name $names {
    set x [expr {$x + $gap}]
    set g0($name) $x
    set g1($name) [expr {$x + $gate}]
    set x $g1($name)
}
set xright [expr {$x + [lindex $gaps end]}]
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
set pt [expr {$bar0 - 0.21 - 0.13}]
set pb [expr {$pt - $wp}]

set nc0 [expr {$nb + 0.06}]
set nc1 [expr {$nc0 + 0.17}]
set pc1 [expr {$pt - 0.06}]
set pc0 [expr {$pc1 - 0.17}]

# The QN mcon keeps met1 spacing to the VGND rail. The x wire, the gate
# contacts and the y wire stack above it at li1 spacing.
set qnm0 [expr {$row::met1_rail / 2.0 + 0.14 + 0.03}]
set qnm1 [expr {$qnm0 + 0.17}]
set xw0 [expr {$qnm1 + 0.17}]
set xw1 [expr {$xw0 + 0.17}]
set tap0 [expr {$xw1 + 0.17}]
set tap1 [expr {$tap0 + 0.17}]
set yw1 [expr {$pc0 - 0.17}]
set yw0 [expr {$yw1 - 0.17}]

# output gate contact between the output diffusions
set op0 [expr {$ntout + 0.19}]
set op1 [expr {$op0 + 0.17}]
set qlow1 [expr {$op0 - 0.08 - 0.17}]
set qlow0 [expr {$qlow1 - 0.17}]
set qhigh0 [expr {$op1 + 0.08 + 0.17}]
set qhigh1 [expr {$qhigh0 + 0.17}]

# diffusion at inner height, then at output height from the output column's gap
set step [expr {$g1(B2) + 0.075}]
draw::rect ndiff $xleft $nb $step $nt
draw::rect ndiff $step $nb $xright $ntout
draw::rect pdiff $xleft $pb $step $pt
draw::rect pdiff $step $pb_out $xright $pt_out

# gates
foreach name $names {
    if {$name eq "OUT"} {
        draw::rect poly $g0($name) [expr {$nb - 0.13}] $g1($name) [expr {$pt_out + 0.13}]
        draw::rect scnfet $g0($name) $nb $g1($name) $ntout
        draw::rect scpfet $g0($name) $pb_out $g1($name) $pt_out
    } else {
        draw::rect poly $g0($name) [expr {$nb - 0.13}] $g1($name) [expr {$pt + 0.13}]
        draw::rect scnfet $g0($name) $nb $g1($name) $nt
        draw::rect scpfet $g0($name) $pb $g1($name) $pt
    }
}

# join B to B2 over the top
draw::rect poly $g0(B) $pt $g1(B) $bar1
draw::rect poly $g0(B2) $pt $g1(B2) $bar1
draw::rect poly $g0(B) $bar0 $g1(B2) $bar1

# join A to A2 across the VGND gap
set ca [expr {($g1(A2) + $g0(A)) / 2.0 - 0.085}]
draw::rect poly $g0(A2) [expr {$tap0 - 0.05}] $g1(A) [expr {$tap1 + 0.05}]
draw::rect polycont $ca $tap0 [expr {$ca + 0.17}] $tap1
draw::rect locali [expr {$ca - 0.08}] $tap0 [expr {$ca + 0.25}] $tap1

# flag B and Q into the gaps on their right
foreach name {B QG} {
    set c [expr {$g1($name) - 0.10}]
    set flag($name) $c
    draw::rect poly $g0($name) [expr {$tap0 - 0.08}] [expr {$g1($name) + 0.12}] [expr {$tap1 + 0.08}]
    draw::rect polycont $c $tap0 [expr {$c + 0.17}] $tap1
}
draw::rect locali [expr {[row::pin_x 2] - 0.05}] $tap0 [expr {$flag(B) + 0.25}] $tap1

# output gate contact, QN
set co [expr {($g0(OUT) + $g1(OUT)) / 2.0 - 0.085}]
draw::rect poly [expr {$g0(OUT) - 0.06}] [expr {$op0 - 0.08}] [expr {$g1(OUT) + 0.06}] [expr {$op1 + 0.08}]
draw::rect polycont $co $op0 [expr {$co + 0.17}] $op1
draw::rect locali $co [expr {$op0 - 0.08}] [expr {$co + 0.17}] [expr {$op1 + 0.08}]
draw::rect viali $co $op0 [expr {$co + 0.17}] $op1

# diffusion contact columns
set c0 [expr {$xleft + 0.04}]
set c1 [expr {($g1(A2) + $g0(A)) / 2.0 - 0.085}]
set c3 [expr {$g1(B) + 0.055}]
set c4 [expr {$g1(QG) + 0.055}]
set c5 [expr {$g0(OUT) - 0.225}]
set c6 [expr {$g1(OUT) + 0.055}]

# join the x contacts over the VGND contact
draw::rect ndiffc $c0 $nc0 [expr {$c0 + 0.17}] $nc1
draw::rect locali [expr {$c0 - 0.08}] $nc0 [expr {$c0 + 0.25}] $nc1
draw::rect ndiffc $c4 $nc0 [expr {$c4 + 0.17}] $nc1
draw::rect locali [expr {$c4 - 0.08}] $nc0 [expr {$c4 + 0.25}] $nc1
draw::rect locali $c0 $nc0 [expr {$c0 + 0.17}] $xw1
draw::rect locali $c4 $nc0 [expr {$c4 + 0.17}] $xw1
draw::rect locali $c0 $xw0 [expr {$c4 + 0.17}] $xw1

# join the y contacts under the VPWR contact
draw::rect pdiffc $c0 $pc0 [expr {$c0 + 0.17}] $pc1
draw::rect pdiffc $c4 $pc0 [expr {$c4 + 0.17}] $pc1
draw::rect locali $c0 $yw0 [expr {$c0 + 0.17}] [expr {$pc1 + 0.08}]
draw::rect locali $c4 $yw0 [expr {$c4 + 0.17}] [expr {$pc1 + 0.08}]
draw::rect locali $c0 $yw0 [expr {$c4 + 0.17}] $yw1

# VGND and VPWR contacts
draw::rect ndiffc $c1 $nc0 [expr {$c1 + 0.17}] $nc1
draw::rect locali $c1 0 [expr {$c1 + 0.17}] [expr {$nc1 + 0.08}]
draw::rect pdiffc $c1 $pc0 [expr {$c1 + 0.17}] $pc1
draw::rect locali [expr {$c1 - 0.08}] $pc0 [expr {$c1 + 0.25}] $h
draw::rect ndiffc $c5 $nc0 [expr {$c5 + 0.17}] $nc1
draw::rect locali [expr {$c5 - 0.08}] 0 [expr {$c5 + 0.25}] $nc1
draw::rect pdiffc $c5 $pc0 [expr {$c5 + 0.17}] $pc1
draw::rect locali [expr {$c5 - 0.08}] $pc0 [expr {$c5 + 0.25}] $h

# strap the QN contacts to the output gate on met1
draw::rect ndiffc $c3 $nc0 [expr {$c3 + 0.17}] $nc1
draw::rect pdiffc $c3 $pc0 [expr {$c3 + 0.17}] $pc1
draw::rect locali [expr {$c3 - 0.08}] $nc0 [expr {$c3 + 0.25}] $qnm1
draw::rect locali [expr {$c3 - 0.08}] $pc0 [expr {$c3 + 0.25}] $pc1
set cm [expr {$c3 + 0.08}]
draw::rect viali $cm $qnm0 [expr {$cm + 0.17}] $qnm1
draw::rect viali $cm $pc0 [expr {$cm + 0.17}] $pc1
draw::rect metal1 [expr {$cm - 0.06}] [expr {$qnm0 - 0.03}] [expr {$cm + 0.23}] [expr {$qnm1 + 0.03}]
draw::rect metal1 [expr {$cm - 0.06}] [expr {$pc0 - 0.03}] [expr {$cm + 0.23}] [expr {$pc1 + 0.03}]

# Keep the strap narrow and to the right, so that a router via on the B pin
# still has met1 spacing to it.
draw::rect metal1 [expr {$cm + 0.06}] [expr {$qnm0 - 0.03}] [expr {$cm + 0.20}] [expr {$pc1 + 0.03}]
draw::rect metal1 [expr {$cm + 0.06}] [expr {$op0 - 0.03}] [expr {$co + 0.23}] [expr {$op1 + 0.03}]

# run Q from its gate flag below and above the output gate contact
set qv [expr {$g0(OUT) - 0.35}]
draw::rect locali [expr {$flag(QG) - 0.08}] $tap0 [expr {$qv + 0.17}] $tap1
draw::rect locali $qv $qlow0 [expr {$qv + 0.17}] $qhigh1
draw::rect locali $qv $qlow0 [expr {$c6 + 0.25}] $qlow1
draw::rect locali $qv $qhigh0 [expr {$c6 + 0.25}] $qhigh1
draw::rect ndiffc $c6 [expr {$ntout - 0.08 - 0.17}] [expr {$c6 + 0.17}] [expr {$ntout - 0.08}]
draw::rect locali [expr {$c6 - 0.08}] [expr {$ntout - 0.08 - 0.17}] [expr {$c6 + 0.25}] $qlow1
draw::rect pdiffc $c6 [expr {$qhigh0 + 0.085}] [expr {$c6 + 0.17}] [expr {$qhigh0 + 0.255}]
draw::rect pdiffc $c6 [expr {$qhigh0 + 0.425}] [expr {$c6 + 0.17}] [expr {$qhigh0 + 0.595}]
draw::rect locali $c6 $qhigh0 [expr {$c6 + 0.25}] [expr {$qhigh0 + 0.675}]

# Cover the three gate contacts above the NPC band with one shape, because
# separate ones would leave notches narrower than the NPC spacing.
draw::hint NPC [expr {$ca - 0.1}] $row::npc_y0 [expr {$flag(QG) + 0.27}] [expr {$tap1 + 0.1}]

# ports
draw::pin A 1 3 1 input
draw::pin B 2 3 2 input
draw::pin Q 6 5 3 output
draw::supplies 4
draw::setbox $co $op0 [expr {$co + 0.17}] $op1
label QN c locali
