bacelle__c2_conv_2
==================

``bacelle__c2_conv_2`` is a two-input Muller C-element of the conventional
kind, with a staticizer, at drive 2. It has the circuit of
``bacelle__c2_conv_1``, the study's winner, with a doubled output stage and a
folded input stack. It is placed in ``sky130_fd_sc_hd`` rows beside the kit's
cells. You use it where a C-element drives a long wire or several gates, as
in the last stage of the pipeline in ``doc/block.rst``, which drives the
block's output.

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
     - data inputs, 0.351 um^2 of gate each (``ANTENNAGATEAREA`` in the LEF)
   * - Q
     - output
     - li1
     - output, with its met1 wire to the staticizer gate in the pin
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

The pins sit on the li1 track grid at A (1.15, 1.53), B (0.69, 1.53) and
Q (4.37, 1.19), in um from the cell origin. The inner node is named QN in the
schematic and labelled QN in the layout, so that you can probe it in an
extracted netlist. The gate areas and pin positions are read from
``lef/bacelle__c2_conv_2.lef``, the flow's ``lef`` step committed at
``a4fb4ed``, which signoff's ``rebuilt`` check held equal to ``make lef`` in
the run at ``290f40e``.

Circuit
-------

The network is that of ``bacelle__c2_conv_1``. QN is pulled low when the
majority of A, B and Q is 1, and pulled high when it is 0. The pull-down has
two branches to QN: nA in series with nB (A next to VGND), and nQ in series
with nA2 and nB2 in parallel (nQ next to QN). The pull-up is the dual, with
the same series order from VPWR. The output inverter drives Q from QN. While
A and B differ, the Q branch that matches the old state holds QN, and when
they agree one of them cuts every path that holds it, so the cell has no
ratioed fight.

Each folded device is written once in the schematic, with the width of one
finger and ``m=2``, and the layout draws two fingers of that width. The
finger convention check (``make fingers``, ``flow/fingers.tcl``) holds every
device's W and ``m`` to the fingers that Magic's LVS netlist holds between
the same nets under the same gate. signoff's LVS adds the widths of parallel
fingers, so it would also pass the total width with ``m=1``.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W (um)
     - m
     - reason for the size
   * - MNA, MNB (stack)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - 2
     - the stack drives twice the output gate
   * - MPA, MPB (stack)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 2
     - as the nfet stack
   * - MNQ, MNA2, MNB2 (staticizer branch)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - 1
     - minimum nfet inside areaid.sc
   * - MPQ, MPA2, MPB2 (staticizer branch)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 1
     - minimum pfet
   * - MNOUT (output)
     - ``sky130_fd_pr__nfet_01v8``
     - 0.65
     - 2
     - drive 2, twice the output nfet of the kit's ``_1`` cells
   * - MPOUT (output)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.675
     - 2
     - drive 2, two fingers each as fast as the kit's 1.00 um hvt pfet

Every L is 0.15 um. The cell has 12 devices in its schematic and 18 fingers
in its layout.

Sizing
~~~~~~

QN carries twice the output gate of ``bacelle__c2_conv_1``, so its stack
must be stronger for the cell to be no slower into twice the load. The kit
models the 0.36 um ``special_nfet_01v8`` only at widths from 0.36 to 0.39 um,
so a wider single nfet would have to be the weaker ``nfet_01v8``. The stack
is therefore folded into two fingers of the drive-1 widths, and the
staticizer stays at the minimum.

The release bench (``bench/study.tcl --bench release``) measures the cell on
the RC netlist that ``signoff extract`` writes with 20 fF on Q, beside
``bacelle__c2_conv_1`` with its base load of 10 fF, in one ngspice session
per condition. Delays run from 50 % of the input, with a 0.1 ns ramp, to
50 % of Q. signoff runs the same deck as its ``release`` bench, and its
``c2_conv2_size_ratio`` row holds the slowest ratio to at most 1.0 at both
corners.

.. list-table::
   :header-rows: 1

   * - arc
     - tt_027C_1v80, drive 2 at 20 fF
     - tt_027C_1v80, drive 1 at 10 fF
     - ss_n40C_1v60, drive 2 at 20 fF
     - ss_n40C_1v60, drive 1 at 10 fF
   * - A rise (ps)
     - 207.5
     - 217.6
     - 355.0
     - 372.6
   * - A fall (ps)
     - 271.3
     - 301.1
     - 450.1
     - 501.1
   * - B rise (ps)
     - 210.1
     - 221.0
     - 353.9
     - 374.8
   * - B fall (ps)
     - 268.4
     - 300.4
     - 446.1
     - 504.3
   * - greatest ratio, drive 2 over drive 1
     - 0.9535
     -
     - 0.9528
     -

The figures come from ``make release`` at commit ``c67f084``
(``build/release/signoff/figures.tcl``).

Layout
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 11 sites, 5.06 um by 2.72 um (13.763 um^2)
   * - transistors in the layout's own extraction
     - 18 fingers of 12 schematic devices
   * - wiring capacitance (signoff ``pex``)
     - 7.80 fF
   * - taps
     - none (the row's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` ties the wells)

The cell holds two diffusion strips. The core strip carries the folded stack
and the staticizer in seven gate columns, and from left to right its nodes
run QN, NMID, VGND, NMID, QN, x, VGND, x, where NMID is the node inside the
stack and x the node between nQ and the parallel pair. The gates between
them are B, A, A, B, Q, A2 and B2, and the pfet side has the same order with
VPWR. The output pair stands in its own strip on the right, VGND, Q, VGND,
with the Q gap on the Q pin's track. Every column carries an nfet and a pfet
on one poly line, and every gap is contacted.

A single strip of all nine gates is possible only with the output pair
inside it, and then every order leaves a gate net or a diffusion node on
both sides of the output's Q wire, which the three wiring layers cannot
cross as well as QN's met1. The separate output strip costs one diffusion
gap, and the cell is one site wider than a single strip would be.

The three B columns are joined by a poly bar above the pfets, so the core
pfets end at y = 2.125 um rather than at the row's 2.16 um. The two A
columns of the stack are joined by a poly bar across the VGND gap, and the A
pin sits on its contact. A li1 wire below it runs on to the A2 gate. The two
NMID contacts are joined on li1 over the VGND contact between them. The QN,
x and inner pfet nodes are joined on met1, and the QN wire runs on to the
output gate contact, which sits on a flag into the output strip's left gap.
Q runs from the output drains to the staticizer gate on met1. Above the pins
of A and B the met1 stays clear, so a router via on either pin keeps met1
spacing to every wire. The LEF lists the inner met1 as obstructions, and the
Q wire as part of the Q pin.

The figures come from ``make views`` at commit ``c67f084`` and ``signoff
run signoff/celements.toml`` at commit ``290f40e``, which changed only the
README: the size from the LEF, the
finger count from ``build/lvs/bacelle__c2_conv_2.spice`` (Magic
``ext2spice lvs``), and the area and wiring capacitance from signoff's
``lvs`` and ``pex`` figures. The checks below come from the same run.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation in the kit's KLayout deck and Magic's full rules
   * - abutment
     - no violation on 84 side-by-side junctions in 13 rows, with the
       other C2 cells and the kit's cells
   * - lvs
     - 12 devices and 7 ports match
   * - pex
     - 7.80 fF and 113 resistors of wiring
   * - lef
     - size 5.06 by 2.72 um, 7 pins, no metal outside a PIN or OBS
   * - original
     - differs from all 1170 kit cells
   * - logic
     - 48 steps agree with ``bacelle__c2_conv_2.v`` at each of the four
       weakest-driver corners, and 19 steps with it and with the Liberty at
       tt and ss
   * - spec
     - ``c2_conv2_hold_qcrit_fC``, ``c2_conv2_write_ns`` and
       ``c2_conv2_size_ratio`` met at every corner of their rows
   * - faults
     - ``finger_convention_m2`` caught by lvs, ``finger_convention_total``
       caught by ``flow/fingers.tcl``

In the same run signoff passed drc and lvs on the four test arrays
``tap_row``, ``open_edge_row``, ``checker`` and ``stack``, which hold this
cell beside the other C2 cells and the kit's cells. The cell is placed and
routed as the fourth stage of the block in ``doc/block.rst``, whose GDS
passes signoff ``routed``.

Timing
------

The tables below are read from the typical Liberty,
``lib/bacelle__tt_027C_1v80.lib``, at the corner tt_027C_1v80. The project's
characteriser (``make lib``, then ``make update-lib`` to copy it to ``lib/``)
builds that file from ngspice runs on the RC netlist that ``signoff extract``
writes. The slow corner, ss_n40C_1v60, is in ``lib/bacelle__ss_n40C_1v60.lib``.
You can regenerate the tables and the figure with ``tclsh char/datasheet.tcl``.
The Liberty behind them was written by ``make lib`` and committed at
``ccf996e``.
The tables use the same loads as the drive-1 cells, the kit's grid for its
``maj3_1``.

Every arc to Q holds a ``when`` condition on the other input, because a
C-element switches only when its inputs agree. Q rises through A only while B
is high and falls through A only while B is low, and B works the same way with
A. In the leakage states, Q names the value that the cell holds while the
inputs differ. The Liberty shares the ``cell_footprint`` ``bacelle__c2_conv``
with ``bacelle__c2_conv_1``, so a resizer may swap the two drives.

.. include:: bacelle__c2_conv_2.timing.rst

.. figure:: bacelle__c2_conv_2.delay.svg

   Delay from A and B to Q against load, at the input transition of the
   tables.

Against the kit's maj3_2
------------------------

The kit builds a C-element from ``sky130_fd_sc_hd__maj3_2`` with X fed back
to C, 9 sites (4.14 um by 2.72 um, 11.261 um^2). The release bench runs it
from Magic's RC extraction of the kit's layout, with 20 fF on X, in the same
session as this cell.

.. list-table::
   :header-rows: 1

   * - figure
     - ``bacelle__c2_conv_2``, tt_027C_1v80
     - ``maj3_2`` fed back, tt_027C_1v80
     - ``bacelle__c2_conv_2``, ss_n40C_1v60
     - ``maj3_2`` fed back, ss_n40C_1v60
   * - A rise, A fall (ps)
     - 207.5, 271.3
     - 292.2, 418.2
     - 355.0, 450.1
     - 482.0, 804.0
   * - B rise, B fall (ps)
     - 210.1, 268.4
     - 294.2, 403.1
     - 353.9, 446.1
     - 479.1, 789.7
   * - energy per rising, falling output (fJ)
     - 15.3, 30.4
     - 27.1, 34.4
     - 11.3, 22.7
     - 20.6, 25.3

Energy is the supply energy of one output transition less leakage, with the
load's C V^2 taken off the rising output only. Each arc of the cell takes at
most 71 % of the same arc of ``maj3_2`` at tt_027C_1v80 and 74 % at
ss_n40C_1v60, and each transition takes less energy, at 2 sites more. The figures come from ``make release`` at commit
``c67f084``.

Hold and overwrite
------------------

The same bench injects charge into QN while the inputs differ, and writes Q
with both inputs on a 1.5 ns ramp. The least critical charge that flips Q is
9.147 fC (at fs_125C_1v60, over the six sign-off conditions, Q unloaded), and
the limit is at least 2.0 fC. The slowest write is 1.090 ns (at
sf_n40C_1v60), and the limit is at most 5.0 ns at sf and fs, -40 and 125 C.
signoff holds both as the rows ``c2_conv2_hold_qcrit_fC`` and
``c2_conv2_write_ns``. The figures come from ``make release`` at commit
``c67f084``.

Status
------

The library is a draft, and its open items are listed in ``signoff/pending``.
