Release 1 block: three-stage Muller pipeline
=============================================

``bacelle_pipeline`` is a linear Muller pipeline of three stages, one for each
C2 cell, placed and routed on sky130hd by OpenROAD-flow-scripts. It shows that
every row cell routes as drawn, and its GDS passes signoff's DRC and LVS as
the ``routed`` check.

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
     - ``req_out``
   * - ``stage_1_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``stage_2``
     - ``reset``
     - ``ack_1``
   * - ``stage_2_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``req_out``
     - ``reset``
     - ``ack_2``
   * - ``stage_3_ack``
     - ``sky130_fd_sc_hd__nor2_1``
     - ``ack_in``
     - ``reset``
     - ``ack_3``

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
     - request to the receiver (stage 3's output)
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

The pipeline has no clock. ``block/constraint.sdc`` cuts each handshake loop
with ``set_disable_timing`` at the acknowledge gate that closes it: stage 1 to
stage 2 through ``stage_1_ack``, and stage 2 to stage 3 through
``stage_2_ack``. OpenSTA's levelization lists the loops whatever the SDC says,
so ``block/loops.tcl`` reads its loop list and its disabled arcs and fails
when a loop has no arc that a constraint disables. It also fails when OpenSTA
lists no loop at all, because every handshake of the pipeline closes one, so
an empty list means that OpenSTA did not see the netlist as drawn. ``make block`` runs it on
the final netlist and SDC, and it prints every file it reads and every loop
with its verdict.

Results
-------

The figures below come from ``make block`` and ``signoff run
signoff/celements.toml`` in ``bash .ci/run`` on a fresh clone at commit
``a6e05c4``, run on two cores (``taskset -c 0,1``). ``make block`` at commit
``faeaf2f``, with the cells' inner nfets at 0.36 um, gave the same instances,
route violations, wire length, vias and loops.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 46 um by 46 um
   * - instances
     - 3 C2 cells, 3 ``nor2_1``, 15 ``tapvpwrvgnd_1``, 157 fill cells (17
       ``fill_1``, 15 ``fill_2``, 27 ``fill_4``, 98 ``fill_8``)
   * - detailed-route violations
     - 2 after the first iteration, 0 at the end
   * - wire length
     - 143 um on met1 to met3, 38 vias
   * - loops
     - 3 listed by OpenSTA (the second loop once for each of stage 2's two
       B arcs), 0 left open
   * - signoff ``routed``
     - every C2 cell as now drawn, Magic and KLayout DRC clean, LVS 46
       devices match
   * - run time on two cores
     - 75 s from the start of OpenROAD-flow-scripts to the end of the loop
       check, of which the flow's own steps took 34 s, in a CI run of
       15.5 min

Simulation
----------

``tests/block.test`` runs the pipeline in Verilog before and after routing,
with the cells' generated models from ``verilog/`` and the kit's models. With
``reset`` high and ``req_in`` low both outputs must be 0 (not x) after 10 ns.
Then eight tokens must pass under four-phase environments at both ends, the
sender answering after 2 ns and the receiver after 3 ns, with every wait
bounded at 50 ns. The same test runs two broken netlists, which must fail.

``bench/pipeline.tcl`` runs the pipeline in ngspice at tt, 27 C, 1.80 V, on the
cells' RC netlists and the kit nor2's netlist from ``signoff extract``. Eight
copies start from every combination of stage outputs, set with ``.ic``. With
``reset`` high and ``req_in`` low every stage output must fall below 10 % of
the supply within 10 ns. Then ``reset`` falls, ``req_in`` rises once and the
receiver answers through a 1 ns delay, and ``ack_out`` and ``req_out`` must
both pass 90 % of the supply within 10 ns.

.. list-table::
   :header-rows: 1

   * - figure (every start state)
     - value
   * - stage outputs under reset
     - 0.28 uV to 3.1 uV
   * - ``req_in`` to ``ack_out``, 50 % to 50 %
     - 0.2356 ns
   * - ``req_in`` to ``req_out``, 50 % to 50 %
     - 0.5755 ns

These figures come from ``tclsh bench/pipeline.tcl`` at commit ``faeaf2f``.
The delays are the same from every start state, because every stage has
cleared before the token starts. The kit nor2's netlist carries capacitance
only, because ``signoff extract`` adds wire resistance only for the listed
cells.

``tests/block.test`` compares the two delays with OpenSTA on the typical
Liberty and the pre-route netlist, with the same 0.06 ns input transition.
OpenSTA gives 0.2351 ns to ``ack_out`` and 0.5616 ns to ``req_out``, within
0.3 % and 2.5 % of ngspice, and the test allows 5 % (``tclsh
tests/all.tcl block`` at commit ``faeaf2f``).
