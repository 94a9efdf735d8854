bacelle__c2_weak_1
==================

``bacelle__c2_weak_1`` is a two-input Muller C-element with a weak-feedback
keeper, at drive 1. It is placed in ``sky130_fd_sc_hd`` rows beside the kit's
cells. You use it where an asynchronous circuit must wait for two signals to
agree, as in each stage of the Muller pipeline in ``doc/block.rst``.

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
     - data inputs, 0.2565 um^2 of gate each (``ANTENNAGATEAREA`` in the LEF)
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

The inner node is named QN in the schematic and labelled QN in the layout, so
that you can probe it in an extracted netlist.

The gate areas are read from ``lef/bacelle__c2_weak_1.lef``, as ``make
update-lef`` wrote it at commit ``7a79aab``.

Circuit
-------

QN is pulled down by two series nfets (A next to VGND, B next to QN) and up by
two series pfet stacks in parallel (A next to VPWR, B next to QN in each). The
output inverter drives Q from QN, and a weak inverter with long gates feeds Q
back to QN.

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
     - minimum nfet inside areaid.sc (difftap.2b), wins the keeper fight
       (see Keeper sizing)
   * - MPA, MPB and MPA2, MPB2 (two stacks)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.675 each
     - 0.15
     - two fingers in parallel to win the keeper fight with a short keeper
       (see Keeper sizing)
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
   * - MNKEEP, MPKEEP (keeper)
     - ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 1.70
     - minimum widths at long L. The kit models ``special_nfet_01v8`` only
       up to L = 0.18 um, so the keeper nfet is ``nfet_01v8`` at 0.42 um

Every bacelle cell carries hvtp from y = 2.34 um to its top edge, so that the
kit's hvtp meets the cell's at row corners and across VPWR lines without a
neck or a gap under 0.38 um. The pfet gates end 0.18 um below that band
(hvtp.4), which limits a pfet finger to 0.675 um. The pull-up is therefore
drawn as two stacks of 0.675 um fingers, and each stack has its own midpoint,
as Magic extracts it. The output pfet is one finger of 0.675 um, which gives
the same rise delay into 10 fF as the kit's ``pfet_01v8_hvt`` of 1.00 um (see
Output stage). The pfets are standard threshold. The kit's drive-1 cells use
``pfet_01v8_hvt``, so delay and leakage do not compare like for like with
them.

Effect of the 0.36 um nfets
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the cell as drawn with the same circuit at 0.65 um stack
nfets. Input capacitance and internal energy are read from the typical
Liberty, the energy for A to Q at an input transition of 122.5 ps and a load
of 8.82 fF. The least critical charge is the smallest over the six sign-off
conditions and the fifteen of the sweep.

.. list-table::
   :header-rows: 1

   * - figure
     - 0.65 um stacks
     - 0.36 um stacks (drawn)
   * - input capacitance, A and B (fF)
     - 2.702, 2.438
     - 2.395, 2.215
   * - internal energy, A to Q rise and fall (fJ)
     - 27.48, 46.85
     - 27.39, 46.16
   * - least critical charge (fC)
     - 7.18 (fs_n40C_1v60)
     - 6.92 (fs_n40C_1v60)

The 0.65 um column comes from ``make lib`` at commit ``2bc9ace`` and ``make
study`` at commit ``9561d34``, and the 0.36 um column from ``make lib`` at
commit ``7a79aab`` and ``make study`` at commit ``faeaf2f``.

The input capacitance drops by 11 % on A and 9 % on B, and the internal
energy by under 2 %. The least critical charge drops by 4 %.

Q rises later, because the narrower stacks pull QN down against the keeper
pfet. In the study the B to Q rise grows from 304.4 to 329.9 ps at
tt_027C_1v80 (10 fF, 0.1 ns ramp). The fight bench does not need the wider
stacks, so they are not kept for speed, and the cell misses the study's
stretch delay row by more (see Study figures).

Layout
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 10 sites, 4.60 um by 2.72 um (12.512 um^2)
   * - transistors in the layout's own extraction
     - 10
   * - wiring capacitance (signoff ``pex``)
     - 5.23 fF
   * - taps
     - none (the row's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` ties the wells)

The n side runs Q, output gate, VGND, keeper, QN, B, A, VGND from left to
right, and the p side runs Q, output gate, VPWR, keeper, QN, B, A, VPWR, A2,
B2, QN. The keeper's nfet and pfet share one column beside the output stage,
so the Q wire back to the keeper is short and crosses nothing. The n
diffusion is 0.42 um high under the keeper and for 0.25 um past it (poly.7),
then steps down to the stacks' 0.36 um, 0.075 um before the B gate
(poly.4). The keeper is the longest gate that keeps the cell at 10 sites.
Signal wiring uses li1 and poly only.

The figures come from ``make views`` at commit ``7a79aab``: the size from
``build/lef/bacelle__c2_weak_1.lef``, the transistor count from the devices
in ``build/lvs/bacelle__c2_weak_1.spice`` (Magic ``ext2spice lvs``), and the
area and wiring capacitance from signoff's ``lvs`` and ``pex`` figures
(``bacelle__c2_weak_1.area_um2`` and ``bacelle__c2_weak_1.wiring_fF``) in
``signoff run signoff/celements.toml --only
drc,abutment,lvs,pex,lef,original`` at the same commit. The cell is also
placed and routed in the release 1 block (``doc/block.rst``), whose GDS passes
signoff ``routed``.

Keeper sizing
-------------

The keeper must lose every fight against the stacks at the weakest-driver
corners. The fight bench (``bench/fight.tcl``) writes the cell at sf and fs,
1.60 V, -40 and 125 C, with a 1.5 ns input ramp (10 to 90 %) and 10 fF on Q.
Each write starts with both inputs at the old value, moves one input, then
the other, and is timed from the last input's 50 % point to Q within 10 % of
its new rail. Both output edges and both input orders are run, and the worst
is kept. Every write is run twice: with full-swing inputs, and with inputs
that stay 0.1 V inside both rails, so that some margin for threshold mismatch
is checked. The limit is 5.0 ns at every condition, from the architecture
plan's Study benches section (specification limits).

In this kit sf means fast nfets and slow pfets, so the hardest write is Q
falling at sf, -40 C, where the slow pfet stacks lift QN against the fast
keeper nfet.

signoff runs the same bench at its corners ``sf_n40C_1v60``,
``sf_125C_1v60``, ``fs_n40C_1v60`` and ``fs_125C_1v60`` for two spec rows,
``write_ns`` (full swing) and ``write_short_ns`` (0.1 V short), each at most
5.0 ns, on the RC netlist that ``signoff extract`` writes
(``parasitics = "rc"``). ``make fight`` prints every write on that netlist.
From ``make fight`` at commit ``7a79aab``, with the worst of both input
orders:

.. list-table::
   :header-rows: 1

   * - condition
     - Q rise, full (ns)
     - Q fall, full (ns)
     - Q rise, 0.1 V short (ns)
     - Q fall, 0.1 V short (ns)
   * - sf, -40 C
     - 0.888
     - 1.327
     - 0.891
     - 2.116
   * - sf, 125 C
     - 0.684
     - 0.760
     - 0.686
     - 0.776
   * - fs, -40 C
     - 1.228
     - 0.942
     - 1.246
     - 0.967
   * - fs, 125 C
     - 1.209
     - 0.551
     - 1.228
     - 0.563

While the inputs disagree, Q stays within 1 mV of its rail in every case
(the bench fails a hold that leaves the same 10 % band that ``write_ns`` uses).

The sizes were chosen from sweeps on the bench's sizing model, which takes
the pull-up width as the total of its two fingers and switches the stack to
``special_nfet_01v8`` below 0.42 um. The sweeps below ran at commit
``7a79aab``, and each row gives the worst write over both edges and orders,
with full-swing and 0.1 V short inputs, at sf, -40 C, the hardest
condition. The bench keeps 1.0 ns of margin below the 5.0 ns limit when it
picks a size.

.. list-table::
   :header-rows: 1

   * - stack nfets (um)
     - pull-up fingers
     - keeper L (um)
     - worst write, full / short (ns)
   * - 0.36
     - 2 x 0.675
     - 1.2
     - 1.498 / never
   * - 0.36
     - 2 x 0.675
     - 1.4
     - 1.264 / 2.752
   * - 0.36
     - 2 x 0.675
     - 1.7
     - 1.163 / 1.467
   * - 0.42
     - 2 x 0.675
     - 1.7
     - 1.164 / 1.468
   * - 0.65
     - 2 x 0.675
     - 1.7
     - 1.169 / 1.480
   * - 0.36
     - 1 x 0.675
     - 3.0
     - 1.928 / 5.741
   * - 0.36
     - 1 x 0.675
     - 3.2
     - 1.835 / 3.959

The commands were ``tclsh bench/fight.tcl --jobs 2 --wn 0.36,0.42,0.65
--wp 1.35 --lk 1.4,1.6,1.7``, ``--wn 0.36 --wp 1.35 --lk 1.0,1.2,1.4`` and
``--wn 0.36 --wp 0.675 --lk 2.8,3.0,3.2,3.4``. The hardest write is Q
falling, where the pfet stacks lift QN against the keeper nfet, so the width
of the nfet stacks hardly moves it. The minimum 0.36 um stacks win the fight
with room to spare at every keeper length that passes, so they are drawn at
that width. With one 0.675 um finger in each pull-up device the keeper must
be 3.2 um long, which costs about two sites more than folding the pull-up.
With two fingers (1.35 um) a 1.4 um keeper is the shortest that passes, and
the drawing holds up to 1.70 um in 10 sites, so 1.70 um was drawn for margin.

The kit models ``special_nfet_01v8`` with corner files of its own. At sf the
0.36 um stacks write Q rising faster than 0.42 um ``nfet_01v8`` stacks
(0.763 against 0.963 ns at -40 C on the sizing model, B last, full swing),
and at fs they are slower (1.115 against 1.034 ns).

Wire resistance
---------------

signoff's default netlist holds capacitance only. The RC netlist is slower
in the hardest write, so every figure above comes from it. The table gives
the Q-falling write at sf, -40 C, from ``tclsh bench/fight.tcl --netlist`` on
each netlist at commit ``7a79aab``.

.. list-table::
   :header-rows: 1

   * - netlist
     - full swing (ns)
     - 0.1 V short (ns)
   * - C only
     - 1.224
     - 1.634
   * - RC
     - 1.327
     - 2.116

The C-only netlist comes from ``signoff extract`` on a copy of the
configuration without its ``parasitics`` line.

Margin
------

The short-input write at sf, -40 C has a cliff. The table gives the
Q-falling write there on the RC netlist with the inputs stopping short of
their rails by 0.1 V and more (``tclsh bench/fight.tcl --netlist
build/extracted/bacelle__c2_weak_1.spice --conditions sf_n40C_1v60 --short V``
at commit ``7a79aab``).

.. list-table::
   :header-rows: 1

   * - inputs short of the rail (V)
     - Q fall (ns)
   * - 0.10
     - 2.116
   * - 0.15
     - 7.907
   * - 0.20
     - never

"never" means that Q did not reach its rail within 40 ns. The cell meets the
0.1 V short-input case with about 3 ns to spare. If your inputs stop 0.15 V
short, the cell is still written at sf, -40 C, but later than the 5.0 ns
limit, and at 0.20 V it stays stuck. No mismatch (Monte Carlo) run has been
made.

Output stage
------------

A single 0.675 um standard-threshold pfet and the kit's 1.00 um
``pfet_01v8_hvt`` give the same output rise into 10 fF. From ``make drive``
(``bench/drive.tcl`` on ``bench/output_drive.sp``, 0.65 um nfet, 0.1 ns input
ramp) at commit ``a8f23f6``:

.. list-table::
   :header-rows: 1

   * - condition
     - kit hvt 1.00 um (ps)
     - one 0.675 um finger (ps)
     - ratio
   * - tt, 27 C, 1.80 V
     - 118.3
     - 118.7
     - 1.003
   * - ss, 125 C, 1.60 V
     - 148.1
     - 144.7
     - 0.977
   * - sf, -40 C, 1.60 V
     - 208.5
     - 199.7
     - 0.958
   * - fs, -40 C, 1.60 V
     - 134.2
     - 133.3
     - 0.993

The single finger is within 0.3 % of the kit's pfet at the typical corner and
faster at the others, so the cell has one output finger.

Cross-check
-----------

``tests/fight_cross.test`` runs a second, separately written deck with its own
stimulus and measures at sf, -40 C on the sizing model, and compares it with
the fight bench's B-last, full-swing writes. At commit ``7a79aab`` both gave
1.163 ns for Q falling and 0.763 ns for Q rising. The test allows the two
decks to differ by 10 %, and checks that the two edges differ by more than
that.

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

.. include:: bacelle__c2_weak_1.timing.rst

.. figure:: bacelle__c2_weak_1.delay.svg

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
     - 315.0, 265.5
     - 533.2, 508.7
   * - B rise, B fall (ps)
     - 329.9, 256.5
     - 548.6, 492.5
   * - energy per rising, falling output (fJ)
     - 31.1, 46.1
     - 22.5, 40.0

Delays run from 50 % of the input, with a 0.1 ns ramp, to 50 % of Q. Energy
is the supply energy of one output transition less leakage, with the load's
C V^2 taken off the rising output only. The slow corner is ss at -40 C,
because the sweep found every cell slower there than at 125 C.

The cell is slower than the kit's ``sky130_fd_sc_hd__maj3_1`` fed back on its
rising output. Its B rise is 329.9 ps against 269.8 ps for the kit's cell at
tt_027C_1v80 (ratio 1.223), and 548.6 ps against 450.8 ps at ss_n40C_1v60
(ratio 1.217), so it misses signoff's stretch row ``c2_weak_delay_ratio``
(at most 1.0) at both corners. The row gates nothing, because the study picks
its winner by area among the cells that meet the hold and overwrite limits.
The other two cells meet it. At 10 sites the cell is also two sites wider
than the kit's cell, and signoff's stretch row ``c2_weak_area``, which holds
the drawn bounding box to the kit's 12.992 um^2, is missed at 15.936 um^2
(``signoff run signoff/celements.toml`` at commit ``a6fc436``).

The least critical charge into QN that flips Q is 6.92 fC (at fs_n40C_1v60,
over the six sign-off conditions and the fifteen of the sweep, Q unloaded),
and the limit is at least 2.0 fC. The slowest write is 1.327 ns (at
sf_n40C_1v60), and the limit is at most 5.0 ns at sf and fs, -40 and 125 C
(architecture plan, Study benches). It meets both limits, but at 10 sites it
is the largest of the three, so it is not the study's winner.

The figures come from ``make study`` at commit ``faeaf2f``
(``build/study/signoff/figures.tcl`` and ``build/sweep/signoff/figures.tcl``).

Status
------

The library is a draft, and its open items are listed in ``signoff/pending``.
