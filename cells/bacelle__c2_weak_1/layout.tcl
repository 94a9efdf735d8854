# bacelle__c2_weak_1 layout

source [file join [file dirname [info script]] .. .. template draw.tcl]

# device sizes, um
set wn 0.65
set wp 1.00
set kw 0.42
set kl 2.0
set on 0.65
set op 1.00

# gate columns
set gA0 0.40
set gB0 0.76
set gK0 1.25
set gK1 [expr {$gK0 + $kl}]

# Slide the output column right until the Q strap holds a pin track
set shift 0.0
while {1} {
    set strap [expr {$gK1 + 0.60 + $shift}]
    set kq [expr {int(ceil(($strap + 0.05 - $row::pin_x0) / $row::pin_dx - 1e-9))}]
    if {[row::pin_x $kq] + 0.05 <= $strap + 0.17 + 1e-9} {
        break
    }
    set shift [expr {$shift + 0.005}]
}
set gQ0 [expr {$gK1 + 0.34 + $shift}]
foreach g {gA gB gQ} {
    set ${g}1 [expr {[set ${g}0] + 0.15}]
}
set xleft $row::keepout(diff)
set xright [expr {$gQ1 + 0.265}]
set sites [row::sites_for [expr {$xright + $row::keepout(diff)}]]

draw::frame bacelle__c2_weak_1 $sites
set h $row::height
set nb $row::ndiff_y0
set pt $row::pdiff_y1

# diffusion: keeper height through the strip, stacks and output taller
draw::rect ndiff $xleft $nb $xright [expr {$nb + $kw}]
draw::rect ndiff $xleft $nb [expr {$gK0 - 0.075}] [expr {$nb + $wn}]
draw::rect ndiff [expr {$gK1 + 0.075}] $nb $xright [expr {$nb + $on}]
draw::rect pdiff $xleft [expr {$pt - $kw}] $xright $pt
draw::rect pdiff $xleft [expr {$pt - $wp}] [expr {$gK0 - 0.075}] $pt
draw::rect pdiff [expr {$gK1 + 0.075}] [expr {$pt - $op}] $xright $pt

# gates
set pbot [expr {$nb - 0.13}]
set ptop [expr {$pt + 0.13}]
foreach {g x0 x1} [list A $gA0 $gA1 B $gB0 $gB1 K $gK0 $gK1 Q $gQ0 $gQ1] {
    draw::rect poly $x0 $pbot $x1 $ptop
}
draw::rect scnfet $gA0 $nb $gA1 [expr {$nb + $wn}]
draw::rect scnfet $gB0 $nb $gB1 [expr {$nb + $wn}]
draw::rect scnfet $gK0 $nb $gK1 [expr {$nb + $kw}]
draw::rect scnfet $gQ0 $nb $gQ1 [expr {$nb + $on}]
draw::rect scpfet $gA0 [expr {$pt - $wp}] $gA1 $pt
draw::rect scpfet $gB0 [expr {$pt - $wp}] $gB1 $pt
draw::rect scpfet $gK0 [expr {$pt - $kw}] $gK1 $pt
draw::rect scpfet $gQ0 [expr {$pt - $op}] $gQ1 $pt

# diffusion contacts and their li1
set c2 [expr {$gK1 + 0.115}]
set c3 [expr {$gQ1 + 0.055}]
set ntop [expr {$nb + $wn - 0.06}]
set pbotc [expr {$pt - $wp + 0.06}]
set ctop [expr {$pt - 0.06}]
foreach {x y0 y1 layer} [list \
        0.175 [expr {$nb + 0.06}] $ntop ndiffc \
        0.965 [expr {$nb + 0.06}] $ntop ndiffc \
        $c3 [expr {$nb + 0.06}] [expr {$nb + $on - 0.06}] ndiffc \
        0.175 $pbotc $ctop pdiffc \
        0.965 $pbotc $ctop pdiffc \
        $c3 [expr {$pt - $op + 0.06}] $ctop pdiffc] {
    draw::rect $layer $x $y0 [expr {$x + 0.17}] $y1
    draw::rect locali [expr {$x - 0.08}] $y0 [expr {$x + 0.25}] $y1
}

# The output source contacts sit between the QN pad and the Q run, so
# their li1 overlaps them on the rail side only and they stay short.
draw::rect ndiffc $c2 [expr {$nb + 0.06}] [expr {$c2 + 0.17}] 0.745
draw::rect locali $c2 0 [expr {$c2 + 0.17}] 0.825
draw::rect pdiffc $c2 1.915 [expr {$c2 + 0.17}] $ctop
draw::rect locali $c2 1.835 [expr {$c2 + 0.17}] $h

# supply straps to the rails
draw::rect locali 0.095 0 0.425 [expr {$nb + 0.06}]
draw::rect locali 0.095 $ctop 0.425 $h

# input pads
draw::rect poly 0.15 0.995 0.55 1.325
draw::rect polycont 0.20 1.075 0.37 1.245
draw::rect locali 0.12 1.075 0.45 1.245
draw::rect poly 0.76 0.995 1.03 1.325
draw::rect polycont 0.81 1.075 0.98 1.245
draw::rect locali 0.73 1.075 1.235 1.245

# QN: stack drains over the keeper gate to the output gate pad
set qnx [expr {$gK1 + 0.26}]
draw::rect locali 0.885 0.655 1.575 $ntop
draw::rect locali 0.885 1.545 1.575 1.715
draw::rect locali 1.405 0.655 1.575 1.715
draw::rect locali 1.405 1.075 [expr {$qnx + 0.17}] 1.245
draw::rect poly [expr {$gK1 + 0.21}] 0.995 $gQ1 1.325
draw::rect polycont $qnx 1.075 [expr {$qnx + 0.17}] 1.245
draw::rect locali $qnx 0.995 [expr {$qnx + 0.17}] 1.325

# Q: output drains, keeper gate pad
draw::rect polycont 1.825 1.495 1.995 1.665
draw::rect locali 1.745 1.495 [expr {$c3 + 0.25}] 1.665
draw::rect locali [expr {$c3 + 0.055}] [expr {$nb + 0.06}] [expr {$c3 + 0.225}] $ctop
draw::hint NPC 1.725 1.345 2.095 1.765

# ports
draw::pin A 0 3 1 input
draw::pin B 2 3 2 input
draw::pin Q $kq 3 3 output
draw::supplies 4
draw::setbox $qnx 1.11 [expr {$qnx + 0.17}] 1.21
label QN c locali
