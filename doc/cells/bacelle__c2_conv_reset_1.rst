bacelle__c2_conv_reset_1
========================

``bacelle__c2_conv_reset_1`` is a two-input Muller C-element of the
conventional kind, with a staticizer and an active-low reset, at drive 1. It
has the circuit of ``bacelle__c2_conv_1``, the study's winner, with a footer
and a pull-up on RESET_B, so that it clears itself, and with its staticizer
driven from an inverter of its own. It is placed in
``sky130_fd_sc_hd`` rows beside the kit's cells. You use it where a pipeline
stage must start empty without a gate on its acknowledge, as in the fourth
stage of the pipeline in ``doc/block.rst``.

Function
--------

While RESET_B is low, Q is low whatever A and B do. While RESET_B is high, Q
follows A and B when they agree and holds its value while they differ.

.. list-table::
   :header-rows: 1

   * - RESET_B
     - A
     - B
     - Q next
   * - 0
     - any
     - any
     - 0
   * - 1
     - 0
     - 0
     - 0
   * - 1
     - 1
     - 1
     - 1
   * - 1
     - 0
     - 1
     - Q
   * - 1
     - 1
     - 0
     - Q

You must release the reset only while A and B are not both high. With both
high at the release, the cell sees two agreeing inputs and Q rises after the
delay of the RESET_B rise arc, so the stage would start full instead of
empty. In a pipeline this holds when the stage before the cell is cleared
too, because A is then low. After power-up, hold RESET_B low until the supply
has settled, and Q starts low.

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
   * - RESET_B
     - input
     - li1
     - active-low reset, 0.117 um^2 of gate
   * - Q
     - output
     - li1
     - output of the output inverter, which drives nothing inside the cell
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

The pins sit on the li1 track grid at RESET_B (0.69, 1.19), A (1.61, 1.19),
B (2.07, 1.19) and Q (4.37, 1.87), in um from the cell origin. The inner
node is named QN in the schematic and labelled QN in the layout, so that you
can probe it in an extracted netlist. The gate areas and pin positions are
read from ``lef/bacelle__c2_conv_reset_1.lef``, the flow's ``lef`` step
committed at ``3abbb2d``.

Circuit
-------

QN is pulled low when the majority of A, B and Q is 1, and pulled high when
it is 0, as in ``bacelle__c2_conv_1``. The pull-down has two branches to QN:
nA in series with nB, and nQ in series with nA2 and nB2 in parallel. Both
branches end on the node NRST, and the footer nR joins NRST to VGND under
RESET_B. The pull-up is the dual of the two branches, and the reset pfet pR
joins VPWR to QN under RESET_B. The output inverter drives Q from QN, and a
second, minimum inverter drives QI from QN. QI, not Q, drives the
staticizer gates nQ and pQ.

When RESET_B falls, the footer turns off, so no branch can pull QN down, and
the reset pfet pulls QN high, so Q falls. Neither device fights another
branch once the footer is off, so the cell has no ratioed fight. While
RESET_B is high, the footer is on and the reset pfet is off, and the cell is
``bacelle__c2_conv_1`` with a third device in each pull-down stack.

The staticizer's own inverter keeps the clear independent of the load on Q.
When RESET_B rises again, the footer re-enables nQ. If its gate were Q, a
heavily loaded Q that had not yet fallen would turn nQ on, QN would be pulled
low again, and Q would return high. QI carries only the two staticizer gates,
so it has fallen by the time a pulse of the ``min_pulse_width`` table ends,
at any load on Q.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W (um)
     - reason for the size
   * - MNA, MNB, MNQ, MNA2, MNB2 (stacks)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - minimum nfet inside areaid.sc
   * - MNR (footer)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - minimum nfet inside areaid.sc
   * - MPA, MPB, MPQ, MPA2, MPB2 (stacks)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - minimum pfet
   * - MPR (reset)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - minimum pfet
   * - MNI (staticizer inverter)
     - ``sky130_fd_pr__special_nfet_01v8``
     - 0.36
     - minimum nfet inside areaid.sc, to keep QN light
   * - MPI (staticizer inverter)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - minimum pfet, to keep QN light
   * - MNOUT (output)
     - ``sky130_fd_pr__nfet_01v8``
     - 0.65
     - drive 1, as the output nfet of the kit's ``_1`` cells
   * - MPOUT (output)
     - ``sky130_fd_pr__pfet_01v8``
     - 0.675
     - drive 1, as fast as the kit's 1.00 um hvt pfet

Every L is 0.15 um. The cell has 16 devices, each drawn as one finger. The
footer carries both pull-down branches at the minimum width, so Q rises
through a stack of three nfets, and QN also carries the gates of the
staticizer's inverter. Over the six sign-off conditions, the rising arcs of A
and B are 9 to 47 % slower than those of ``bacelle__c2_conv_1`` at the same
load, and the falling arcs 19 to 28 % slower (the reset bench below).

Reset
-----

The clear bench (``bench/clear.tcl``) takes the cell through reset from
every state on the RC netlist that ``signoff extract`` writes, with 10 fF on
Q and 0.125 ns input ramps, at the six conditions of the sign-off
configuration. It brings the cell to each state that RESET_B high allows (Q
low with A and B at 00, 10 or 01, and Q high with them at 11, 10 or 01), pulls
RESET_B low and then drives A and B high while the reset is held. Q must fall
and stay below 10 % of VDD for the whole time. It releases the reset with A
and B at 00, 10 or 01, and Q must stay below 10 % for 5 ns. From a release
at 00 it then raises and lowers both inputs, and Q must pass 90 % and 10 %.
The same session searches for the least RESET_B pulse that clears Q, from Q
high with A high and B low, by bisection to 1 ps.

.. list-table::
   :header-rows: 1

   * - condition
     - failed checks
     - RESET_B to Q fall, slowest (ps)
     - from the state
     - least RESET_B pulse (ps)
     - energy of a clear (fJ)
   * - tt_027C_1v80
     - 0
     - 269.6
     - Q = 1, A = B = 1
     - 190.7
     - 23.12
   * - ss_n40C_1v60
     - 0
     - 415.7
     - Q = 1, A = B = 1
     - 323.9
     - 17.02
   * - sf_n40C_1v60
     - 0
     - 466.0
     - Q = 1, A = B = 1
     - 314.1
     - 17.67
   * - sf_125C_1v60
     - 0
     - 346.6
     - Q = 1, A = B = 1
     - 217.0
     - 19.05
   * - fs_n40C_1v60
     - 0
     - 285.1
     - Q = 1, A = B = 1
     - 217.0
     - 16.73
   * - fs_125C_1v60
     - 0
     - 271.0
     - Q = 1, A = B = 1
     - 182.0
     - 17.89

The delay runs from RESET_B at 50 % to Q at 50 %. The clear is slowest from
both inputs high at every condition. The pulse widths run from 50 % to 50 %
of RESET_B. signoff runs the same deck as its ``clear`` bench, and its row
``c2_reset_fails`` holds the count of failed checks to 0 at every corner. The
figures come from ``make clear`` at commit ``3abbb2d``
(``build/clear/signoff/figures.tcl``).

Layout
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 10 sites, 4.60 um by 2.72 um (12.512 um^2)
   * - transistors in the layout's own extraction
     - 16, one finger each
   * - wiring capacitance (signoff ``pex``)
     - 6.66 fF
   * - taps
     - none (the row's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` ties the wells)

The cell holds two diffusion strips. The core strip carries the reset pair,
the stacks and the staticizer in six gate columns, R, B2, A2, A, B and QI
from left to right. Its nfet nodes run VGND, NRST, NFB, NRST, NMID, QN, NFB,
where NFB is the node between nQ and the parallel pair, and its pfet nodes
run QN, VPWR, PFB, VPWR, PMID, QN, PFB. The two inverters on QN share a
strip on the right, with nodes QI, the supplies and Q. The strip is at the
minimum widths under the staticizer's inverter and steps up to the output
pair's widths 0.075 um to the right of its gate (poly.4). The pull-up network
has four nodes with an odd number of devices (QN, PFB, QI and Q), so no
single pfet strip can hold all nine pfets, and the second strip costs one
diffusion gap.

A and A2 stand side by side and are joined by a poly bar across the NRST
gap, and the A pin sits on its contact. B and B2 are joined by a poly bar
above the pfets, so the inner pfets end at y = 2.125 um. The two NFB
contacts are joined on li1 above the nfet contacts, the two NRST contacts on
met1, and QN runs on met1 to the reset pfet's drain and to one contact on a
poly bar that joins the two inverter gates. QI runs from its drains to the
staticizer gates on li1. The Q contacts stand 0.05 um left of the Q pin's
track, and the Q li1 column is widened to take the pin. Above every pin the
met1 stays clear, so a router via on a pin keeps met1 spacing to every
wire.

The size comes from the LEF, the device count from
``build/lvs/bacelle__c2_conv_reset_1.spice`` (Magic ``ext2spice lvs``), and
the wiring capacitance from signoff's ``pex`` figure. The checks below come
from ``signoff run signoff/celements.toml`` at commit ``3abbb2d``, on a
working tree that differed from it only in documents and in one comment of
the cell's layout script. Its verdict was ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation in the kit's KLayout deck and Magic's full rules
   * - abutment
     - no violation on 115 side-by-side junctions in 14 rows, with the
       other C2 cells and the kit's cells
   * - lvs
     - 16 devices and 8 ports match, in the port order of the layout
   * - pex
     - 6.66 fF and 89 resistors of wiring
   * - lef
     - size 4.60 by 2.72 um, 8 pins, no metal outside a PIN or OBS
   * - original
     - differs from all 1170 kit cells
   * - logic
     - 44 steps agree with ``bacelle__c2_conv_reset_1.v`` and with the
       Liberty at tt and ss, and 96 steps with the Verilog at each of the
       four weakest-driver corners
   * - arcs
     - every delay, slew, capacitance, energy and leakage item of the cell
       within its bound at tt and ss, the clear arc at the slowest of its
       states, and the least RESET_B pulse met at 1.05 times its table value
       and missed at 0.7 times
   * - spec
     - ``c2_reset_hold_qcrit_fC`` and ``c2_reset_fails`` met at every
       corner, and ``c2_reset_pulse_fails`` at tt and ss
   * - routed
     - the block's GDS, with this cell as its fourth stage, passes DRC, and
       its LVS matches 82 devices

Timing
------

The tables below are read from the typical Liberty,
``lib/bacelle__tt_027C_1v80.lib``, at the corner tt_027C_1v80. The project's
characteriser (``make lib``, then ``make update-lib`` to copy it to
``lib/``) builds that file from ngspice runs on the RC netlist that
``signoff extract`` writes. The slow corner, ss_n40C_1v60, is in
``lib/bacelle__ss_n40C_1v60.lib``. You can regenerate the tables and the
figure with ``tclsh char/datasheet.tcl``. The Liberty behind them was
written by ``make lib`` and committed at ``ccf996e``.

Every arc from A and B to Q holds a ``when`` condition with the other input
and RESET_B high, because the cell switches only when its inputs agree and
its reset is released. The clear arc from RESET_B to Q has no ``when``. Its
delay is the slowest of the three states in which Q is high (A and B at 11,
10 and 01), as signoff's ``arcs`` check finds it. The rising arc from
RESET_B, ``when`` A and B are high, describes the release that the rule above
forbids, so that a timing tool can see it. The statetable holds RESET_B. In
the leakage states, Q names the value that the cell holds while the inputs
differ and RESET_B is high. The Liberty gives the cell the footprint
``bacelle__c2_conv_reset``, which no other cell shares.

Pin RESET_B carries a ``min_pulse_width`` table, the least low pulse that
clears Q at each input transition. It holds for any load on Q up to the pin's
``max_capacitance`` (0.1556 pF in the typical Liberty, 0.2480 pF in the slow
one). The characteriser searches it with 0.5 fF on Q, by bisection to 1 ps,
from Q high with A and B at 10 and at 01. It keeps the greater of the two and
adds 1 ps, because its check run at the found width must clear too. The
clear bench's pulse above is a different figure, with 10 fF on Q and A and B
at 10 only.

The pulse bench (``make clear-pulse``, ``bench/clear_pulse.tcl``) applies
the table as shipped. From Q high with A and B at 10 and at 01, it gives one
RESET_B pulse of the table's width plus 5 % (at least 2 ps) at each of the
table's transitions, into each load of the Q tables up to
``max_capacitance``. That is 98 cases at each Liberty corner, and Q must end
below 10 % of VDD in each. signoff runs it as its ``clear_pulse`` bench, and
its row ``c2_reset_pulse_fails`` holds the count of failures to 0 at
tt_027C_1v80 and ss_n40C_1v60. ``make clear-pulse`` at commit ``3abbb2d``
found no failure at either corner. At that commit, ``tclsh
bench/clear_pulse.tcl search`` found the least clearing pulse at
``max_capacitance`` 1 to 5 % shorter than at 0.5 fF at every transition
(144.6 against 149.0 ps at tt and 0.01 ns, 267.2 against 280.4 ps at ss and
0.01 ns).

.. include:: bacelle__c2_conv_reset_1.timing.rst

.. figure:: bacelle__c2_conv_reset_1.delay.svg

   Delay from A, B and RESET_B to Q against load, at the input transition of
   the tables.

Against the kit's maj3_1 and and2_1
-----------------------------------

The kit builds a C-element with reset from ``sky130_fd_sc_hd__maj3_1`` whose
X goes through ``sky130_fd_sc_hd__and2_1`` with RESET_B, and whose and2
output is fed back to C. The pair takes 13 sites (8 and 5, 5.98 um by
2.72 um, 16.266 um^2). The reset bench (``bench/study.tcl --bench reset``)
runs it from Magic's RC extraction of the kit's layout, with RESET_B high
and 10 fF on Q, in the same session as this cell and
``bacelle__c2_conv_1``, with 0.125 ns input ramps. The clear bench above
runs it under the same reset stimulus as this cell.

.. list-table::
   :header-rows: 1

   * - figure
     - ``bacelle__c2_conv_reset_1``, tt_027C_1v80
     - kit pair, tt_027C_1v80
     - ``bacelle__c2_conv_reset_1``, ss_n40C_1v60
     - kit pair, ss_n40C_1v60
   * - size
     - 10 sites, 12.512 um^2
     - 13 sites, 16.266 um^2
     - 
     - 
   * - A rise, A fall (ps)
     - 271.7, 366.6
     - 376.6, 557.0
     - 483.8, 640.5
     - 643.3, 1033.2
   * - B rise, B fall (ps)
     - 271.9, 364.0
     - 376.3, 548.5
     - 481.8, 638.2
     - 638.1, 1033.3
   * - RESET_B to Q fall, slowest (ps)
     - 269.6
     - 228.3
     - 415.7
     - 365.3
   * - least RESET_B pulse (ps)
     - 190.7
     - 353.0
     - 323.9
     - 688.2
   * - energy per rising, falling output (fJ)
     - 14.2, 23.1
     - 33.1, 36.8
     - 11.1, 17.1
     - 25.3, 27.6
   * - energy of a clear (fJ)
     - 23.12
     - 34.35
     - 17.02
     - 25.84

Energy is the supply energy of one output transition less leakage, with the
load's C V^2 taken off the rising output only. Each arc from A and B takes
at most 73 % of the same arc of the kit pair at tt_027C_1v80 and 76 % at
ss_n40C_1v60 (98 % at fs_125C_1v60, the highest of the six conditions), and
each transition takes less energy. The clear is the one arc where the kit
pair is faster, at every condition and by up to 31 % (at sf_n40C_1v60, 466.0
against 355.7 ps). Its least pulse is 42 to 57 % of the kit pair's. The arc
figures come from ``make reset`` at commit ``3abbb2d``
(``build/reset/signoff/figures.tcl``) and the reset figures from ``make
clear`` at the same commit.

Hold
----

The reset bench injects charge into QN while the inputs differ and RESET_B
is high. The least critical charge that flips Q is 8.373 fC (at fs_125C_1v60,
over the six sign-off conditions, Q unloaded), and the limit is at least
2.0 fC. signoff holds it as the row ``c2_reset_hold_qcrit_fC``. The figure
comes from ``make reset`` at commit ``3abbb2d``.

Status
------

The library is a draft, and its open items are listed in ``signoff/pending``.
