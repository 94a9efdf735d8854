# Row template, rule values and drawing helper tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root template draw.tcl]

# Round every number of a rectangle list to the drawing grid
proc rounded {rects} {
    set result {}
    foreach item $rects {
        set out {}
        foreach word $item {
            if {[string is double -strict $word]} {
                set word [format %.3f $word]
            }
            lappend out $word
        }
        lappend result $out
    }
    return $result
}

# Box around a cut at 1 1 with the given margins left, bottom, right, top
proc around_cut {left bottom right top {size 0.17}} {
    set x1 [expr {1 + $size}]
    return [list [expr {1 - $left}] [expr {1 - $bottom}] [expr {$x1 + $right}] [expr {$x1 + $top}]]
}

set cut [shape::cut 1 1]
set diffusion {0 0 3 3}

# rule values
test rules-numbers {every rule value is a positive number and a rule:: variable} {
    set bad {}
    dict for {name value} $rule::ruleset {
        if {![string is double -strict $value] || $value <= 0 || [set rule::$name] != $value} {
            lappend bad $name
        }
    }
    list [expr {[dict size $rule::ruleset] > 0}] $bad
} {1 {}}

test rules-keepout {side keepouts are half the spacing rules} {
    list $row::keepout(diff) $row::keepout(poly) $row::keepout(li1) $row::keepout(mcon) \
        $row::keepout(met1) $row::keepout(npc) $row::keepout(pfet_gate)
} {0.135 0.105 0.085 0.095 0.07 0.135 0.18}

test row-procedures {row procedures keep their values} {
    list [format %.3f [row::width 3]] [row::sites_for 1.38] [row::sites_for 1.381] \
        [format %.3f [row::pin_x 2]] [row::first_pin_track 0.18] [row::first_pin_track 0.181]
} {1.380 3 4 1.150 0 1}

# boxes
test box-inverted {an inverted box is refused} -body {
    shape::box 1 1 0.5 2
} -returnCodes error -match glob -result {*empty or inverted*}

test box-garbled {a box corner that is no number is refused} -body {
    shape::box 1 1 2 2um
} -returnCodes error -match glob -result {*not a number*}

test box-short {a box of three numbers is refused} -body {
    shape::box 1 1 2
} -returnCodes error -match glob -result {*needs x0 y0 x1 y1*}

test stretch-out {an edge moves out} {
    rounded [list [shape::stretch {1 1 2 2} -left 0.5 -top 3]]
} {{0.500 1.000 2.000 3.000}}

test stretch-in {an edge that would move into the box is refused} -body {
    shape::stretch {1 1 2 2} -top 1.9
} -returnCodes error -match glob -result {*would move into*}

test columns-place {gate columns follow their gaps, and the right edge follows the last gap} {
    set right [shape::columns 0.1 {0.2 0.3 0.25} {A B} 0.15 x0 x1]
    rounded [list [list $x0(A) $x1(A) $x0(B) $x1(B) $right]]
} {{0.300 0.450 0.750 0.900 1.150}}

test columns-count {a gap list that does not surround the gates is refused} -body {
    shape::columns 0 {0.2 0.3} {A B} 0.15 x0 x1
} -returnCodes error -match glob -result {*2 gate columns need 3 gaps, got 2*}

test span-boxes {a span holds boxes given in either order} {
    list [shape::span {0 1 2 3} {1 0 3 2}] [shape::span {1 0 3 2} {0 1 2 3}]
} {{0 0 3 3} {0 0 3 3}}

# licon cut size
test licon-size-under {a licon 0.169 um square is refused} -body {
    shape::licon ndiffc [shape::cut 1 1 0.169] h -in $diffusion
} -returnCodes error -match glob -result {*not 0.170 um square (licon.1)*}

test licon-size-over {a licon 0.171 um square is refused} -body {
    shape::licon ndiffc [shape::cut 1 1 0.171] h -in $diffusion
} -returnCodes error -match glob -result {*(licon.1)*}

test licon-size-ok {a diffusion licon returns its cut and landing} {
    rounded [shape::licon ndiffc $cut h -in $diffusion]
} {{ndiffc 1.000 1.000 1.170 1.170} {locali 0.920 1.000 1.250 1.170}}

# li1 landing
test landing-under {a landing 0.079 um past both ends is refused} -body {
    shape::licon pdiffc $cut [around_cut 0.079 0 0.079 0] -in $diffusion
} -returnCodes error -match glob -result {*(li.5)*}

test landing-ok {a landing 0.08 um past both ends passes} {
    llength [shape::licon pdiffc $cut [around_cut 0.08 0 0.08 0] -in $diffusion]
} 2

test landing-adjacent {a landing 0.08 um past two adjacent sides only is refused} -body {
    shape::licon pdiffc $cut [around_cut 0.08 0 0 0.08] -in $diffusion
} -returnCodes error -match glob -result {*both pairs of opposite sides (li.5)*}

test landing-short {a landing that leaves part of the cut bare is refused} -body {
    shape::licon pdiffc $cut [around_cut 0.08 0 0.08 -0.01] -in $diffusion
} -returnCodes error -match glob -result {*(licon.4)*}

test landing-reach {edge options run a landing to a rail} {
    rounded [lindex [shape::licon ndiffc $cut v -in $diffusion -bottom 0] end]
} {locali 1.000 0.000 1.170 1.250}

test landing-direction {a landing direction other than h or v is refused} -body {
    shape::licon ndiffc $cut d -in $diffusion
} -returnCodes error -match glob -result {*neither h, v nor a box*}

# diffusion around a licon
test diff-side-under {diffusion 0.039 um past one side is refused} -body {
    shape::licon ndiffc $cut h -in [around_cut 0.039 0.06 0.04 0.06]
} -returnCodes error -match glob -result {*0.039 um, under 0.040 um (licon.5a)*}

test diff-end-under {diffusion 0.04 um round and 0.059 um past the ends is refused} -body {
    shape::licon ndiffc $cut h -in [around_cut 0.04 0.059 0.04 0.059]
} -returnCodes error -match glob -result {*(licon.5c)*}

test diff-ok {diffusion 0.04 um round and 0.06 um past two opposite sides passes} {
    llength [shape::licon ndiffc $cut h -in [around_cut 0.06 0.04 0.06 0.04]]
} 2

test diff-missing {a diffusion licon without its diffusion is refused} -body {
    shape::licon ndiffc $cut h
} -returnCodes error -match glob -result {*needs -in*}

test licon-type {an unknown licon type is refused} -body {
    shape::licon nsubc $cut h -in $diffusion
} -returnCodes error -match glob -result {*none of ndiffc, pdiffc, polycont*}

# poly pad around a poly licon
test pad-side-under {a poly pad 0.049 um past one side is refused} -body {
    shape::licon polycont $cut h -pad [around_cut 0.049 0.08 0.05 0.08]
} -returnCodes error -match glob -result {*(licon.8)*}

test pad-end-under {a poly pad 0.05 um round and 0.079 um past the ends is refused} -body {
    shape::licon polycont $cut h -pad [around_cut 0.05 0.079 0.05 0.079]
} -returnCodes error -match glob -result {*(licon.8a)*}

test pad-ok {a poly licon returns its pad, cut and landing} {
    rounded [shape::licon polycont $cut h -pad v]
} {{poly 0.950 0.920 1.220 1.250} {polycont 1.000 1.000 1.170 1.170} {locali 0.920 1.000 1.250 1.170}}

test pad-garbled {a poly pad that is neither h, v nor a box is refused} -body {
    shape::licon polycont $cut h -pad {1 2}
} -returnCodes error -match glob -result {*neither h, v nor a box*}

test pad-missing {a poly licon without its pad is refused} -body {
    shape::licon polycont $cut h
} -returnCodes error -match glob -result {*needs -pad*}

test pad-on-diffusion {a diffusion licon with a poly pad is refused} -body {
    shape::licon pdiffc $cut h -in $diffusion -pad v
} -returnCodes error -match glob -result {*takes no poly pad*}

test licon-argument {a licon without its landing is refused} -body {
    shape::licon ndiffc $cut
} -returnCodes error -match glob -result {wrong # args*}

test licon-option {an unknown option is refused} -body {
    shape::licon ndiffc $cut h -in $diffusion -width 1
} -returnCodes error -match glob -result {*unknown option -width*}

test licon-odd-options {an option without its value is refused} -body {
    shape::licon ndiffc $cut h -in
} -returnCodes error -match glob -result {*pairs*}

# mcon
test mcon-size-under {an mcon 0.169 um square is refused} -body {
    shape::mcon [shape::cut 1 1 0.169] h
} -returnCodes error -match glob -result {*(ct.1)*}

test mcon-side-under {met1 0.029 um past one side is refused} -body {
    shape::mcon [shape::via 1 1] [around_cut 0.06 0.029 0.06 0.03]
} -returnCodes error -match glob -result {*(m1.4)*}

test mcon-end-under {met1 0.03 um round and 0.059 um past the ends is refused} -body {
    shape::mcon [shape::via 1 1] [around_cut 0.059 0.03 0.059 0.03]
} -returnCodes error -match glob -result {*(m1.5)*}

test mcon-ok {an mcon returns its cut and met1 landing} {
    rounded [shape::mcon [shape::via 1 1] h]
} {{viali 1.000 1.000 1.170 1.170} {metal1 0.940 0.970 1.230 1.200}}

test mcon-span {one met1 box over two vias encloses both} {
    set vias [list [shape::via 1 1] [shape::via 2 1.2]]
    set strap [shape::met1_span h {*}$vias]
    list [rounded [list $strap]] [llength [shape::mcon [lindex $vias 0] $strap]] \
        [llength [shape::mcon [lindex $vias 1] $strap]]
} {{{0.940 0.970 2.230 1.400}} 2 2}

test mcon-argument {an mcon without its landing is refused} -body {
    shape::mcon [shape::via 1 1]
} -returnCodes error -match glob -result {wrong # args*}

# gate column
test gate-ok {a gate column crosses both bands with the poly.8 extension} {
    rounded [shape::gate 1 0.15 -nfet {0.235 0.655} -pfet {1.485 2.16}]
} {{poly 1.000 0.105 1.150 2.290} {scnfet 1.000 0.235 1.150 0.655} {scpfet 1.000 1.485 1.150 2.160}}

test gate-length-under {a gate 0.149 um long is refused} -body {
    shape::gate 1 0.149 -nfet {0.235 0.655}
} -returnCodes error -match glob -result {*(poly.1a)*}

test gate-width-under {an nfet 0.359 um wide is refused} -body {
    shape::gate 1 0.15 -nfet {0.235 0.594}
} -returnCodes error -match glob -result {*(difftap.2b)*}

test gate-width-ok {an nfet 0.36 um wide passes} {
    rounded [lindex [shape::gate 1 0.15 -nfet {0.235 0.595}] 1]
} {scnfet 1.000 0.235 1.150 0.595}

test gate-top-under {a poly top just under the gate extension is refused} -body {
    shape::gate 1 0.15 -pfet {1.485 2.16} -top 2.289
} -returnCodes error -match glob -result {*(poly.8)*}

test gate-top-ok {a poly top past the gate extension runs the column up} {
    rounded [lindex [shape::gate 1 0.15 -pfet {1.485 2.16} -top 2.615] 0]
} {poly 1.000 1.355 1.150 2.615}

test gate-no-band {a gate without a band is refused} -body {
    shape::gate 1 0.15
} -returnCodes error -match glob -result {*needs -nfet, -pfet or both*}

test gate-band-short {a band of one number is refused} -body {
    shape::gate 1 0.15 -nfet 0.235
} -returnCodes error -match glob -result {*needs y0 y1*}

test gate-order {an nfet band above the pfet band is refused} -body {
    shape::gate 1 0.15 -nfet {1.485 2.16} -pfet {0.235 0.655}
} -returnCodes error -match glob -result {*below the pfet band*}

test gate-argument {a gate without its length is refused} -body {
    shape::gate 1
} -returnCodes error -match glob -result {wrong # args*}

# painting, with Magic's box and paint recorded
proc box {args} {
    lappend ::painted $args
}

proc paint {layer} {
    lset ::painted end [linsert [lindex $::painted end] 0 $layer]
}

test draw-order {a poly licon paints pad, cut and landing in that order} {
    set ::painted {}
    draw::licon polycont $cut v -pad v
    set ::painted
} {{poly 0.950um 0.920um 1.220um 1.250um} {polycont 1.000um 1.000um 1.170um 1.170um} {locali 1.000um 0.920um 1.170um 1.250um}}

test draw-refused {a refused contact paints nothing} -body {
    set ::painted {}
    catch {draw::licon polycont [shape::cut 1 1 0.16] v -pad v}
    set ::painted
} -result {}

# Cut columns
test column-pitch {two cuts stand at the licon.2 spacing} -body {
    lmap box [shape::cut_column 1 1 2] {format "%.3f %.3f %.3f %.3f" {*}$box}
} -result {{1.000 1.000 1.170 1.170} {1.000 1.340 1.170 1.510}}

test column-none {a column of no cut is refused} -body {
    shape::cut_column 1 1 0
} -returnCodes error -result {cut count "0" is not a positive whole number}

test column-garbled {a count that is no whole number is refused} -body {
    shape::cut_column 1 1 2.5
} -returnCodes error -result {cut count "2.5" is not a positive whole number}

finish
