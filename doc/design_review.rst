Design review table
===================

This table tracks each finding of the plan's design review (R1 to R13) and
the two cases of the second review of the plan (S1 and S2), with the test or
run that covers it in this repository. A row marked *open* waits for the part
named in its last column, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A long-L keeper drawn at 0.36 um extracts as ``special_nfet_01v8``,
       which the kit models only for L from 0.15 to 0.18 um, so every
       simulation stops with "could not find a valid modelname" while LVS
       passes.
     - blocks release
     - Narrow nfets only at L up to 0.18 um with ``model=special_nfet_01v8``.
       Long keepers are ``nfet_01v8`` at 0.42 um or wider. The netlist step
       refuses a ``special_nfet_01v8`` with L above 0.18 um.
     - **Covered now.** ``tests/flow.test`` (guard cases at 0.18 and 0.181 um,
       a 0.36/1.0 keeper, a garbled and a missing L), and signoff ``logic``
       simulating the extracted cell at every corner of the configuration.
   * - R2
     - At minimum stacks a 0.42 um keeper with L below 4 um is never
       overwritten at sf, -40 C.
     - wrong result
     - Size keeper and stacks with a fight bench at sf and fs, 1.60 V, -40
       and 125 C, before layout.
     - **Covered now** for ``bacelle__c2_weak_1``. ``bench/fight.tcl`` sized
       the keeper (see the cell's datasheet), and signoff runs it as the
       ``fight`` bench for the spec row ``write_ns`` (at most 5.0 ns) at
       ``sf_1v60`` and ``fs_1v60``, -40 and 125 C. The rivals' rows wait for
       the study bench.
   * - R3
     - The falling-output energy comes out negative when C V^2 is taken off
       both edges.
     - wrong result
     - Take the load's C V^2 off the rising output only.
     - *Open*, waits for the study bench and the characteriser.
   * - R4
     - ``lef write -pinonly`` shrinks pins to their labels and the router
       stops with DRT-0085.
     - blocks release
     - Plain ``lef write``.
     - **Covered now** for the abstract: the flow's ``lef`` step writes plain
       LEF, and signoff ``lef`` passes. The routed block that proves access
       is *open* (``celements:routed``).
   * - R5
     - As a row cell the tapless array passes LVS, so the tap-removal fault
       is not caught.
     - blocks release
     - ``tests/cases/tap_row`` with ``row = false``, at most 28 um wide, and
       a fault that fails ``lvs``.
     - *Open*, waits for the tap row (``plan:row:tap_row``).
   * - R6
     - xschem and Magic exit 139 with HOME unset, and xschem exits 1 with
       HOME empty.
     - blocks release
     - ``.ci/run`` and the flow driver point HOME at ``build/home`` when it
       is unset, empty or not writable.
     - **Covered now.** ``tests/home.test`` builds the netlist and the layout
       under ``env -u HOME`` and ``HOME=``; ``tests/flow.test`` checks the
       choice for a set, empty, missing, file and read-only HOME.
   * - R7
     - A closed ring has no pins (PPL-0019) and never runs from an all-0 or
       all-1 start.
     - blocks release
     - A linear pipeline with ports at both ends.
     - *Open*, waits for the routed block (see S1).
   * - R8
     - VNB is a port, but no shape carried its label.
     - blocks release
     - A p-well shape in the template carries VNB.
     - **Covered now.** ``template/hd_row.tcl`` holds the p-well; signoff
       ``lvs`` matches all 7 ports of ``bacelle__c2_weak_1``.
   * - R9
     - One ngspice session per cell and corner instead of one per corner.
     - requirement missed
     - One study deck instantiates every cell and the reference.
     - *Open*, waits for the study bench.
   * - R10
     - Generated Verilog was not held to its rebuild.
     - drift unseen
     - ``[[rebuilt]]`` for ``verilog/*.v``.
     - *Open*. The Verilog of this release is the behaviour written in
       ``cells/CELL/CELL.v``, and nothing is generated yet.
   * - R11
     - A current into QN cannot flip a QN-high state, and an unbracketed
       bisection would be dropped by "the least taken".
     - wrong result
     - Inject with the flipping sign, fail an unbracketed search, limit at
       2.0 fC.
     - *Open*, waits for the study bench.
   * - R12
     - The mutex race has no Verilog answer, and a fixed offset step misses
       the unresolved window.
     - wrong result (release 2)
     - Own ``vectors`` with ``?`` on the race step, and a sweep that bisects
       the balance offset first.
     - *Open*, release 2.
   * - R13
     - Release 2 rows under signoff's own keys keep release 1 open.
     - release blocked
     - Parts not built yet take the project's own ``plan:`` keys.
     - **Covered now.** ``signoff/pending`` lists unbuilt parts under
       ``plan:`` keys, which signoff prints but does not match.
   * - S1
     - The release 1 pipeline does not clear itself with its requests held
       low. From (c1, c2, c3) = (0, 0, 1) with the input request and the
       final acknowledge low, c1 sees (0, 1), c2 sees (0, 0) and c3 sees
       (0, 1), so the state is stable and the receiver sees a false request.
       (1, 0, 1) is stable too.
     - wrong result
     - Each stage's acknowledge inverter becomes a kit nor2 with a shared
       active-high reset, so every C-element sees (0, 0) and clears in
       order while the input request is low.
     - *Open*. The case was worked through from the C-element's truth
       table, not simulated, because the pipeline is not built. The rule is
       in the description of ``plan:block:release1_pipeline``.
   * - S2
     - The overwrite limit accepts a keeper just past its critical length.
       QN then settles barely past the output inverter's threshold, nominal
       devices still write within 5.0 ns, and mismatch of a few tens of mV
       can leave real cells stuck.
     - wrong result
     - The fight bench also writes with both inputs stopping 0.1 V short of
       their new rail, and takes the worst of both output edges.
     - **Covered now** for ``bacelle__c2_weak_1``: the spec row
       ``write_short_ns`` (at most 5.0 ns at both overwrite corners and both
       temperatures) runs the fight bench with inputs 0.1 V short. The case
       held: with a 1.7 um keeper the layout writes in 1.666 ns with
       full-swing inputs at sf, -40 C, and is never written with inputs
       0.1 V short. The drawn 2.0 um keeper writes in 2.651 ns there, and
       its margin beyond 0.1 V is thin. These are the fight bench's figures
       at sf, -40 C on Magic's parasitic netlist at commit ``a2e059f``; the
       datasheet's Margin section gives the commands.
