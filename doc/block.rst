Release 1 block: four-stage Muller pipeline
===========================================

``bacelle_pipeline`` is a linear Muller pipeline of four stages, one for each
C2 cell, placed and routed on sky130hd by OpenROAD-flow-scripts. It shows that
every row cell routes as drawn, and its GDS passes signoff's DRC and LVS as
the ``routed`` check. The fourth stage, on the drive-2 cell
``bacelle__c2_conv_2``, drives the output port ``req_out``, which is the
widest load of the pipeline.

Design
------

Stage i is a C-element whose A input is the previous stage's output and whose
B input is the acknowledge ``sky130_fd_sc_hd__nor2_1(next stage's output,
reset)``. The last stage takes its acknowledge from ``ack_in``. While
``reset`` is high every nor2 drives 0, so with ``req_in`` held low every
C-element sees A = 0 and B = 0 and clears in order.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - A
     - B
     - output
   * - ``stage_1_c``
     - ``bacelle__c2_weak_1``
     - ``req_in``
     - ``ack_1``
     - ``ack_out``
   * - ``stage_2_c``
     - ``bacelle__c2_conv_1``
     - ``ack_out``
     - ``ack_2``
     - ``stage_2``
   * - ``stage_3_c``
     - ``bacelle__c2_sym_1``
     - ``stage_2``
     - ``ack_3``
     - ``stage_3``
   * - ``stage_4_c``
     - ``bacelle__c2_conv_2``
     - ``stage_3``
     - ``ack_4``
     - ``req_out``
   * - ``stage_1_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``stage_2``
     - ``reset``
     - ``ack_1``
   * - ``stage_2_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``stage_3``
     - ``reset``
     - ``ack_2``
   * - ``stage_3_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``req_out``
     - ``reset``
     - ``ack_3``
   * - ``stage_4_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``ack_in``
     - ``reset``
     - ``ack_4``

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
     - request to the receiver (stage 4's output)
   * - ``ack_in``
     - input
     - acknowledge from the receiver
   * - ``reset``
     - input
     - active high, clears every stage while ``req_in`` is low

The netlist is ``block/bacelle_pipeline.v`` and is not synthesised.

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
swap one for the other. In the build below it resized no instance, because
the SDC has no clock and no net breaks a slew or capacitance limit, and the
final netlist keeps ``bacelle__c2_conv_2`` on ``stage_4_c``. The post-route
simulation runs on that netlist, and signoff's ``routed`` check finds each
cell in the routed odb and GDS.

The pipeline has no clock. ``block/constraint.sdc`` cuts each handshake loop
with ``set_disable_timing`` at the acknowledge gate that closes it: stage 1 to
stage 2 through ``stage_1_ack``, stage 2 to stage 3 through ``stage_2_ack``,
and stage 3 to stage 4 through ``stage_3_ack``. OpenSTA's levelization lists
the loops whatever the SDC says, so ``block/loops.tcl`` reads its loop list
and its disabled arcs and fails when a loop has no arc that a constraint
disables. It also fails when OpenSTA lists no loop at all, because every
handshake of the pipeline closes one, so an empty list means that OpenSTA did
not see the netlist as drawn. ``make block`` runs it on the final netlist and
SDC, and it prints every file it reads and every loop with its verdict.

Results
-------

The figures below come from ``make block`` at commit ``c67f084`` and from
``signoff run signoff/celements.toml`` at commit ``290f40e``, which changed
only the README.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 46 um by 46 um
   * - instances
     - 178: 4 C2 cells, 4 ``nor2_1``, 15 ``tapvpwrvgnd_1``, 155 fill cells
       (15 ``fill_1``, 17 ``fill_2``, 27 ``fill_4``, 96 ``fill_8``)
   * - area
     - 79 um\ :sup:`2` of cells in a core of 1236 um\ :sup:`2` (6 %), of
       which the C2 cells and the ``nor2_1`` gates take 60 um\ :sup:`2` and
       the taps 19 um\ :sup:`2`
   * - detailed-route violations
     - 2 after the first iteration, 0 at the end
   * - wire length
     - 126 um on met1 to met3, 51 vias
   * - loops
     - 5 listed by OpenSTA (the second and third loops once for each of the
       two B arcs of stage 2 and stage 3), 0 left open
   * - signoff ``routed``
     - every C2 cell as now drawn, Magic and KLayout DRC clean, LVS 62
       devices match
   * - run time on three cores
     - 96 s for ``taskset -c 0,1,2 make block``, of which the flow's own
       steps took 41 s, on an uncommitted working tree whose cells equal
       commit ``a4fb4ed``

Simulation
----------

``tests/block.test`` runs the pipeline in Verilog before and after routing,
with the cells' generated models from ``verilog/`` and the kit's models. With
``reset`` high and ``req_in`` low both outputs must be 0 (not x) after 10 ns.
Then eight tokens must pass under four-phase environments at both ends, the
sender answering after 2 ns and the receiver after 3 ns, with every wait
bounded at 50 ns. The same test runs two broken netlists, which must fail.

``bench/pipeline.tcl`` runs the pipeline in ngspice at tt, 27 C, 1.80 V, on
the cells' RC netlists and the kit nor2's netlist from ``signoff extract``.
Sixteen copies start from every combination of stage outputs, set with
``.ic``. With ``reset`` high and ``req_in`` low every stage output must fall
below 10 % of the supply within 10 ns. Then ``reset`` falls, ``req_in`` rises
once and the receiver answers through a 1 ns delay, and ``ack_out`` and
``req_out`` must both pass 90 % of the supply within 10 ns.

.. list-table::
   :header-rows: 1

   * - figure (every start state)
     - value
   * - stage outputs under reset
     - 0.27 uV to 3.1 uV
   * - ``req_in`` to ``ack_out``, 50 % to 50 %
     - 0.2356 ns
   * - ``req_in`` to ``req_out``, 50 % to 50 %
     - 0.7547 ns

These figures come from ``tclsh tests/all.tcl block``, which runs
``bench/pipeline.tcl``, at commit ``290f40e``. The delays are the
same from every start state, because every stage has cleared before the token
starts. The kit nor2's netlist carries capacitance only, because ``signoff
extract`` adds wire resistance only for the listed cells.

``tests/block.test`` compares the two delays with OpenSTA on the typical
Liberty and the pre-route netlist, with the same 0.06 ns input transition.
OpenSTA gives 0.2351 ns to ``ack_out`` and 0.7339 ns to ``req_out``, within
0.3 % and 2.9 % of ngspice, and the test allows 5 % (``tclsh tests/all.tcl
block`` at commit ``290f40e``).
