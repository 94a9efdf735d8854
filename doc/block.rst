Routed block: five-stage Muller pipeline
========================================

``bacelle_pipeline`` is a linear Muller pipeline of five stages, one for each
row cell of the library, placed and routed on sky130hd by
OpenROAD-flow-scripts. It shows that every row cell routes as drawn, and its
GDS is what signoff's ``routed`` check judges with DRC and LVS. The fourth
stage is built on the reset cell ``bacelle__c2_conv_reset_1`` and clears
through its own RESET_B. The fifth stage, on the drive-2 cell
``bacelle__c2_conv_2``, drives the output port ``req_out``, which is the
widest load of the pipeline.

Design
------

Stage i is a C-element whose A input is the previous stage's output and whose
B input is the acknowledge, the inverted output of the next stage. The last
stage takes its acknowledge from ``ack_in``. Stages 1, 2, 3 and 5 form the
acknowledge with a ``sky130_fd_sc_hd__nor2_1`` of the next stage's output and
``reset``, so while ``reset`` is high their B inputs are 0. Stage 4 has a
plain ``sky130_fd_sc_hd__inv_1`` as its acknowledge, and its RESET_B is
driven by one more ``inv_1`` from ``reset``. With ``reset`` high and
``req_in`` held low, every stage sees A = 0 and B = 0 (or RESET_B = 0) and
clears.

.. list-table::
   :header-rows: 1

   * - stage
     - instance
     - cell
     - A
     - B
     - Q
     - cleared by
   * - 1
     - ``stage_1_c``
     - ``bacelle__c2_weak_1``
     - ``req_in``
     - ``ack_1``
     - ``ack_out``
     - ``stage_1_ack``
   * - 2
     - ``stage_2_c``
     - ``bacelle__c2_conv_1``
     - ``ack_out``
     - ``ack_2``
     - ``stage_2``
     - ``stage_2_ack``
   * - 3
     - ``stage_3_c``
     - ``bacelle__c2_sym_1``
     - ``stage_2``
     - ``ack_3``
     - ``stage_3``
     - ``stage_3_ack``
   * - 4
     - ``stage_4_c``
     - ``bacelle__c2_conv_reset_1``
     - ``stage_3``
     - ``ack_4``
     - ``stage_4``
     - its own RESET_B, on ``reset_b``
   * - 5
     - ``stage_5_c``
     - ``bacelle__c2_conv_2``
     - ``stage_4``
     - ``ack_5``
     - ``req_out``
     - ``stage_5_ack``

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - inputs
     - output
   * - ``stage_1_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``stage_2``, ``reset``
     - ``ack_1``
   * - ``stage_2_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``stage_3``, ``reset``
     - ``ack_2``
   * - ``stage_3_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``stage_4``, ``reset``
     - ``ack_3``
   * - ``stage_4_ack``
     - ``sky130_fd_sc_hd__inv_1``
     - ``req_out``
     - ``ack_4``
   * - ``stage_4_reset``
     - ``sky130_fd_sc_hd__inv_1``
     - ``reset``
     - ``reset_b``
   * - ``stage_5_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``ack_in``, ``reset``
     - ``ack_5``

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``req_in``
     - input
     - request from the sender, four-phase
   * - ``ack_out``
     - output
     - acknowledge to the sender (stage 1's output)
   * - ``req_out``
     - output
     - request to the receiver (stage 5's output)
   * - ``ack_in``
     - input
     - acknowledge from the receiver
   * - ``reset``
     - input
     - active high, clears every stage while ``req_in`` is low

The netlist is ``block/bacelle_pipeline.v`` and is not synthesised.

Reset of stage 4
----------------

While ``reset_b`` is low, ``bacelle__c2_conv_reset_1`` holds Q low whatever A
and B do. Its release rule is that RESET_B may rise only while A and B are not
both high, because with both high at the release Q rises.

The rule holds in the block. Stage 4's A is stage 3's output, and stage 3
clears under reset like stages 1 and 2, because ``req_in`` is low and each of
their acknowledges is 0. Stage 3 can rise again only after ``ack_out`` and
``stage_2`` have risen, which needs ``req_in`` high, so A is still low when
``reset_b`` rises, whatever the skew between the inverter and the nor2 gates.
B is then high (stage 5 has cleared, so ``ack_4`` is 1), which only leaves Q
holding its 0. You must therefore keep ``req_in`` low until ``reset`` has
fallen, as for every other stage. Both simulations below release reset with
``req_in`` low and check that no stage moves before the first request.

Build
-----

``make block`` runs OpenROAD-flow-scripts with ``block/config.mk`` into
``build/block/work`` and copies the final odb, GDS, netlist and SDC to
``build/block/``. The configuration takes ``SYNTH_NETLIST_FILES`` from the
netlist, and ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS`` and ``ADDITIONAL_LIBS``
(the typical Liberty) from the project's own build. It sets
``DONT_BUFFER_PORTS = 1``, because buffers on the handshake ports would sit
inside the loops. The die is 46 um by 46 um with a core of 34.96 um by
35.36 um, because the platform's power grid stops with PDN-0185 on a core
below about 30 um.

Both conventional cells carry the Liberty footprint ``bacelle__c2_conv``, and
the platform sets ``MATCH_CELL_FOOTPRINT = 1``, so the resizer is allowed to
swap one for the other. The reset cell has a footprint of its own
(``bacelle__c2_conv_reset``). In the build below the resizer changed no
instance, because the SDC has no clock and no net breaks a slew or
capacitance limit, and the final netlist keeps ``bacelle__c2_conv_2`` on
``stage_5_c``. The post-route simulation runs on that netlist.

The pipeline has no clock. ``block/constraint.sdc`` cuts each handshake loop
with ``set_disable_timing`` at the acknowledge gate that closes it:
``stage_1_ack`` (stages 1 and 2), ``stage_2_ack`` (stages 2 and 3),
``stage_3_ack`` (stages 3 and 4) and ``stage_4_ack`` (stages 4 and 5). The
path from ``reset`` through ``stage_4_reset`` to RESET_B closes no loop.
OpenSTA's levelization lists the loops whatever the SDC says, so
``block/loops.tcl`` reads its loop list and its disabled arcs and fails when a
loop has no arc that a constraint disables. It also fails when OpenSTA lists
no loop at all, because every handshake of the pipeline closes one, so an
empty list means that OpenSTA did not see the netlist as drawn. ``make block``
runs it on the final netlist and SDC, and it prints every file it reads and
every loop with its verdict.

Results
-------

The figures below come from ``make block`` at commit ``3abbb2d``. signoff's
``routed`` check (``signoff run signoff/celements.toml`` at the same commit)
found no DRC violation in the routed GDS with KLayout and Magic, and its LVS
matched 82 devices.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 46 um by 46 um
   * - instances
     - 181: 5 C2 cells, 4 ``nor2_1``, 2 ``inv_1``, 15 ``tapvpwrvgnd_1``,
       155 fill cells (17 ``fill_1``, 18 ``fill_2``, 26 ``fill_4``,
       94 ``fill_8``)
   * - area
     - 99 um\ :sup:`2` of cells in a core of 1236 um\ :sup:`2` (8 %), of
       which the C2 cells and the kit gates take 80 um\ :sup:`2` and the taps
       19 um\ :sup:`2`
   * - detailed-route violations
     - 8 after the first iteration, 0 at the end
   * - wire length
     - 150 um on met1 to met3, 69 vias
   * - loops
     - 7 listed by OpenSTA (the loops closed by ``stage_2_ack``,
       ``stage_3_ack`` and ``stage_4_ack`` once for each of the two B arcs of
       stages 2, 3 and 4), 0 left open
   * - run time
     - 22 s for the flow's own steps, by the elapsed times that
       OpenROAD-flow-scripts prints for each step

Simulation
----------

``tests/block.test`` runs the pipeline in Verilog before and after routing,
with the cells' generated models from ``verilog/`` and the kit's models. With
``reset`` high and ``req_in`` low, stage 4's output and both ports must be 0
(not x) after 10 ns. ``reset`` then falls, and stage 4 must stay at 0 until
the first token has entered at ``ack_out``, and both ports must still be 0
10 ns later. Then eight tokens must pass under four-phase environments at both
ends, the sender answering after 2 ns and the receiver after 3 ns, with every
wait bounded at 50 ns. The same test runs four broken netlists, which must
fail.

.. list-table::
   :header-rows: 1

   * - broken netlist
     - failure
   * - stage 2 acknowledged by stage 1 instead of stage 3
     - tokens are lost
   * - ``reset`` replaced by 0 on ``stage_5_ack``
     - ``req_out`` is x after reset
   * - stage 4's RESET_B tied high
     - ``stage_4`` is x after reset
   * - stage 4's A tied high, which breaks the release rule
     - ``stage_4`` rises when reset falls, with no token sent

``bench/pipeline.tcl`` runs the pipeline in ngspice at tt, 27 C, 1.80 V, on
the cells' RC netlists and the netlists of the kit's ``nor2_1`` and ``inv_1``
from ``signoff extract``. Thirty-two copies start from every combination of
stage outputs, set with ``.ic``. Each copy has its own ``inv_1`` from
``reset`` to stage 4's RESET_B, as in the block. With ``reset`` high and
``req_in`` low every stage output must fall below 10 % of the supply within
10 ns. ``reset`` then falls at 11 ns, and every stage output must stay below
10 % of the supply until ``req_in`` rises at 13 ns. The receiver answers
through a 1 ns delay, and ``ack_out`` and ``req_out`` must both pass 90 % of
the supply within 10 ns of the request. The copies are shared between two
ngspice sessions of 16, which run at once.

.. list-table::
   :header-rows: 1

   * - figure (every start state)
     - value
   * - stage outputs under reset
     - 0.26 uV to 3.1 uV
   * - highest stage output from the release of reset to ``req_in``
     - 22 mV to 24 mV
   * - ``req_in`` to ``ack_out``, 50 % to 50 %
     - 0.2352 ns
   * - ``req_in`` to ``req_out``, 50 % to 50 %
     - 0.9892 ns to 0.9893 ns, or 0.9901 ns from the four start states with
       stages 3, 4 and 5 low
   * - run time
     - 115 s and 128 s for the two sessions, run at once

These figures come from ``tclsh tests/all.tcl block``, which runs
``bench/pipeline.tcl``, at commit ``3abbb2d``. The small rises after the
release come just after ``reset`` has fallen, when the acknowledges and
``reset_b`` switch, and stay far below the 0.18 V limit. The copies are split because a trial of this bench with all 32
copies in one session took 286 s. The kit gates' netlists carry capacitance
only, because ``signoff extract`` adds wire resistance only for the listed
cells.

The same test also runs one copy with stage 4's A on the supply and
``req_in`` held low, and the bench must report that ``stage_4`` rises after
the release of reset.

``tests/block.test`` compares the two delays from the start state with every
stage low with OpenSTA on the typical Liberty and the pre-route netlist, with
the same 0.06 ns input transition. OpenSTA gives 0.2351 ns to ``ack_out`` and
0.9616 ns to ``req_out``, within 0.03 % and 3.0 % of ngspice, and the test
allows 5 % (``tclsh tests/all.tcl block`` at commit ``3abbb2d``).
