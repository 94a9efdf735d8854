bacelle__c2_weak_1
==================

Two-input Muller C-element with a weak-feedback keeper, drive 1. This is a
draft: the cell is drawn, LVS-clean and abstracted, but it has no Liberty
yet, so the delay, energy and hold figures of the study are not given here.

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

The cell has no reset. After power-up Q is unknown until A and B agree.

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
     - data inputs, 0.2475 um^2 of gate each (``ANTENNAGATEAREA`` in the LEF
       from ``make lef`` at commit ``a2e059f``)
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

Circuit
-------

QN is pulled down by two series nfets (A next to VGND, B next to QN) and up by
two series pfets (A next to VPWR, B next to QN). The output inverter drives Q
from QN, and a weak inverter with long gates feeds Q back to QN.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W (um)
     - L (um)
   * - MNA, MNB (stack)
     - ``sky130_fd_pr__nfet_01v8``
     - 0.65
     - 0.15
   * - MPA, MPB (stack)
     - ``sky130_fd_pr__pfet_01v8``
     - 1.00
     - 0.15
   * - MNOUT, MPOUT (output)
     - nfet_01v8, pfet_01v8
     - 0.65, 1.00
     - 0.15
   * - MNKEEP, MPKEEP (keeper)
     - nfet_01v8, pfet_01v8
     - 0.42
     - 2.0

The pfets are standard threshold. The kit's drive-1 cells use
``pfet_01v8_hvt``, so delay and leakage do not compare like for like with them.

Layout
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 9 sites, 4.14 um by 2.72 um (11.261 um^2)
   * - transistors in the layout's own extraction
     - 8
   * - taps
     - none; the cell relies on the row's ``sky130_fd_sc_hd__tapvpwrvgnd_1``

The cell is one diffusion strip with four gate columns: the A and B stack, the
2.0 um keeper gate, and the output gate. The keeper's length sets the width.
The QN wire crosses over the keeper gate to the output gate's pad, and the Q
wire returns above it to the keeper's pad. The output column is slid right, if
needed, until its strap holds a pin track, so every signal pin sits on the
li1 track grid.

Figures from ``make test`` at commit ``a2e059f``: the size from
``build/lef/bacelle__c2_weak_1.lef``, the area from signoff's ``lvs`` figure
``bacelle__c2_weak_1.area_um2``, and the transistor count from the devices
in ``build/lvs/bacelle__c2_weak_1.spice`` (Magic ``ext2spice lvs``).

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
falling at sf, -40 C, where the slow pfet stack lifts QN against the fast
keeper nfet.

signoff runs the same bench at its corners ``sf_1v60`` and ``fs_1v60`` for
two spec rows, ``write_ns`` (full swing) and ``write_short_ns`` (0.1 V short),
each at most 5.0 ns at -40 and 125 C. ``make fight`` prints every write on the
sign-off netlist. From ``make fight`` (``tclsh bench/fight.tcl --netlist
build/extracted/bacelle__c2_weak_1.spice``) at commit ``a2e059f``, with the
worst of both input orders:

.. list-table::
   :header-rows: 1

   * - condition
     - Q rise, full (ns)
     - Q fall, full (ns)
     - Q rise, 0.1 V short (ns)
     - Q fall, 0.1 V short (ns)
   * - sf, -40 C
     - 0.744
     - 1.443
     - 0.747
     - 2.651
   * - sf, 125 C
     - 0.616
     - 0.833
     - 0.620
     - 0.854
   * - fs, -40 C
     - 0.801
     - 1.043
     - 0.807
     - 1.079
   * - fs, 125 C
     - 0.765
     - 0.679
     - 0.772
     - 0.694

While the inputs disagree, Q stays within 0.8 mV of its rail in every case
(the bench fails a hold that leaves the same 10 % band that ``write_ns`` uses).
On the schematic netlist (``tclsh bench/fight.tcl --netlist
build/schematic/bacelle__c2_weak_1.spice``, same commit) the worst write is
3.169 ns (Q falling, 0.1 V short, sf, -40 C), slower than the extracted
figure because the schematic's diffusion estimate (0.29 um beyond each gate)
is larger than the drawn diffusions.

The sizes were chosen from a sweep on the bench's sizing model
(``tclsh bench/fight.tcl --jobs 4 --build build/fight_sweep --lk
0.5,1,1.5,2,2.5,3,4,5,6 --wn 0.42,0.52,0.65,0.84 --wp 0.42,0.65,1.00,1.26``,
bench as at commit ``df2da2b``). With stacks up to 0.65 um (n) and 1.00 um
(p), which fit the row's diffusion bands, the shortest keeper that passes
both cases at all four conditions is 2.0 um with the 1.00 um pfet stack. With
a 0.65 um pfet stack the keeper must be 4 um long, and with 0.42 um no keeper
up to 6 um passes.

Margin
------

The short-input write at sf, -40 C has a cliff close to the chosen size.
The table gives the Q-falling write at sf, -40 C on Magic's parasitic
netlist (``make pex``) of the layout drawn with other keeper lengths (``set kl``
in ``layout.tcl``), with the inputs stopping short of their rail by other
amounts (``short_gap`` in ``bench/fight.tcl``). These probes were run on
edited copies of a clone at commit ``a2e059f`` and are not part of
``make test``. At L = 2.0 um the parasitic netlist gives the same write times
as the sign-off netlist.

.. list-table::
   :header-rows: 1

   * - keeper L
     - width
     - full swing (ns)
     - 0.10 V short (ns)
     - 0.15 V short (ns)
     - 0.20 V short (ns)
   * - 1.5 um
     - 8 sites
     - 2.241
     - never
     - never
     - never
   * - 1.7 um
     - 9 sites
     - 1.666
     - never
     - never
     - never
   * - 2.0 um (this cell)
     - 9 sites
     - 1.443
     - 2.651
     - never
     - never
   * - 2.4 um
     - 10 sites
     - 1.348
     - 1.785
     - 2.783
     - never

"never" means that Q did not reach its rail within 40 ns. This cell meets the
0.1 V short-input case with 2.3 ns to spare, but a shortfall between 0.10 and
0.15 V leaves it stuck at sf, -40 C. A 10-site version with a 2.4 um keeper
holds up to 0.15 V. At 1.7 um the output column must slide right to reach a
pin track, so that length saves no site. No mismatch (Monte Carlo) run has
been made.

Cross-check
-----------

``tests/fight_cross.test`` runs a second, separately written deck with its own
stimulus and measures at sf, -40 C on the sizing model, and compares it with
the fight bench's B-last, full-swing writes. At commit ``a2e059f`` both gave
1.447 ns for Q falling and 0.713 ns for Q rising; the test allows 10 %, and
checks that the two edges differ by more than that.

Not yet available
-----------------

Liberty, delays per arc, energy per transition and ``hold_qcrit_fC`` come
with the characteriser and the study bench. ``signoff/pending`` lists them.
