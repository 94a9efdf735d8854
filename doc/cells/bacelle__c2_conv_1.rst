bacelle__c2_conv_1
==================

``bacelle__c2_conv_1`` is a two-input Muller C-element of the conventional
kind, with a staticizer, at drive 1. It is placed in ``sky130_fd_sc_hd`` rows
beside the kit's cells. You use it where an asynchronous circuit must wait for
two signals to agree, as in each stage of the Muller pipeline in
``doc/block.rst``. It is the smallest of the three C2 cells.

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
   * - A, B
     - input
     - li1
     - data inputs, 0.234 um^2 of gate each (``ANTENNAGATEAREA`` in the LEF)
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

The pins sit on the li1 track grid at A (0.69, 1.19), B (1.15, 1.19) and
Q (2.99, 1.87), in um from the cell origin. The inner node is named QN in the
schematic and labelled QN in the layout, so that you can probe it in an
extracted netlist.

The gate areas and pin positions are read from ``lef/bacelle__c2_conv_1.lef``,
as ``make update-lef`` wrote it at commit ``7a79aab``.

Circuit
-------

QN is pulled low when the majority of A, B and Q is 1, and pulled high when it
is 0. The pull-down has two branches to QN: nA in series with nB (A next to
VGND), and nQ in series with nA2 and nB2 in parallel (nQ next to QN). The
pull-up is the dual, with the same series order from VPWR. The output inverter
drives Q from QN.

While A and B differ, the Q branch of the network that matches the old state
is on and holds QN. When A and B agree, one of them cuts every path that holds
the old state, so the cell has no ratioed fight and needs no keeper sizing.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W (um)
     - L (um)
     - reason for the width
   * - MNA, MNB (stack)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - 0.15
     - minimum nfet inside areaid.sc (difftap.2b)
   * - MNQ, MNA2, MNB2 (staticizer branch)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - 0.15
     - minimum nfet inside areaid.sc
   * - MPA, MPB (stack)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 0.15
     - minimum pfet
   * - MPQ, MPA2, MPB2 (staticizer branch)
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
     - 2.530, 2.665
     - 2.399, 2.555
   * - internal energy, A to Q rise and fall (fJ)
     - 9.77, 18.97
     - 9.54, 18.45
   * - least critical charge (fC)
     - 6.12 (sf_n40C_1v60)
     - 6.12 (sf_n40C_1v60)

The 0.42 um column comes from ``make lib`` at commit ``2bc9ace`` and ``make
study`` at commit ``9561d34``, and the 0.36 um column from ``make lib`` at
commit ``7a79aab`` and ``make study`` at commit ``faeaf2f``.

The narrower nfets take 4 to 5 % off the input capacitance and 2 to 3 % off
the internal energy. The least critical charge is the same to two decimals.

Layout
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 7 sites, 3.22 um by 2.72 um (8.758 um^2)
   * - transistors in the layout's own extraction
     - 12
   * - wiring capacitance (signoff ``pex``)
     - 4.76 fF
   * - taps
     - none (the row's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` ties the wells)

The cell is one diffusion strip with six gate columns, and every column
carries an nfet and a pfet on one poly line. From left to right the strip
runs x, A2, VGND, A, m, B, QN, Q, x, B2, VGND, OUT, Q, where x is the node
between nQ and the parallel pair and m is the node inside the stack. The
pfet side has the same order with VPWR. The A and B columns share an
uncontacted diffusion, and every other gap is contacted.

The A and A2 columns are joined by a poly bar across the VGND gap, and the A
pin sits on its contact. The B and B2 columns are joined by a poly bar above
the pfets, which is why the inner pfets end at y = 2.125 um rather than at the
row's 2.16 um. The QN contacts are joined to the output gate by a met1 strap,
which the LEF lists as an obstruction. Every order of the six columns puts
the QN contact between a stack gate and the Q gate, so a QN wire on li1 from
the nfet to the pfet side would separate the two gates of both A and B, or the
two x diffusions. The poly bar above the pfets can carry only one gate net
across, so the strap goes on met1. The Q wire runs below and above the output
gate contact to the output drains.

With six gate columns, four contacted gaps (0.28 um), one shared gap
(0.21 um), two end gaps (0.265 um) and the diffusion keep-out on both sides,
no order of the strip is narrower than 3.03 um, so 7 sites is the smallest
width for this circuit in one strip. The drawing is 3.195 um wide. The gaps
beside the B and Q columns are widened to 0.35 and 0.33 um to hold their poly
contacts, and the gap before the output column to 0.325 um so that the output
stage's taller diffusion keeps clear of the B2 gate.

The figures come from ``make views`` at commit ``7a79aab``: the size from
``build/lef/bacelle__c2_conv_1.lef``, the transistor count from the devices
in ``build/lvs/bacelle__c2_conv_1.spice`` (Magic ``ext2spice lvs``), and the
area and wiring capacitance from signoff's ``lvs`` and ``pex`` figures
(``bacelle__c2_conv_1.area_um2`` and ``bacelle__c2_conv_1.wiring_fF``) in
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
     - size 3.22 by 2.72 um, 7 pins, no metal outside a PIN or OBS
   * - original
     - differs from all 1170 kit cells
   * - logic
     - 48 steps agree with ``bacelle__c2_conv_1.v`` at each of the four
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

.. include:: bacelle__c2_conv_1.timing.rst

.. figure:: bacelle__c2_conv_1.delay.svg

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
     - 217.6, 301.1
     - 372.5, 501.1
   * - B rise, B fall (ps)
     - 221.0, 300.4
     - 374.8, 504.3
   * - energy per rising, falling output (fJ)
     - 10.1, 19.3
     - 7.5, 14.4

Delays run from 50 % of the input, with a 0.1 ns ramp, to 50 % of Q. Energy
is the supply energy of one output transition less leakage, with the load's
C V^2 taken off the rising output only. The slow corner is ss at -40 C,
because the sweep found every cell slower there than at 125 C.

The least critical charge into QN that flips Q is 6.12 fC (at sf_n40C_1v60,
over the six sign-off conditions and the fifteen of the sweep, Q unloaded),
and the limit is at least 2.0 fC. The slowest write is 1.169 ns (at
sf_n40C_1v60), and the limit is at most 5.0 ns at sf and fs, -40 and 125 C
(architecture plan, Study benches). It meets both limits at 7 sites, the
fewest of the three and one fewer than the kit's ``sky130_fd_sc_hd__maj3_1``,
so it is the study's winner.

The figures come from ``make study`` at commit ``faeaf2f``
(``build/study/signoff/figures.tcl`` and ``build/sweep/signoff/figures.tcl``).

The study's delay cross-check compares these four arcs at tt_027C_1v80 with
the tables of ``lib/bacelle__tt_027C_1v80.lib`` at the same ramp (0.075 ns
between 20 and 80 %) and load (10 fF). The characteriser writes its own
decks, and the two agree within 0.33 % on every arc (A rise, 217.6 ps against
216.9 ps, ``make study`` at commit ``faeaf2f``), so you can take the
Liberty's figures at this point as the study bench's.

Status
------

The library is a draft, and its open items are listed in ``signoff/pending``.
