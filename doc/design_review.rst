Design review table
===================

This table tracks each finding of the plan's design reviews (R1 to R21), the
two cases of the second review of the plan (S1 and S2), the routed trial
that failed on hvtp (B1) and the faults found in release 1's own figures and
checks (F1 to F24), with the test or run that covers it in this repository. A row marked *open* waits for the part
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
       Long keepers are ``nfet_01v8`` at 0.42 um or wider. The netlist step,
       and the lvs and pex steps on Magic's netlists, refuse a
       ``special_nfet_01v8`` with L outside 0.15 to 0.18 um or W outside 0.36
       to 0.42 um, an ``nfet_01v8`` under 0.42 um or with L under 0.15 um,
       and a netlist with no nfet (see F17).
     - **Covered now.** ``tests/flow.test`` (guard cases at 0.149, 0.15, 0.18
       and 0.181 um, a 0.36/1.0 keeper, a garbled and a missing L, W at 0.359
       and 0.421 um, a missing W, ``nfet_01v8`` at 0.419 um and as two
       0.36 um fingers, M lines, an empty netlist and one without an nfet),
       and signoff ``logic`` simulating the extracted cell at every corner of
       the configuration.
   * - R2
     - At minimum stacks a 0.42 um keeper with L below 4 um is never
       overwritten at sf, -40 C.
     - wrong result
     - Size keeper and stacks with a fight bench at sf and fs, 1.60 V, -40
       and 125 C, before layout.
     - **Covered now** for ``bacelle__c2_weak_1``. ``bench/fight.tcl`` sized
       the keeper (see the cell's datasheet), and signoff runs it as the
       ``fight`` bench for the spec row ``write_ns`` (at most 5.0 ns) at
       sf and fs, 1.60 V, -40 and 125 C (the corners ``sf_n40C_1v60``,
       ``sf_125C_1v60``, ``fs_n40C_1v60`` and ``fs_125C_1v60``), on the RC
       netlist (``parasitics = "rc"``). The worst write there is 1.327 ns with
       full-swing inputs (``make fight`` at commit ``7a79aab``). The study
       bench holds all three cells to the same limit at the same corners. The
       worst writes are 1.327, 1.169 and 0.906 ns for the weak, conventional
       and symmetric cells (``make study`` at commit ``faeaf2f``).
   * - R3
     - The falling-output energy comes out negative when C V^2 is taken off
       both edges.
     - wrong result
     - Take the load's C V^2 off the rising output only.
     - **Covered now** for the study. ``study::energy`` in
       ``bench/studylib.tcl`` takes the load's C V^2 off the rising output
       only, and ``tests/study.test`` checks both edges against hand figures
       on a written log. The cross-check in ``bench/study_cross.tcl`` runs
       ``bacelle__c2_conv_1`` at tt with 10 and 20 fF: the rising output's raw
       energy grows by 32.65 fJ against the hand figure 10 fF * (1.80 V)^2 =
       32.40 fJ, and the falling output's energy changes by 0.17 fJ (``make
       study`` at commit ``50384c2``). For Liberty, ``char::point_figures``
       in ``char/charlib.tcl`` does the same, ``tests/char.test`` checks both
       edges against hand figures, and signoff's ``arcs`` check compares each
       cell's rise plus fall energy with its own simulation at both corners.
   * - R4
     - ``lef write -pinonly`` shrinks pins to their labels and the router
       stops with DRT-0085.
     - blocks release
     - Plain ``lef write``.
     - **Covered now.** The flow's ``lef`` step writes plain LEF, and
       signoff ``lef`` passes. The release 1 block (``doc/block.rst``) routes
       all three C2 cells from these abstracts with no detailed-route
       violation left, and signoff ``routed`` passes it (``bash .ci/run`` at
       commit ``a6e05c4``).
   * - R5
     - As a row cell the tapless array passes LVS, so the tap-removal fault
       is not caught.
     - blocks release
     - ``tests/cases/tap_row`` with ``row = false``, at most 28 um wide, and
       a fault that fails ``lvs``.
     - **Covered now.** ``tests/cases/tap_row`` holds the kit tap and the
       three row cells (26 sites, 11.96 um wide, listed with ``row = false``), and the
       fault ``tests/faults/tap_row_without_tap.patch`` fails ``lvs``. With
       that patch applied to a copy at commit ``a69f796``, ``signoff run
       signoff/celements.toml --only drc -v`` passed the kit's KLayout deck
       on the tapless row (no item reported) and failed three of Magic's
       rules on it: nwell.4 (1), LU.2 (23) and LU.3 (26). Those three stand
       as a listed miss against the expectation that the tapless array
       passes DRC. Every other cell and array passed both decks in that run.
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
     - **Covered now.** ``block/bacelle_pipeline.v`` has ``req_in`` and
       ``ack_out`` at one end and ``req_out`` and ``ack_in`` at the other,
       and ORFS places its pins and routes it (``make block``).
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
     - **Covered now.** ``tclsh bench/study.tcl deck`` writes one deck with
       every study cell and both reference columns, and signoff runs it once
       at each of the six corners of ``signoff/celements.toml`` as the
       ``study`` bench. ``make study`` and ``make sweep`` run the same deck
       once per condition (six and two, and fifteen).
   * - R10
     - Generated Verilog was not held to its rebuild.
     - drift unseen
     - ``[[rebuilt]]`` for ``verilog/*.v``.
     - *Closed*. ``char/verilog.tcl`` writes ``verilog/CELL.v`` from the
       behaviour in ``cells/CELL/CELL.v`` and the typical Liberty's delays,
       and ``signoff/celements.toml`` holds ``verilog/*.v`` to
       ``build/verilog/*.v`` under ``[[rebuilt]]``, as it holds ``lib/*.lib``
       to ``build/lib/*.lib``.
   * - R11
     - A current into QN cannot flip a QN-high state, and an unbracketed
       bisection would be dropped by "the least taken".
     - wrong result
     - Inject with the flipping sign, fail an unbracketed search, limit at
       2.0 fC.
     - **Covered now.** The study deck puts charge into QN when Q is held
       high and takes it out when Q is held low, checks both ends of 0.05 to
       50 fC before 13 bisection steps, and ``study::qcrit`` fails a search
       that never flips and gives 0.05 fC for one that flips at the lowest
       charge. ``tests/study.test`` runs the search in ngspice on behavioural
       cells whose critical charge follows from their capacitance and
       threshold (0.45 and 1.35 fC, in both orders of the weaker state), on
       one that never flips and on one that flips at the lowest charge. signoff holds every cell to at least
       2.0 fC at every corner. The least figure is 6.12 fC
       (``bacelle__c2_conv_1`` at sf, -40 C, ``make study`` at commit
       ``50384c2``).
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
     - **Covered now.** ``bench/pipeline.tcl``, run by ``tests/block.test``,
       starts 32 copies of the pipeline from every state of the five
       stage outputs, (0, 0, 1, 0, 0) and (1, 0, 1, 0, 0) among them, on the
       cells' RC netlists at tt. The fourth stage is
       ``bacelle__c2_conv_reset_1``, cleared by its own RESET_B. With
       ``reset`` high and ``req_in`` low every output
       falls below 10 % of the supply within 10 ns, and one token then
       passes. The Verilog testbench checks the same clearing before and
       after routing.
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
       held at commit ``a2e059f``: a 1.7 um keeper with single 1.00 um pfets
       wrote in 1.666 ns with full-swing inputs at sf, -40 C, and was never
       written with inputs 0.1 V short. On the RC netlist the 9-site cell of
       commit ``4980023`` wrote in 2.975 ns there (2.651 ns C-only). The
       redrawn cell, with two 0.675 um pull-up stacks and a 1.70 um keeper,
       writes in 2.129 ns (1.645 ns C-only), in 7.908 ns with
       inputs 0.15 V short (over the limit) and never at 0.20 V short
       (``tclsh bench/fight.tcl --netlist build/extracted/bacelle__c2_weak_1.spice``
       with ``--short``, commit ``a69f796``).
   * - R14
     - The reference ``sky130_fd_sc_hd__maj3_1`` stays C-only while the
       rivals carry wire resistance, because signoff extracts resistance only
       for listed cells and the kit cell cannot be listed. Its delays would
       come out 4 to 8 % fast.
     - wrong result
     - Extract the reference from the kit's own layout with Magic
       ``extresist`` in the flow's ``pex`` step, and name the netlist behind
       each column of the study.
     - **Covered now** for the netlist. ``make pex`` writes
       ``build/pex/sky130_fd_sc_hd__maj3_1.spice`` with wire resistors, and
       the step refuses a netlist without a resistor. ``tests/pex.test``
       extracts it and fails when it holds no resistor or no node
       ``a_27_47``. The study counts its devices (14) in ``doc/study.rst``. The
       study deck takes the reference from that netlist, and
       ``tests/study.test`` fails a reference netlist with no resistor.
       ``doc/study.rst`` names the netlist behind each column, shows the
       C-only netlist from ``signoff extract`` beside it (6.8 % faster on the
       slowest arc at tt), and repeats the delays with all four cells from
       Magic's extraction (``make study`` at commit ``50384c2``).
   * - R15
     - hvtp patches in the top corners of our cells leave a neck or a gap
       under 0.38 um where two of our cells face each other across a VPWR
       line at some site offset (hvtp.1, hvtp.2).
     - blocks release
     - Every cell carries hvtp across its full width along its n-well edge.
       The inner band (y = 2.34 to 2.72 um) was chosen because it costs
       fewer sites. Drawn to it, the cells take 10, 7 and 8 sites (weak,
       conv, sym). The straddling band's 0.56 um keep-out of pfet gates from
       the side edges adds 0.32 um to each drawing, which by arithmetic on
       the drawn widths would give 10, 8 and 9 sites. One 0.675 um output
       finger matches the kit's drive (``make drive``), so the inner band
       costs the conv and sym cells nothing.
     - **Covered now.** The arrays ``stack_c2_weak``, ``stack_c2_conv`` and
       ``stack_c2_sym`` place each cell under every row cell at every site
       offset from 0 to its width, and signoff ``drc`` judges them.
   * - R16
     - A checkerboard with kit cells alone passes cells that still fail R15,
       and signoff's abutment pairs never stack rows.
     - wrong result
     - Stacked arrays and a row whose n-well edge faces nothing, besides the
       checkerboard.
     - **Covered now** by the arrays ``checker_c2_*``, ``stack_c2_*`` and
       ``open_edge_row`` as ``row = false`` cells in signoff.
   * - R17
     - A 0.38 um corner patch sits 0.02 um from the weak cell's outer pfet
       gates (hvtp.4), and a lone patch of 0.265 um^2 leaves gates too short
       for a 0.42 um pfet.
     - blocks release
     - No patch. Our pfet gates end at y = 2.16 um, 0.18 um below the band
       (``template/hd_row.tcl``), so a finger is at most 0.675 um.
     - **Covered now** by signoff ``drc`` on every cell and array, and
       ``lvs`` finding only ``pfet_01v8`` in every extraction.
   * - B1
     - A routed three-stage pipeline of ``bacelle__c2_weak_1`` with kit
       ``nor2_1`` acknowledges failed the kit's KLayout deck with hvtp.1 and
       hvtp.2 where a ``fill_1`` and a ``fill_8`` sat diagonally across a row
       corner from two of our cells, which carried no hvtp.
     - blocks release
     - As R15.
     - **Covered now** at cell level by the arrays above, and in the release
       1 block, where the kit's fill and tap cells fill the rows around our
       cells and the GDS passes the kit's KLayout deck and Magic's rules in signoff
       ``routed`` (``bash .ci/run`` at commit ``a6e05c4``).

   * - R18
     - A NAND2 latch without the filter never double-grants, because its
       metastable nodes sit above a plain inverter's switching point, so the
       mutex bench cannot be shown to fail.
     - blocks release
     - Two negative netlists in the bench's own test: one without
       arbitration, and one with skewed grant inverters whose switching point
       a DC run shows above the metastable voltage.
     - *Open*, release 2 (``plan:bench:mutex_offset`` in
       ``signoff/pending``).
   * - R19
     - A merge that ORs the bare grants hands the grant over before the
       shared channel returns to zero, and loses a token or breaks the
       four-phase protocol.
     - wrong result
     - Hold each grant until the shared channel returns to zero.
     - *Open*, release 2 (``plan:block:release2_pipeline``).
   * - R20
     - signoff's LVS passes a schematic written with the total W and
       ``m=1``, so the finger convention of the ``_2`` cell goes unchecked.
     - drift unseen
     - An own check of W and ``m`` against Magic's fingers, and two faults.
     - **Covered now.** ``flow/fingers.tcl`` runs in ``make test`` on every
       cell, with its cases in ``tests/fingers.test``. In ``signoff run
       signoff/celements.toml`` at commit ``290f40e``,
       ``finger_convention_m2`` failed ``lvs`` and
       ``finger_convention_total`` failed the own check.
   * - R21
     - One ngspice process per mutex offset overruns the CI budget.
     - requirement missed
     - One session per corner for the offset sweep.
     - *Open*, release 2 (``plan:bench:mutex_offset``).
   * - F1
     - The study's delay cross-check ran the same deck on the sign-off and
       Magic's RC netlists, so an edge swapped in the deck was swapped on
       both sides. With A's rise and fall exchanged in ``study::arcs`` it
       printed ``a_rise 310.1 / 311.5 pass``, and the study page claimed
       that the check tells the edges apart.
     - wrong result
     - The delay check compares each arc of ``bacelle__c2_conv_1`` at tt
       with the typical Liberty's table at the study's ramp and load
       (0.075 ns between 20 and 80 %, 10 fF), within 5 %. The Liberty's
       arcs are chosen by related pin and ``when`` in the check itself, and
       its decks come from the characteriser's own writer. The comparison
       with Magic's netlist stays as the ``extraction`` check. The page
       writes what the check can tell from the record's figures.
     - **Covered now.** ``tests/study_cross.test`` applies
       ``tests/faults/study_edges_swapped.patch`` to a copy of the bench
       and expects the check to fail, with A rise 310.1 ps against 225.9 ps
       (+37.3 %) and A fall 226.6 ps against 309.1 ps (-26.7 %). On the
       bench as drawn the largest difference is +0.33 % (A fall, 310.1 ps
       against 309.1 ps). In that Liberty an input's edges differ by at least
       35.8 % and its inputs by at most 1.7 %, so the page says that the
       check cannot tell A from B, which ``tests/study.test`` covers (``make
       study`` and ``tclsh tests/study_cross.test`` at commit ``a8f23f6``).
   * - F2
     - The study, the sweep and the cross-checks wrote a ``.spiceinit``
       with ``ngbehavior=hsa`` and ``rndseed=1``, which the runner then
       overwrote with ``num_threads=1``. Five other ngspice runs set only
       ``OMP_NUM_THREADS``, which does not stop ngspice's second thread.
     - wrong result
     - ``flow::spice_init`` writes every run folder's start-up file (one
       thread, ``hsa``, ``ng_nomodcheck``, seed 1, as signoff's own start-up
       file for sky130 has), and every ngspice run goes through it, the
       tests and ``make drive`` (now ``bench/drive.tcl``) included.
     - **Covered now.** ``tests/flow.test`` checks the settings, that
       ngspice reads them from its run folder, and that no other file writes
       a ``.spiceinit`` or starts ngspice outside ``flow::run_all`` and the
       test helper ``run_ngspice`` (the scan of F15). With them,
       ``make lib`` rebuilt both Liberty files byte for byte, no figure of
       the three study cells moved (``make study`` at commit ``a8f23f6``
       against the same run at commit ``be2a71b``), and every figure of the
       study page is again the one of commit ``50384c2``, whose runs had
       ``hsa``. The kit's ``maj3_1`` moved on its rising arcs, whose
       ``pfet_01v8_hvt`` the mode changes: by 0.19 % at ss, -40 C (A rise
       455.2 to 456.1 ps) and by up to 1.35 % at ff, -40 C in the sweep. In
       ``make drive`` the kit's pfet at ss, 125 C moved from 147.7 to
       148.1 ps.
   * - F3
     - ``bench/fight.tcl``, ``bench/study.tcl``, ``bench/study_cross.tcl``
       and ``bench/study_report.tcl`` used a fixed kit path when
       ``PDK_ROOT`` was unset.
     - drift unseen
     - Every program takes the kit from ``flow::models`` or
       ``flow::pdk_root``, which fail when ``PDK_ROOT`` is unset or empty.
     - **Covered now.** ``tests/flow.test`` runs those four programs,
       ``bench/drive.tcl`` and ``flow/bacelle.tcl`` under ``env -u PDK_ROOT``
       and expects each to stop with "PDK_ROOT is not set". The flow driver,
       the array builder and the block test take the kit's folder from
       ``flow::pdk_root`` too.
   * - F4
     - The loop check passed an OpenSTA log with an empty loop list ("0
       found, 0 left open"), although a handshake pipeline always has loops.
     - wrong result
     - ``loops::read_output`` fails when OpenSTA lists no loop.
     - **Covered now.** ``tests/loops.test`` reads an empty loop list and
       runs OpenSTA on the pipeline with its acknowledge feedback removed,
       and both fail.
   * - F5
     - The parasitic step compared the devices of ``build/pex/CELL.spice``
       with the schematic, which is LVS and belongs to signoff ``lvs``.
     - work done twice
     - The census and its tests are removed. The step keeps refusing a
       netlist without a resistor, which signoff does not judge.
     - **Closed.** ``tests/pex.test`` keeps the resistor cases.
   * - F6
     - signoff printed the stretch row ``c2_weak_delay_ratio`` as missed
       (1.1282 at tt), and no document said so.
     - drift unseen
     - The study page lists each cell's greatest delay ratio against the
       kit's cell at tt and ss and names every miss, and the weak cell's
       datasheet states it.
     - **Covered now.** ``bacelle__c2_weak_1`` misses the row at tt (B rise
       329.9 ps against 269.8 ps) and at ss, -40 C (548.6 ps against
       450.8 ps) (``make study`` at commit ``faeaf2f``).
       ``tests/study_report.test`` checks a ratio just over 1.0 and one of
       exactly 1.0. The weak cell also misses the stretch row
       ``c2_weak_area`` (15.936 um^2 against 12.992 um^2, ``bash .ci/run``
       at commit ``e81fca9``), which its datasheet states. Both misses stand
       in ``signoff/pending`` under ``plan:stretch:`` keys.
   * - F7
     - Captured tool output (signoff's, ngspice's and OpenSTA's, and a
       Liberty from the characteriser) sat in ``tests/cases`` with the
       inputs written here.
     - drift unseen
     - The four captured files move to ``tests/fixtures``, each with a
       first line that names the command and commit behind it. Variants
       edited here from a captured log stay in ``tests/cases``.
     - *Closed*.
   * - F8
     - The committed LEF did not say that it is generated.
     - drift unseen
     - The ``lef`` step puts a first comment line naming itself above
       Magic's output, in the built and the committed file alike.
     - **Covered now.** ``tests/flow.test`` checks the line on every
       committed LEF and refuses a LEF without Magic's ``VERSION`` line or
       with the line twice, and signoff's ``rebuilt`` holds the committed
       LEF to the rebuilt one.
   * - F9
     - The characteriser wrote each cell's Liberty ``area`` from a width in
       sites written into ``char/charlib.tcl``, so a redrawn cell would keep
       its old area.
     - drift unseen
     - ``char::area`` reads the SIZE of the cell's built LEF and refuses a
       width that is no whole number of sites or a height other than the
       row's.
     - **Covered now.** ``tests/char.test`` (area from a case LEF, a
       half-site width and a missing LEF), and signoff's ``rebuilt`` holds
       the committed Liberty to the rebuilt one.
   * - F10
     - The cells and corners were written in eight places, among them
       ``signoff/celements.toml``, so a new cell or a renamed corner could
       reach some programs and miss others.
     - drift unseen
     - The folders under ``cells/`` are the cell list, and
       ``flow/corners.tcl`` holds the conditions. Every program reads them
       there.
     - **Covered now.** ``tests/config.test`` fails with the names that
       differ when ``[library] cells`` or a ``[[corner]]`` of
       ``signoff/celements.toml`` disagrees with the folders or with
       ``flow/corners.tcl`` (cases for a missing, an extra and a swapped
       cell, a wrong temperature or supply, and the slow corner under its
       old name).
   * - F11
     - The template painted ``scnfet`` and ``scpfet``, which the kit's Magic
       technology locks, so the .mag held plain nfet and pfet. signoff reads
       the GDS, where areaid.sc makes them standard-cell devices again, but
       Magic's own LVS and RC netlists named a 0.36 um nfet ``nfet_01v8``,
       which the kit does not model, and Magic's check of the .mag applied
       licon.11 instead of licon.11a.
     - wrong result
     - ``draw::frame`` unlocks both device types before anything is painted.
       The lvs and pex steps refuse a netlist with an nfet outside the kit's
       model ranges (see R1).
     - **Covered now.** The lvs and pex steps run on every cell in ``make
       views``, and every cell holds 0.36 um nfets, so a locked type stops the
       build. ``tests/flow.test`` holds the guard's cases.
   * - F12
     - Every nfet of the three C2 cells was 0.42 or 0.65 um, and two
       datasheets said that every inner device was at the minimum width. The
       fight bench refused stacks under 0.42 um, because its sizing model
       knew only ``nfet_01v8``.
     - spec not met
     - The minimum nfets are 0.36 um ``special_nfet_01v8`` in schematic and
       layout. The fight bench's sizing model takes ``special_nfet_01v8``
       from 0.36 to 0.42 um, and the weak cell's stacks are 0.36 um, because
       they win the keeper fight with 1.0 ns of margin at every passing
       keeper length. Each datasheet's device table gives every width with
       its reason.
     - **Covered now.** signoff ``lvs`` matches the 0.36 um devices of every
       cell, and ``tests/fight.test`` checks the sizing model's device at
       0.359, 0.36, 0.419 and 0.42 um. The weak cell's B to Q rise grew from
       304.4 to 329.9 ps at tt_027C_1v80, so its miss of the stretch row
       ``c2_weak_delay_ratio`` grew (see F6).
   * - F13
     - The specification's part of the sign-off configuration (kind, kit,
       the six corners, and the study's hold, overwrite, area and delay-ratio
       rows) stood in ``signoff/celements.toml`` among the rows that follow
       the implementation, so it could be edited with them.
     - drift unseen
     - ``signoff/celements.limits.toml`` is the locked copy, which
       ``signoff/celements.toml`` includes and never repeats. signoff's
       ``lock`` check compares it with the locked original.
       ``config::load`` reads a configuration with its included files, and
       the configuration check takes the corners from there.
     - **Covered now.** signoff ``lock`` passes. ``tests/config.test`` holds
       the project's corners to the locked file alone, and fails a missing
       or garbled included file, an include that is no quoted string and a
       file that includes itself, and checks that an included file's
       top-level keys are not read into the last table.
   * - F14
     - The study page and F1 said that a test checks that the write with B
       last carries the delay, but the test only checked that the greatest
       write exceeded 0.5 ns. A bench that measured the B-last instance as
       ``rise_a`` and the A-last one as ``rise_b`` passed every test, and
       the two orders differ by under 1 % in the weak cell, so the write
       cross-check cannot see it either.
     - drift unseen
     - ``writes-labels`` runs the behavioural cell whose B input is 1 ns
       slower and requires that exactly the writes labelled with B last take
       over 0.5 ns.
     - **Covered now.** ``tests/study.test`` (``writes-labels``: 0.118 and
       0.123 ns with A last, 0.937 and 0.942 ns with B last), and
       ``writes-labels-swapped``, which applies
       ``tests/faults/study_writes_swapped.patch`` to a copy of the bench and
       sees the labels fail with the greatest write unchanged.
   * - F15
     - The test that every ngspice start writes its start-up file first read
       one folder deep, needed a blank in ``| ngspice``, anchored
       ``^\s*ngspice`` to the start of the file and let off any file that
       named ``flow::spice_init``. ``open "|ngspice -b deck.sp" r`` in
       ``bench/`` and ``exec ngspice -b deck.sp`` in ``block/sub/`` passed.
     - drift unseen
     - Every ngspice run goes through ``flow::run_all``, as the command of a
       run dict in a file that calls it, or through ``run_ngspice`` in
       ``tests/testlib.tcl`` after its ``flow::spice_init`` call. A scan of
       every Tcl, test, make, shell, Python and ``#!`` file at any depth
       reports any other start.
     - **Covered now.** ``tests/flow.test`` (``spice-start-*``): the project
       passes with 9 accepted starts, a clean tree passes, and 31 case trees
       under ``tests/cases/spice_start`` must each be reported at their line
       (pipe opens in five spellings, exec two folders down, through ``sh
       -c``, ``env``, a full path, a pipeline and a variable, the start-up
       file in a comment, after the start, in another proc or on one branch,
       a start in a test body, a second helper, a stray run dict, make,
       shell, Python and a second ``.spiceinit`` writer). A message and a
       grep pattern that only name ngspice are reported too, a false alarm
       on the safe side that its case keeps.
   * - F16
     - ``lef-committed`` in ``tests/flow.test`` expected exactly three LEFs,
       and ``tests/verilog.test`` took ``flow::cells`` against a fixture of
       three cells, so a fourth cell folder failed both.
     - drift unseen
     - Both tests take their cells from ``flow::cells`` or from their own
       fixture. ``lef-committed`` requires a LEF with its header for every
       cell folder and a folder for every LEF.
     - **Covered now.** On a copy with a fourth cell folder
       (``bacelle__probe_1``) and its LEF, ``tests/flow.test`` passed 86 of
       86 and ``tests/verilog.test`` 40 of 40. ``tests/config.test`` failed
       only ``project-agrees``, which wants the cell in ``[library] cells``,
       and a run of every test file on such a copy failed
       ``tests/block.test`` too, which wants the cell's Verilog view. Both
       are intended. ``lef-committed-two``, ``-missing``, ``-stray`` and
       ``-headless`` and ``fixture-cells`` hold the new forms.
   * - F17
     - ``flow::check_nfet_models`` passed an empty or garbled netlist, read
       no ``M`` lines and bounded L only above 0.18 um, although the kit
       models L from 0.15 um.
     - drift unseen
     - The guard reads ``X`` and ``M`` lines, bounds L from 0.15 um for both
       devices, and refuses an empty netlist and one without an nfet.
     - **Covered now.** ``tests/flow.test`` (see R1).
   * - F18
     - Planted bugs passed every test: in ``study::figures`` a delay kept
       only above 1 ps, in ``cross::energies`` a settle test written as
       ``abs($target) - $level``, and in ``loops::read_output`` and
       ``cross::energy_check`` mutations that changed only the error given.
     - drift unseen
     - Tests for a small positive delay, a zero delay, a rise that
       overshoots, a fall stuck at mid-rail, a fall just past the settle
       limit, loops listed without their count and runs at equal loads.
     - **Covered now.** ``tests/study.test`` (``log-small-delay``,
       ``log-zero-delay``), ``tests/char_cross.test``
       (``energies-rise-overshoot``, ``-fall-stuck``, ``-fall-short``,
       ``-settled-inside``), ``tests/loops.test`` (``read-no-count``) and
       ``tests/study_cross.test`` (``energy-loads-equal``). Each mutation was
       applied to a scratch copy, and the new tests fail on it.
   * - F19
     - ``report::margins`` picks the least critical charge and the slowest
       write for the study page's headline with no test in either order.
       A write that never lands in two judged sets was named from the later
       set.
     - drift unseen
     - The first write that never lands, in the order judged, is the
       slowest.
     - **Covered now.** ``tests/study_report.test`` (``margins-*``):
       unequal values in both orders over conditions and over judged sets, a
       "never" before and after a number, and two "never" writes in one set
       and in two. Swapped comparisons, a dropped ``break`` and a reset per
       set each fail them on a scratch copy. Ties stay untested, because
       either condition is a true answer.
   * - F20
     - ``bench/study_cross.tcl`` fixed the Liberty slew of the delay check at
       0.075 ns, so a change of the study's ramp would compare the wrong
       table point.
     - drift unseen
     - ``cross::liberty_slew`` derives it from ``study::fast_ramp`` and the
       Liberty's slew thresholds, which must agree for both edges, and the
       study page names it.
     - **Covered now.** ``tests/study_cross.test`` (``liberty-slew-*``: 0.075
       ns at the study's ramp, 0.15 ns at twice the ramp, 0.1 ns with 10 to
       90 % thresholds, and failing thresholds that differ, are reversed,
       missing, garbled or at 100 %). ``make study`` at commit ``a6fc436``
       compared at 0.075 ns and gave the figures of ``faeaf2f``.
   * - F21
     - The README gave the weak cell's hardest write as 2.129 ns (RC)
       against 1.645 ns (C only) from ``a69f796``, and the pending list and
       the weak datasheet cited its area from ``e81fca9``, both before the
       0.36 um redraw.
     - wrong result
     - Each figure comes from a run after the redraw and names it.
     - **Covered now.** ``tclsh bench/fight.tcl --netlist`` at commit
       ``a6fc436`` gave 2.116 ns on the RC netlist and 1.634 ns on the
       C-only one, and ``signoff run signoff/celements.toml`` at the same
       commit gave 15.936 um^2.
   * - F22
     - The tap row held one kit tap and then every row cell. With
       ``bacelle__c2_conv_2`` added, the far cells' diffusion lay more than
       15 um from the tap, and signoff's ``drc`` failed ``tap_row`` on LU.2
       and LU.3.
     - requirement missed
     - ``tests/cases/tap_row`` starts a new tap before any cell that would
       end more than 14 um (the sky130hd platform's tap distance) from the
       last one. The fault patch turns every tap into a one-site filler.
     - **Covered now.** ``signoff run signoff/celements.toml`` at commit
       ``290f40e`` passed ``drc`` and ``lvs`` on ``tap_row``, which holds
       two taps, and caught ``tap_row_without_tap`` in ``lvs``.
   * - F23
     - The reset cell's RESET_B ``min_pulse_width`` held only with 0.5 fF on
       Q. Heavier loads kept the staticizer on, and Q stayed high.
     - wrong result
     - An inverter of its own drives the staticizer from QN.
     - **Covered now.** ``c2_reset_pulse_fails`` (``bench/clear_pulse.tcl``).
   * - F24
     - The slow Liberty held negative output energies at heavy loads. Each
       window's closing current, still the output edge, was taken as leakage.
     - wrong result
     - Leakage from the rest state, the load's real charge, 0.1 ns steps.
     - **Covered now.** ``make lib-cross``.
