# SKY130 rule values for bacelle drawings
#
# Each value is named once here, after the periphery rule it comes from.
# Lengths are in um. The layout scripts read them as $rule::NAME.

namespace eval rule {
    variable ruleset [dict create]

    # licon
    dict set ruleset licon_size       0.17   ;# licon.1 licon width and length, minimum and maximum
    dict set ruleset licon_space      0.17   ;# licon.2 licon to licon
    dict set ruleset diff_licon       0.04   ;# licon.5a diffusion enclosure of licon
    dict set ruleset diff_licon_end   0.06   ;# licon.5c diffusion enclosure of licon on one of two adjacent sides
    dict set ruleset poly_licon       0.05   ;# licon.8 poly enclosure of poly licon
    dict set ruleset poly_licon_end   0.08   ;# licon.8a poly enclosure of poly licon on one of two adjacent sides
    dict set ruleset licon_gate       0.055  ;# licon.11 diffusion licon to gate
    dict set ruleset licon_sc_gate    0.05   ;# licon.11a diffusion licon to gate, FETs inside areaid.sc
    dict set ruleset polycont_diff    0.19   ;# licon.14 poly licon to diffusion
    dict set ruleset polycont_pdiff   0.235  ;# licon.9 with psdm.5a, poly licon to p diffusion
    dict set ruleset npc_polycont     0.10   ;# licon.15 npc enclosure of poly licon

    # li1
    dict set ruleset li_width         0.17   ;# li.1 li1 width
    dict set ruleset li_space         0.17   ;# li.3 li1 to li1
    dict set ruleset li_licon         0.08   ;# li.5 li1 enclosure of licon on one of two adjacent sides

    # mcon and met1
    dict set ruleset mcon_size        0.17   ;# ct.1 mcon width and length, minimum and maximum
    dict set ruleset mcon_space       0.19   ;# ct.2 mcon to mcon
    dict set ruleset met1_width       0.14   ;# m1.1 met1 width
    dict set ruleset met1_space       0.14   ;# m1.2 met1 to met1
    dict set ruleset met1_mcon        0.03   ;# m1.4 met1 enclosure of mcon
    dict set ruleset met1_mcon_end    0.06   ;# m1.5 met1 enclosure of mcon on one of two adjacent sides

    # poly and diffusion
    dict set ruleset poly_width       0.15   ;# poly.1a poly width
    dict set ruleset poly_space       0.21   ;# poly.2 poly to poly
    dict set ruleset poly_diff        0.075  ;# poly.4 poly on field to diffusion
    dict set ruleset diff_past_gate   0.25   ;# poly.7 diffusion extension past a gate
    dict set ruleset gate_past_diff   0.13   ;# poly.8 gate extension past diffusion
    dict set ruleset diff_space       0.27   ;# difftap.3 diffusion to diffusion
    dict set ruleset sc_channel_width 0.36   ;# difftap.2b channel width, FETs inside areaid.sc

    # implants
    dict set ruleset npc_space        0.27   ;# npc.2 npc to npc
    dict set ruleset hvtp_pfet        0.18   ;# hvtp.4 hvtp to pfet gate

    # one variable per rule
    dict for {name value} $ruleset {
        variable $name $value
    }
}
