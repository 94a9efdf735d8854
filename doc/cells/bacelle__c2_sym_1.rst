bacelle__c2_sym_1
=================

``bacelle__c2_sym_1`` is a two-input Muller C-element of van Berkel's
symmetric kind, at drive 1. It is placed in ``sky130_fd_sc_hd`` rows beside
the kit's cells. You use it where an asynchronous circuit must wait for two
signals to agree, as in each stage of the Muller pipeline in
``doc/block.rst``. It is the fastest of the three C2 cells.

Function
--------

Q follows A and B when they agree and holds its value while they differ.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - Q next
   * - 0
     - 0
     - 0
   * - 1
     - 1
     - 1
   * - 0
     - 1
     - Q
   * - 1
     - 0
     - Q

The cell has no reset. After power-up Q is unknown until you drive A and B to
the same value.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - description
   * - A
     - input
     - li1, met1
     - data input, 0.234 um^2 of gate (``ANTENNAGATEAREA`` in the LEF). The
       met1 strap that joins its two gate pads belongs to the pin.
   * - B
     - input
     - li1
     - data input, 0.234 um^2 of gate
   * - Q
     - output
     - li1
     - output
   * - VPWR, VGND
     - inout
     - met1
     - supply rails, shared by abutment
   * - VPB
     - inout
     - nwell
     - n-well bias, tied by the row's tap cells
   * - VNB
     - inout
     - pwell
     - substrate bias, tied by the row's tap cells

The pins sit on the li1 track grid at A (0.23, 1.19), B (2.53, 1.19) and
Q (2.99, 1.19), in um from the cell origin. The inner node is named QN in the
schematic and labelled QN in the layout, so that you can probe it in an
extracted netlist.

The gate areas and pin positions are read from ``lef/bacelle__c2_sym_1.lef``,
as ``make update-lef`` wrote it at commit ``7a79aab``.

Circuit
-------

QN is pulled low when the majority of A, B and Q is 1, and pulled high when it
is 0. The pull-down has two branches from QN to VGND: nA above nB, and nB2
above nA2. The bridge nfet nQ, gated by Q, joins their midpoints NM1 and NM2,
which adds the paths A.Q (nA, nQ, nA2) and B.Q (nB2, nQ, nB) to A.B. The
pull-up is the dual, with pA above pB, pB2 above pA2 and the bridge pQ between
PM1 and PM2. The output inverter drives Q from QN.

While A and B differ, the bridge path that matches the old state is on and
holds QN, and the opposite network has no path. When A and B agree, the old
state loses every path, so the cell has no ratioed fight and needs no keeper
sizing.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W (um)
     - L (um)
     - reason for the width
   * - MNA, MNB, MNB2, MNA2 (branches)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - 0.15
     - minimum nfet inside areaid.sc (difftap.2b)
   * - MNQ (bridge)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - 0.15
     - minimum nfet inside areaid.sc
   * - MPA, MPB, MPB2, MPA2 (branches)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 0.15
     - minimum pfet
   * - MPQ (bridge)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 0.15
     - minimum pfet
   * - MNOUT (output)
     - ``sky130_fd_pr__nfet_01v8``
     - 0.65
     - 0.15
     - drive 1, the output nfet of the kit's ``_1`` cells
   * - MPOUT (output)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.675
     - 0.15
     - drive 1, one finger as fast as the kit's 1.00 um hvt pfet

The inner devices are at the minimum widths, 0.36 um for the nfets and
0.42 um for the pfets. The kit allows a 0.36 um nfet only inside the
standard-cell area (areaid.sc), and models it as ``special_nfet_01v8`` at L
from 0.15 to 0.18 um, as its own flip-flops draw their storage nfets. The
study bench found every hold charge and write time within its limits at these
sizes (see Study figures), so none was grown. The output pfet is one finger
of 0.675 um, the widest that fits below the cell's hvtp band. The pfets are
standard threshold. The kit's drive-1 cells use ``pfet_01v8_hvt``, so delay
and leakage do not compare like for like with them.

Effect of the 0.36 um nfets
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the cell as drawn with the same circuit and layout plan
at 0.42 um inner nfets, the narrowest ``nfet_01v8``. Input capacitance and
internal energy are read from the typical Liberty, the energy for A to Q at
an input transition of 122.5 ps and a load of 8.82 fF. The least critical
charge is the smallest over the six sign-off conditions and the fifteen of
the sweep.

.. list-table::
   :header-rows: 1

   * - figure
     - 0.42 um nfets
     - 0.36 um nfets (drawn)
   * - input capacitance, A and B (fF)
     - 2.786, 2.975
     - 2.672, 2.846
   * - internal energy, A to Q rise and fall (fJ)
     - 9.33, 18.27
     - 9.07, 17.90
   * - least critical charge (fC)
     - 6.23 (sf_n40C_1v60)
     - 6.12 (ss_n40C_1v60)

The 0.42 um column comes from ``make lib`` at commit ``2bc9ace`` and ``make
study`` at commit ``9561d34``, and the 0.36 um column from ``make lib`` at
commit ``7a79aab`` and ``make study`` at commit ``faeaf2f``.

The narrower nfets take about 4 % off the input capacitance and 2 to 3 % off
the internal energy. The least critical charge drops by 2 % and stays well
above the 2.0 fC limit.

Layout
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 8 sites, 3.68 um by 2.72 um (10.01 um^2)
   * - transistors in the layout's own extraction
     - 12
   * - wiring capacitance (signoff ``pex``)
     - 6.348 fF
   * - taps
     - none (the row's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` ties the wells)

The inner devices share one diffusion strip with five gate columns. From left
to right it runs NM1, A, QN, B, NM2, Q, NM1, B, VGND, A, NM2, and the pfet
side has the same order with PM1, PM2 and VPWR. Series pairs share their
diffusion, and the bridge device sits in the same strip, so every gap of the
strip is contacted. The output inverter is a second strip at the right edge,
with the Q contact beside the break and the supply contact at the edge.

The wiring is as follows:

- NM1 is joined under the nfets and PM1 over the pfets, both on li1.
- The two B gates rise to a poly runner above the pfets, which comes down in
  the break between the strips to the B pad.
- The A pads on the outer gates are joined by a met1 strap, which is part of
  the A pin.
- The Q pad on the bridge gate runs on li1 across the gap to the output
  drains.
- NM2, PM2 and QN cross on met1 straps, which the LEF lists as obstructions.

The li1 rows above and below the strips are taken by NM1 and PM1, and the gap
between the strips holds one row of poly contacts and the Q run, so NM2 and
PM2 cannot cross on li1 as well. QN joins its nfet and pfet contacts on li1
and reaches the output gate on met1 because the Q run lies between them.

Diffusion contacts sit 0.05 um from the gates, the kit's spacing for
standard cells inside areaid.sc, which the frame draws over the cell box.
The .mag holds the kit's standard-cell device types, so Magic's own check of
the .mag applies the same spacing.

The pull-down network with the output nfet has four nodes of odd degree
(NM1, NM2, VGND and Q), so no single strip can hold all six nfets, and every
order needs one diffusion break. The inner strip with six contacts and five
gates is 2.35 um long, the output strip 0.67 um, and the break 0.27 um. With
the diffusion keep-out of 0.135 um on both sides this is 3.56 um, so 8 sites
is the smallest width for this circuit in one row. The drawing needs 0.09 um
more for the B bridge and its pad, which still fits 8 sites.

.. list-table::
   :header-rows: 1

   * - floor plan
     - width
     - state
   * - one inner strip as above, output strip at the edge, met1 for NM2, PM2
       and QN
     - 8 sites (3.68 um)
     - drawn, passes the checks below
   * - each branch and the output in one strip, the bridge devices in a
       second strip
     - 9 sites (3.69 um needed)
     - worked out from the rules, not drawn
   * - each branch and the bridge devices in a strip of their own, inner nets
       on li1
     - at least 9 sites (4.08 um of diffusion)
     - worked out from the rules, not drawn

In the second plan the chain of diffusion fits 8 sites, but the gates on both
sides of the QN contact (A and B2) then need a connection. The poly runner can
join only one of the pairs A and B, and a poly contact beside the QN column
costs 0.13 um, above the 0.12 um left in 8 sites. That plan also needs NM1 and
PM1 on met1. The third plan pays for a second break.

The figures come from ``make views`` at commit ``7a79aab``: the size from
``build/lef/bacelle__c2_sym_1.lef``, the transistor count from the devices
in ``build/lvs/bacelle__c2_sym_1.spice`` (Magic ``ext2spice lvs``), and the
area and wiring capacitance from signoff's ``lvs`` and ``pex`` figures
(``bacelle__c2_sym_1.area_um2`` and ``bacelle__c2_sym_1.wiring_fF``) in
``signoff run signoff/celements.toml --only
drc,abutment,lvs,pex,lef,original`` at the same commit. The checks below come
from that run and from ``--only logic`` at the same commit.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation in the kit's KLayout deck and Magic's full rules
   * - abutment
     - no violation on 57 side-by-side junctions in 12 rows, with the
       other two C2 cells and the kit's cells
   * - lvs
     - 12 devices and 7 ports match
   * - pex
     - passed
   * - lef
     - size 3.68 by 2.72 um, 7 pins, no metal outside a PIN or OBS
   * - original
     - differs from all 1170 kit cells
   * - logic
     - 48 steps agree with ``bacelle__c2_sym_1.v`` at each of the four
       fight corners, and 19 steps with it and with the Liberty at tt and ss

In the same run signoff passed drc and lvs on the four test arrays
``tap_row``, ``open_edge_row``, ``checker`` and ``stack``, which hold this
cell beside the other two C2 cells and the kit's cells. The cell is also
placed and routed in the release 1 block (``doc/block.rst``), whose GDS passes
signoff ``routed``.

Timing
------

The tables below are read from the typical Liberty,
``lib/bacelle__tt_027C_1v80.lib``, at the corner tt_027C_1v80. The project's
characteriser (``make lib``, then ``make update-lib`` to copy it to ``lib/``)
builds that file from ngspice runs on the RC netlist that ``signoff extract``
writes. The slow corner, ss_n40C_1v60, is in ``lib/bacelle__ss_n40C_1v60.lib``.
You can regenerate the tables and the figure with ``tclsh char/datasheet.tcl``.
The Liberty behind them was written by ``make lib`` at commit ``ccf996e``.
Every CI run builds both corners' files again, and signoff's ``rebuilt``
check holds the committed ones to them.

Every arc to Q holds a ``when`` condition on the other input, because a
C-element switches only when its inputs agree. Q rises through A only while B
is high and falls through A only while B is low, and B works the same way with
A. An input edge that makes the inputs differ leaves Q as it is, so it has no
arc to Q. In the leakage states, Q names the value that the cell holds while
the inputs differ.

.. include:: bacelle__c2_sym_1.timing.rst

.. figure:: bacelle__c2_sym_1.delay.svg

   Delay from A and B to Q against load, at the input transition of the
   tables.

Study figures
-------------

The study bench (``bench/study.tcl``) measures the cell on the RC netlist
that ``signoff extract`` writes, with 10 fF on Q, in one ngspice session per
condition together with the other two cells and the kit's
``sky130_fd_sc_hd__maj3_1`` fed back. ``doc/study.rst`` defines each figure
and compares the cells, and ``doc/sweep.rst`` gives the same figures at
fifteen conditions. signoff runs the same deck as its ``study`` bench.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_1v80
     - ss_n40C_1v60
   * - A rise, A fall (ps)
     - 194.9, 198.8
     - 331.9, 312.3
   * - B rise, B fall (ps)
     - 193.9, 199.2
     - 329.1, 308.9
   * - energy per rising, falling output (fJ)
     - 9.3, 19.0
     - 7.3, 14.0

Delays run from 50 % of the input, with a 0.1 ns ramp, to 50 % of Q. Energy
is the supply energy of one output transition less leakage, with the load's
C V^2 taken off the rising output only. The slow corner is ss at -40 C,
because the sweep found every cell slower there than at 125 C.

The least critical charge into QN that flips Q is 6.12 fC (at ss_n40C_1v60,
over the six sign-off conditions and the fifteen of the sweep, Q unloaded),
and the limit is at least 2.0 fC. The slowest write is 0.906 ns (at
sf_n40C_1v60), and the limit is at most 5.0 ns at sf and fs, -40 and 125 C
(architecture plan, Study benches). It meets both limits and is the fastest of
the three, but at 8 sites it is one site larger than ``bacelle__c2_conv_1``,
so it is not the study's winner.

The figures come from ``make study`` at commit ``faeaf2f``
(``build/study/signoff/figures.tcl`` and ``build/sweep/signoff/figures.tcl``).

Status
------

The library is a draft, and its open items are listed in ``signoff/pending``.
