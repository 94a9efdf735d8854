# bacelle__c2_conv_2 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um
set gate 0.15
set wn 0.36
set wp 0.42
set on 0.65
set op 0.675

# The core strip holds the folded stack and the staticizer. Nodes and gates
# alternate as QN, B, NMID, A, VGND, A, NMID, B, QN, Q, x, A2, VGND, B2, x on
# both sides. The output pair stands in its own strip on the right, VGND,
# OUT, Q, OUT, VGND, with its Q gap under the Q pin track.
set core_gaps {0.265 0.28 0.28 0.28 0.28 0.34 0.28 0.265}
set core_names {B A A1 B1 QG A2 B2}
set out_gaps {0.265 0.28 0.265}
set out_names {OUT OUT1}
set q_track 9

set xleft [expr {$row::keepout(diff)}]
set core_right [shape::columns $xleft $core_gaps $core_names $gate g0 g1]

# Place the output strip so that the middle of its Q gap lies on the pin track
set q_mid [row::pin_x $q_track]
set out_left [expr {$q_mid - [lindex $out_gaps 1] / 2.0 - $gate - [lindex $out_gaps 0]}]
set out_right [shape::columns $out_left $out_gaps $out_names $gate g0 g1]
if {$out_left - $core_right < $rule::diff_space - $shape::slack} {
    error "the output strip is [expr {$out_left - $core_right}] um from the core strip"
}
set sites [row::sites_for [expr {$out_right + $row::keepout(diff)}]]

draw::frame bacelle__c2_conv_2 $sites
set h $row::height

# vertical levels of the diffusions
set nb $row::ndiff_y0
set nt [expr {$nb + $wn}]
set ntout [expr {$nb + $on}]
set pt_out $row::pdiff_y1
set pb_out [expr {$pt_out - $op}]

# B joins B1 and B2 on a poly bar above the pfets, so the core pfets end low
# enough for the bar to keep poly spacing to the other gate ends.
set bar1 [expr {$h - $row::keepout(poly)}]
set bar0 [expr {$bar1 - $gate}]
set pt [expr {$bar0 - $rule::poly_space - $rule::gate_past_diff}]
set pb [expr {$pt - $wp}]

# Diffusion contacts. A contact whose li1 runs past its cut keeps li1
# spacing to the rail. The VGND ones between gates sit lowest, so that the
# NMID wire clears them; the diffusion runs on beside them, so licon.5a is
# their only enclosure rule across the band.
set nc0 [expr {$row::li1_rail / 2.0 + $rule::li_space + $rule::li_licon}]
set nc_ground [expr {$nb + $rule::diff_licon}]
set nc_out [expr {$nb + $rule::diff_licon_end}]
set pc1 [expr {$pt - $rule::diff_licon_end}]
set pc0 [expr {$pc1 - $rule::licon_size}]
set pc_out1 [expr {$pt_out - $rule::diff_licon_end}]
set pc_out0 [expr {$pc_out1 - $rule::licon_size}]

# mcons on the n contacts stay clear of the VGND rail by met1 spacing
set nm0 [expr {$row::met1_rail / 2.0 + $rule::met1_space + $rule::met1_mcon_end}]
set nm1 [expr {$nm0 + $rule::mcon_size}]
set n_top [expr {$nm1}]

# li1 levels between the diffusions: the NMID wire, the A wire, then the
# gate contacts of B, A and Q
set nmid0 [expr {$nc_ground + $rule::licon_size + $rule::li_space}]
set nmid1 [expr {$nmid0 + $rule::li_width}]
set awire0 [expr {$nmid1 + $rule::li_space}]
set awire1 [expr {$awire0 + $rule::li_width}]
set gc0 [expr {$awire1 + $rule::li_space}]
set gc1 [expr {$gc0 + $rule::licon_size}]
if {$pb - $gc1 < $rule::polycont_pdiff - $shape::slack} {
    error "the gate contacts are [expr {$pb - $gc1}] um from the pfets (licon.9, psdm.5a)"
}
set a2c0 [expr {$nt + $rule::polycont_diff}]
set a2c1 [expr {$a2c0 + $rule::licon_size}]

# met1 levels: the QN wire above the x wire, the Q wire above it
set xw1 [expr {$nm1 + $rule::met1_mcon}]
set qnw0 [expr {$xw1 + $rule::met1_space}]
set qnm0 [expr {$qnw0 + $rule::met1_mcon}]
set qnm1 [expr {$qnm0 + $rule::mcon_size}]
set qnw1 [expr {$qnm1 + $rule::met1_mcon}]

# diffusions
draw::rect ndiff $xleft $nb $core_right $nt
draw::rect pdiff $xleft $pb $core_right $pt
draw::rect ndiff $out_left $nb $out_right $ntout
draw::rect pdiff $out_left $pb_out $out_right $pt_out
set nband [list $xleft $nb $core_right $nt]
set pband [list $xleft $pb $core_right $pt]
set nout [list $out_left $nb $out_right $ntout]
set pout [list $out_left $pb_out $out_right $pt_out]

# gates; the B columns rise to the bar
foreach name $core_names {
    if {$name in {B B1 B2}} {
        draw::gate $g0($name) $gate -nfet [list $nb $nt] -pfet [list $pb $pt] -top $bar1
    } else {
        draw::gate $g0($name) $gate -nfet [list $nb $nt] -pfet [list $pb $pt]
    }
}
foreach name $out_names {
    draw::gate $g0($name) $gate -nfet [list $nb $ntout] -pfet [list $pb_out $pt_out]
}
draw::rect poly $g0(B) $bar0 $g1(B2) $bar1

# join the output gates across the Q gap
set out_bar0 [expr {($ntout + $pb_out) / 2.0 - $gate / 2.0}]
draw::rect poly $g0(OUT) $out_bar0 $g1(OUT1) [expr {$out_bar0 + $gate}]

# contact columns: the middle of every gap, the ends one enclosure in
proc gap_contact {left right} {
    return [expr {($left + $right) / 2.0 - $rule::licon_size / 2.0}]
}
set column(QN_end) [expr {$xleft + $rule::diff_licon}]
set column(NMID) [gap_contact $g1(B) $g0(A)]
set column(VGND) [gap_contact $g1(A) $g0(A1)]
set column(NMID1) [gap_contact $g1(A1) $g0(B1)]
set column(QN) [gap_contact $g1(B1) $g0(QG)]
set column(x) [gap_contact $g1(QG) $g0(A2)]
set column(VGND1) [gap_contact $g1(A2) $g0(B2)]
set column(x_end) [expr {$core_right - $rule::diff_licon - $rule::licon_size}]
set column(out_left) [expr {$out_left + $rule::diff_licon}]
set column(Q) [gap_contact $g1(OUT) $g0(OUT1)]
set column(out_right) [expr {$out_right - $rule::diff_licon - $rule::licon_size}]

# supply contacts to the rails
foreach name {VGND VGND1} {
    draw::licon ndiffc [shape::cut $column($name) $nc_ground] h -in $nband -bottom 0
    draw::licon pdiffc [shape::cut $column($name) $pc0] h -in $pband -top $h
}
foreach name {out_left out_right} {
    draw::licon ndiffc [shape::cut $column($name) $nc_out] v -in $nout -bottom 0
    draw::licon pdiffc [shape::cut $column($name) $pc_out0] v -in $pout -top $h
}

# NMID contacts joined on li1 over the VGND contact
foreach name {NMID NMID1} {
    draw::licon ndiffc [shape::cut $column($name) $nc0] v -in $nband -top $nmid1
}
draw::rect locali $column(NMID) $nmid0 [expr {$column(NMID1) + $rule::licon_size}] $nmid1

# p side of the stack and the staticizer, and QN, x and y: mcons on every contact
foreach name {QN_end NMID NMID1 QN x x_end} {
    set cut [shape::cut $column($name) $pc0]
    draw::licon pdiffc $cut v -in $pband
    set via($name,p) [shape::via $column($name) $pc0]
}
foreach name {QN_end QN x x_end} {
    draw::licon ndiffc [shape::cut $column($name) $nc0] v -in $nband -top $n_top
    set via($name,n) [shape::via $column($name) $nm0]
}

# PMID, x and y wires on met1
foreach {first second side} {NMID NMID1 p x x_end n x x_end p} {
    draw::mcon $via($first,$side) h
    draw::mcon $via($second,$side) h
    draw::shapes [list [list metal1 {*}[shape::met1_span h $via($first,$side) $via($second,$side)]]]
}

# QN: both contact pairs on met1, joined by a wire to the output gate
foreach name {QN_end QN} {
    draw::mcon $via($name,n) v
    draw::mcon $via($name,p) v
    draw::shapes [list [list metal1 {*}[shape::met1_span v $via($name,n) $via($name,p)]]]
}

# Output gate contact on a flag into the left end gap, its li1 clear of the Q drains
set out_flag [expr {$column(Q) - $rule::li_space - $rule::li_licon - $rule::licon_size}]
set out_cut [shape::cut $out_flag [expr {$ntout + $rule::polycont_diff}]]
draw::licon polycont $out_cut [shape::stretch [shape::around $out_cut h 0 $rule::li_licon] -bottom $qnm0] \
    -pad [shape::stretch [shape::around $out_cut h $rule::poly_licon $rule::poly_licon_end] -right $g1(OUT)]
set out_via [shape::via $out_flag $qnm0]
draw::mcon $out_via h
set qn_left [expr {$column(QN_end) + $rule::mcon_size / 2.0 - $rule::met1_width / 2.0}]
draw::rect metal1 [expr {$column(QN_end) - $rule::met1_mcon}] $qnw0 [lindex [shape::grow $out_via $rule::met1_mcon_end 0] 2] $qnw1

# Q drains on li1, two cuts a side, with the wire to the staticizer gate on met1
set q_ncuts [shape::cut_column $column(Q) $nc0 2]
set q_pcuts [shape::cut_column $column(Q) [expr {$pc_out1 - 2 * $rule::licon_size - $rule::licon_space}] 2]
set q_column [shape::li_span v {*}$q_ncuts {*}$q_pcuts]
foreach cut $q_ncuts {
    draw::licon ndiffc $cut $q_column -in $nout
}
foreach cut $q_pcuts {
    draw::licon pdiffc $cut $q_column -in $pout
}

# Q gate contact on a flag into the x gap, with its mcon clear of the QN wire
set q_flag [expr {$g0(QG) + $rule::poly_licon}]
set q_cut [shape::cut $q_flag $gc0]
set q_gate_via [shape::via [expr {$column(QN) + $rule::mcon_size + $rule::met1_mcon + $rule::met1_space + $rule::met1_mcon_end}] $gc0]
draw::licon polycont $q_cut [shape::stretch [shape::around $q_cut h 0 $rule::li_licon] -right [lindex $q_gate_via 2]] \
    -pad v
set q_out_via [shape::via $column(Q) $gc0]
draw::mcon $q_gate_via v
draw::mcon $q_out_via v
draw::shapes [list [list metal1 {*}[shape::met1_span h $q_gate_via $q_out_via]]]

# A and A1 join on a poly bar across the VGND gap, with the A pin on its
# contact; the li1 wire below runs on to the A2 gate contact.
set a_cut [shape::cut $column(VGND) $gc0]
set pin_top [expr {[row::pin_y 4] + $row::pin_half}]
set a_land [shape::stretch [shape::around $a_cut h 0 $rule::li_licon] -bottom $awire0 -top $pin_top]
draw::licon polycont $a_cut $a_land \
    -pad [shape::stretch [shape::around $a_cut h $rule::poly_licon $rule::poly_licon_end] \
              -left $g0(A) -right $g1(A1)]
set a2_cut [shape::cut [expr {($g0(A2) + $g1(A2)) / 2.0 - $rule::licon_size / 2.0}] $a2c0]
draw::licon polycont $a2_cut [shape::stretch [shape::around $a2_cut h 0 $rule::li_licon] -top $awire1] -pad v
draw::rect locali [lindex $a_land 0] $awire0 [lindex [shape::around $a2_cut h 0 $rule::li_licon] 2] $awire1

# B contact on its first column, the B pin beside it
set b_cut [shape::cut [expr {($g0(B) + $g1(B)) / 2.0 - $rule::licon_size / 2.0}] $gc0]
draw::licon polycont $b_cut [shape::stretch [shape::around $b_cut h 0 $rule::li_licon] \
                                 -right [expr {[row::pin_x 1] + $row::pin_half}] -top $pin_top] -pad v

# Cover the gate contacts between the diffusions with one NPC shape
set npc0 [expr {$a2c0 - $rule::npc_polycont}]
set npc1 [expr {$gc1 + $rule::npc_polycont}]
draw::hint NPC 0 $npc0 $core_right $npc1

# ports
draw::pin A 2 4 1 input
draw::pin B 1 4 2 input
draw::pin Q $q_track 3 3 output
draw::supplies 4
draw::setbox {*}[shape::cut $column(QN) $nc0]
label QN c locali
