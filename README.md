# bacelle

bacelle is a library of asynchronous control cells for SKY130 that sit in
`sky130_fd_sc_hd` rows. Each cell is drawn at transistor level in Magic from an
xschem schematic, abstracted to LEF, and judged by `signoff`.

| cell | function | datasheet | views |
|---|---|---|---|
| `bacelle__c2_weak_1` | two-input Muller C-element, weak-feedback keeper, drive 1 | `doc/cells/bacelle__c2_weak_1.rst` | schematic, layout, LEF, Liberty, Verilog with specify |
| `bacelle__c2_conv_1` | two-input Muller C-element, conventional with staticizer, drive 1 | `doc/cells/bacelle__c2_conv_1.rst` | schematic, layout, LEF, Liberty, Verilog with specify |
| `bacelle__c2_sym_1` | two-input Muller C-element, van Berkel's symmetric form, drive 1 | `doc/cells/bacelle__c2_sym_1.rst` | schematic, layout, LEF, Liberty, Verilog with specify |
| `bacelle__c2_conv_2` | two-input Muller C-element, conventional with staticizer, drive 2 | `doc/cells/bacelle__c2_conv_2.rst` | schematic, layout, LEF, Liberty, Verilog with specify |
| `bacelle__c2_conv_reset_1` | two-input Muller C-element, conventional with staticizer, active-low reset (RESET_B), drive 1 | `doc/cells/bacelle__c2_conv_reset_1.rst` | schematic, layout, LEF, Liberty, Verilog with specify |

Every cell carries hvtp from y = 2.34 um to its top edge, across its full
width, so that it abuts the kit's cells in any placement, and our pfets end
0.18 um below that band. Minimum nfets are 0.36 um `special_nfet_01v8`,
which the kit allows only inside the standard-cell area, as in its own
flip-flops. Each datasheet's device table gives every wider device with its
reason. The study in `doc/study.rst` compares the three cells
with the kit's `sky130_fd_sc_hd__maj3_1` fed back, and `doc/sweep.rst` holds
the same figures at fifteen conditions. All three meet the hold and overwrite
limits, and `bacelle__c2_conv_1` is the smallest at 7 sites, against 8 for
`sky130_fd_sc_hd__maj3_1` (`make study` at commit `faeaf2f`).
`bacelle__c2_conv_2` is the winner at drive 2, and `bacelle__c2_conv_reset_1`
the winner with a reset that clears Q while RESET_B is low (10 sites, against
13 for the kit's `maj3_1` fed back through `and2_1`, by the LEF sizes, with
signoff's `lvs` area of 12.512 um^2 in `signoff run signoff/celements.toml` at
commit `3abbb2d`). The block in
`doc/block.rst`, a Muller pipeline with one C2 cell in each stage, routes with
every cell as drawn and passes signoff's DRC and LVS. The rest of the plan (the other release 2 cells and their block)
is listed in `signoff/pending`.

## Commands

    make          # build every view of every cell
    make test     # run the tests of the project's own code, then signoff

`make test` is the test command that CI runs. It builds every view,
characterises both corners, routes the block, runs the tests of own code and
the Liberty cross-checks, then signoff. Its last line is signoff's verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending` with its reason.

## Liberty and Verilog

`lib/bacelle__tt_027C_1v80.lib` and `lib/bacelle__ss_n40C_1v60.lib` hold the
C2 cells at the typical corner and at the slow one (ss, 1.60 V, -40 C,
which the sweep found slower than ss at 125 C). Each cell has NLDM delay,
transition and internal energy tables on the kit's 7 by 7 grid for its
drive-1 `maj3_1` at that corner, pin capacitance, leakage in every held
state, a statetable with the internal node IQ and no combinational function
on Q. Each arc to Q from A or B has a `when` on the other input. The reset
cell's statetable holds RESET_B, its A and B arcs add RESET_B to their
`when`, and RESET_B has a `clear` arc to Q and a `min_pulse_width` table, the
least low pulse that clears Q at each input transition, found by bisection in
ngspice (`flow/pulse.tcl`, which the clear bench shares). The table holds at
every load on Q up to `max_capacitance`, which `make clear-pulse` checks. The characteriser
takes a cell's kind (plain C2 or C2 with reset) from the pins of its symbol. `make lib` builds them under
`build/lib/` with `char/characterise.tcl`, one ngspice session per cell and
corner on the RC netlist that `signoff extract` writes, and `make update-lib`
copies them to `lib/`. signoff holds the committed files to the rebuilt ones.
On two cores (`taskset -c 0,1`) the characterisation of both corners takes
335 s for fourteen sessions (a timing session for each cell, a leakage
session and the reset cell's pulse search at each corner), in a CI run of
31.6 min (`bash .ci/run` on a fresh clone at commit `0105eb4`). Each arc is timed once, with the other input moved to its `when` value
first. An arc's internal energy is the supply's energy over the edge's
window, less the rest state's leakage over the window and, where Q rises,
the charge that the load took by the window's end. Every ngspice step is at
most 0.1 ns, because into a heavy load that energy is a small difference of
two large ones. Timing each arc after both ways into its old level
(`tclsh char/characterise.tcl --sequence histories`, commit `a6fc436`,
compared entry by entry with the committed Liberty) moved no delay by more
than 0.06 % and no transition by more than 0.27 %.

`verilog/CELL.v` is each cell's behaviour from `cells/CELL/CELL.v` with a
`specify` block in the kit's form: one conditional, positive-unate path for
each timing group of the typical Liberty, with the group's `when` as its
condition (`if (B) (A +=> Q)`, `if (!B) (A +=> Q)`). A `clear` arc becomes
an edge path, `(negedge RESET_B => (Q +: RESET_B))`. Its delay is the group's
`cell_rise` or `cell_fall` at an input transition of 0.122474 ns and a load of
8.82 fF. Simulate with `iverilog -gspecify`, or the delays are ignored.
`make verilog` writes them from the committed Liberty under `build/verilog/`,
and `make update-verilog` copies them to `verilog/`. `make datasheets`
rewrites the timing tables and delay plots of the datasheets from the same
Liberty. `make lib-cross` compares one internal energy of each cell at tt
with a second simulation, and every output energy at the slow Liberty's
heaviest load, at its middle and its last slew, with a second simulation
whose 60 ns window closes on a quiet supply, each within 5 %. It fails on
any negative output energy in either Liberty, and compares the pin
capacitance of A with its drawn gate area.

## Routed block

`make block` places and routes `block/bacelle_pipeline.v` with
OpenROAD-flow-scripts (`$FLOW_HOME`) on sky130hd into `build/block/`, then
checks with OpenSTA that `block/constraint.sdc` cuts every handshake loop.
signoff's `routed` check judges its odb and GDS. `tests/block.test` simulates
the pipeline in Verilog before and after routing, and in ngspice on the
cells' RC netlists (`tclsh bench/pipeline.tcl`). `doc/block.rst` describes
the block and its results.

Other targets: `make lef` (and `make update-lef` to copy the rebuilt LEF over
the committed one), `make schematic`, `make layout`, `make gds`, `make lvs`,
`make pex`, `make extracted`, `make arrays`, `make fight`, which runs the
keeper fight bench on the sign-off netlist and prints every write, and
`make drive` (`bench/drive.tcl`), which compares one 0.675 um output pfet
with the kit's hvt 1.00 um one. signoff runs the fight bench for its
`write_ns` and `write_short_ns` rows.

`make study` runs the study bench (`bench/study.tcl`) at the six conditions of
the sign-off configuration on the sign-off netlists, and at the typical and
slow corner on Magic's own RC netlists, then the cross-checks
(`bench/study_cross.tcl`), and writes `doc/study.rst`. It runs `make sweep`
first, which runs the bench at five process corners and -40, 27 and 125 C and
writes `doc/sweep.rst`. Each condition is one ngspice session with every cell
and the reference in it, so `JOBS=N` (default 2) sets how many run at once.
signoff runs the same deck, `build/study/study.sp`, at every corner of
`signoff/celements.toml` as the `study` bench. The cross-checks compare each
delay arc of `bacelle__c2_conv_1` at tt with the typical Liberty's table at
the study's ramp and load, which the characteriser's own deck writer made,
and fail a bench that swaps an input's rising and falling edges
(`tests/faults/study_edges_swapped.patch`, applied to a copy by
`tests/study_cross.test`).

`make reset` runs the same bench with `--bench reset` at the six conditions:
`bacelle__c2_conv_reset_1` with RESET_B high against `bacelle__c2_conv_1` and
against the kit's `maj3_1` fed back through `and2_1`, all at 10 fF, and writes
`build/reset/signoff/figures.tcl`. signoff runs its deck as the `reset` bench,
with the reset cell's hold row. `make clear` runs `bench/clear.tcl`, which
takes the reset cell and the same kit pair through reset from every state,
the release and the first handshake after it, and searches the least RESET_B
pulse. It writes `build/clear/signoff/figures.tcl`, and signoff runs its deck,
`build/clear/clear.sp`, as the `clear` bench, whose row `c2_reset_fails`
holds the count of failed reset checks to 0. `make clear-pulse` runs
`bench/clear_pulse.tcl`, which gives the reset cell one RESET_B pulse of each
committed Liberty's `min_pulse_width` (plus 5 %, at least 2 ps) at every
transition of the table and every Q load up to `max_capacitance`, and counts
the pulses after which Q is not low. signoff runs it at tt and ss as the
`clear_pulse` bench, whose row `c2_reset_pulse_fails` holds that count to 0.
`tclsh bench/clear_pulse.tcl search` finds the least clearing pulse at loads
that you choose.

`make release` runs the same bench with `--bench release` at the six
conditions: `bacelle__c2_conv_2` with 20 fF against `bacelle__c2_conv_1` with
10 fF, and against the kit's `sky130_fd_sc_hd__maj3_2` fed back from its own
RC extraction, with 20 fF. It writes `build/release/signoff/figures.tcl`,
which names its command and commit, and signoff runs its deck,
`build/release/release.sp`, as the `release` bench, with the drive-2 cell's
hold, write and sizing rows.

Every ngspice run starts in a folder of its own, whose `.spiceinit` is
written by `flow::spice_init` in `flow/lib.tcl`: one thread, the kit's `hsa`
compatibility mode and a fixed seed, as in the start-up file that signoff
writes for its own runs. Every program that finds the kit reads `PDK_ROOT`
and stops when it is unset.

Every bench runs on netlists with wire resistance. `make extracted` runs
`signoff extract` with `parasitics = "rc"`, and `make pex` runs Magic's
`extresist` for a second RC netlist of each cell and of the study's reference
`sky130_fd_sc_hd__maj3_1`, extracted from the kit's own layout. On
`bacelle__c2_weak_1` the hardest write (Q falling at sf, -40 C, inputs 0.1 V
short) is 2.116 ns on the RC netlist against 1.634 ns on a C-only one
(`tclsh bench/fight.tcl --netlist`, commit `a6fc436`).

## Adding a cell

The folders under `cells/` are the list of cells. The Makefile, the
characteriser, the block and the tests take it from there, and the test arrays
place every cell. To add a cell, you create `cells/CELL/` with its schematic,
symbol, `layout.tcl` and behavioural Verilog, and add its name to `cells` in
the `[library]` table of `signoff/celements.toml`. `tests/config.test` fails
with the names that differ when the two lists disagree. The cell's width and
area come from its LEF, and its corners from `flow/corners.tcl`.

## Tools

You need these on PATH, with the sky130A kit under `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, abutment, LVS, parasitic extraction, LEF, originality, Liberty and arcs against ngspice, faults |
| `xschem` | schematic netlists |
| `iverilog` | tests of the generated Verilog and the pipeline |
| OpenROAD-flow-scripts (`$FLOW_HOME`), `openroad`, `sta` | the routed block and its loop check |
| `magic` | layout, GDS, LEF and extraction |
| `netgen` | LVS (called by signoff) |
| `ngspice` | benches |
| `klayout` | DRC (called by signoff) |
| `tclsh` with tcllib, `make`, `patch` | flow driver, tests |

xschem and Magic crash when HOME is unset or empty. The flow driver and
`.ci/run` point HOME at `build/home` in that case.

## Layout

| path | content |
|---|---|
| `template/hd_row.tcl` | every row number: height, site, rails, pin grid, wells, implants, keep-out, tap cell |
| `template/rules.tcl` | every rule value that the layout scripts use, by name, with the periphery rule it comes from |
| `template/draw.tcl` | Magic drawing helpers: the row frame, contacts with their landings, gate columns, each checking its box (`tests/template.test`) |
| `cells/CELL/` | one folder for each cell: schematic, symbol, Magic Tcl drawing script, behavioural Verilog |
| `flow/bacelle.tcl` | `tclsh flow/bacelle.tcl STEP CELL` for the steps netlist, layout, gds, lef, lvs, pex, extract |
| `flow/lib.tcl` | the cell list (`flow::cells`), LEF sizes, the kit's paths and the ngspice start-up file |
| `flow/corners.tcl` | every condition by the kit's corner name, the typical and slow corners, and the condition lists that the benches run |
| `flow/jobs.tcl` | option reader and the runner that starts ngspice sessions a few at a time |
| `flow/config.tcl` | reader that holds `signoff/celements.toml` and the file it includes to the cell folders and the corners (`tests/config.test`) |
| `flow/array.tcl` | test arrays: the layout and schematic of each array described in `tests/cases/ARRAY/ARRAY.tcl` |
| `flow/fingers.tcl` | the finger convention check (`make fingers`, part of `make test`): every schematic device's W and `m` against the parallel fingers of Magic's LVS netlist (`tests/fingers.test`) |
| `lef/` | committed LEF, written by the flow's `lef` step (its first line says so) and held equal to the rebuilt one by signoff |
| `lib/`, `verilog/` | committed Liberty and Verilog, generated, held to the rebuilt ones by signoff |
| `char/` | characteriser, Liberty reader, Verilog and datasheet writers, Liberty cross-checks |
| `block/` | the pipeline block: netlist, OpenROAD-flow-scripts configuration, SDC, loop check |
| `bench/` | ngspice benches |
| `signoff/` | sign-off configuration, the pending list, and `celements.limits.toml`, the specification's kind, kit, corners and study limits, a locked copy that `celements.toml` includes and signoff's `lock` check compares (never edit it; new rows go in `celements.toml`) |
| `tests/` | tests of own code (`tclsh tests/all.tcl`), inputs written here (`tests/cases/`), files captured from tools (`tests/fixtures/`, each with a first line that names its source) and fault patches (`tests/faults/`) |
| `tests/cases/tap_row`, `checker`, `stack`, `open_edge_row` | test arrays that signoff judges as `row = false` cells: every row cell with kit taps at the platform's 14 um distance, every cell in a checkerboard with kit cells, every cell under every row cell at every site offset, and a row with nothing beyond its n-well edge |
| `doc/` | datasheets, the study, the block and the design review table |
