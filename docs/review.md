# Review table

Each finding of the plan's design review (F1..F14) and of the second review of the plan (cases
S1..S3), and the test or run that covers it, or the row of `signoff/pending` that says it is not
built yet. "make check" is the whole check run that `.ci/run` calls.

## Design review (one round)

| id | finding | covered by |
|---|---|---|
| F1 | Inner nets had no names in the GDS | The sticks' `label NET` puts Metal1 text (8/25, not a pin) on a Metal1 strip or pad of the net and keeps that diffusion contacted: cargo test `labels_put_metal1_text_on_inner_nets` (tests/cases/sym/labelled.sym); a label on a net the schematic lacks fails (`label_not_in_schematic.sym`). HLRFF_X1 labels N1..N12, M, QB, QK, CKN and CKP (cells/HLRFF_X1.sym), and signoff `lvs` passes on it in make check. No faulted copy is extracted yet: the faults are `plan:fault:keeper_tg_removed` and `plan:fault:n7_n8_tied`. |
| F2 | SLEEP and RET buffered on the switched rail | Not built: `plan:block:counter8`, `plan:check:control_drivers`, `plan:bench:power_cycle`. |
| F3 | Retained nodes on p+ in the switched NWell | Not built: `plan:cell:HLRFF_RET_X1`, `plan:check:pmos_bulk`. What stands today: `ebret build` refuses a MOS whose bulk is not its ring's net, so a PMOS cannot silently sit in the wrong well (case `wrong_bulk.sym`). |
| F4 | Leakage-bound figures taken where leakage is least | Both leakage-bound figures run at ff, 1.32 V, 125 C. The dynamic-hold study (scripts/dynamic_hold.py, build/dynamic_hold/HLRFF_X1.txt in make check) also runs ss, 1.08 V, 125 C, and the keeper drift check (scripts/keeper_drift.py, build/keeper_drift/report.txt in make check) takes its drift at ff, 1.32 V, 125 C. Tests: tests/test_dynamic_hold.py and tests/test_keeper_drift.py, each with a drift compared with a hand calculation of C times the swing over the leakage. |
| F5 | An SEU injection that misses reads as "> Qmax" | `ebret seu` resolves every node name against the extracted netlist before the first run (tests/test_seu.py: a misspelt node and a misspelt pair stop with "is not a net of", and no run folder is made), and stops when Qmax moves a struck net by less than half the supply (`test_strike_that_moves_its_net_under_half_the_supply_fails`, at 0.601 V and 0.599 V). Nets that touch no transistor (ground, and the extraction's substrate net untied_substrate, which it joins to ground through 1 mOhm) are never struck (`test_nets_with_only_capacitors_are_not_struck`). |
| F6 | Retention and clock nets never struck; one enable opens every slave TG | The harness strikes every net but the supplies, CLK and D, clock nets included, in slave hold and master hold, both stored values, D equal and opposite, at every corner (signoff bench seu_singles). The clock nets upset at 42.2 to 114.1 fC (docs/hardening.md section 3, stretch row clock_nodes_qcrit). Retention: not built, `plan:cell:HLRFF_RET_X1`. |
| F7 | Verilog written before the Liberty it takes delays from | `ebret build` writes GDS, LEF and CDL only: cargo test `every_cell_and_the_widest_case_build_the_same_bytes_twice` counts three files a cell. `ebret char --corner typ` writes build/verilog/CELL.v from cells/CELL.v with specify delays read from the typ figures it has just written into the typ Liberty, and signoff's `verilog` path is build/verilog, so signoff `liberty` (item CELL/specify) judges the built files in make check. The committed verilog/ equals the built by signoff `rebuilt`. |
| F8 | `rebuilt` could never pass | Built and committed views share names (build/lef and lef/, build/lib and lib/, build/verilog and verilog/). Headers name generator, version and sources, with no date or run id. signoff `rebuilt` compares all three pairs in make check; the LEF cargo test builds twice and compares bytes. |
| F9 | The VDDAO domain could not be drawn | Not built: the router stops at Metal2 today; Via2 and Metal3 come with `plan:cell:HEADER_X4` and `plan:cell:HLRFF_RET_X1`. |
| F10 | `--pairs all` in CI breaks the budget | `--pairs all` runs only in `make seu-all`, outside `make check` (480 runs, 5.2 core-minutes at typ). CI runs the paper's pairs in bench seu_pairs. |
| F11 | 7 x 7 constraint tables searched by bisection | Constraint tables are 3 x 3 over D and CLK slew (tech/char.toml), found by bisection on capture in 11 steps after both ends are checked: 48 searches and 624 runs of HLRFF_X1 a corner. tests/test_char.py: on a stub, the search ends within one step past the boundary at either sign, and a boundary just past either end of the range stops. One setup and one hold entry are confirmed 5 ps on both sides by decks of their own, apart from ebret char (tests/cases/char). signoff `arcs` simulates one grid point of each and finds the cell working there and disturbed 30% short of it, at every corner. |
| F12 | HLRFF is dynamic in hold | The dynamic-hold study measures the longest clock-high and clock-low time at ff, 1.32 V, 125 C and ss, 1.08 V, 125 C, both stored values, D opposite: 0.43 us for either phase at ff (docs/hardening.md section 6). The limit is published there as a known weakness. The retention flip-flop that would answer it: `plan:cell:HLRFF_RET_X1`. |
| F13 | hiz_hold too short to catch the keeper fault | The hiz_hold bench holds for hold_ns = 1200 ns, and scripts/keeper_drift.py in make check fails when three times the keeperless drift exceeds it (363.4 ns for Q storing 0; Q storing 1 never reaches mid-supply and its exit from the 10% band at 213.9 ns stands in). signoff [[fault]] keeper_tg_removed removes the keeper's TG, and in `.ci/run` on a fresh clone signoff caught it by spec row hiz_hold, q_held = 0 at all nine points. |
| F14 | Ring labels and merged rings break the kit's LVS of a row | scripts/tap_devices.py in make check (build/taps/report.txt): each cell matches the kit's KLayout LVS alone with its ptap1 and ntap1 listed, and a 4 x 3 abutted array (mirrored in x and about the shared rails) extracts one ptap1 and one ntap1 per ring with the lone cell's A and P. tests/test_tap_devices.py: a broken ring, touching rings, an LVS mismatch, a missing GDS or schematic fail. signoff `abutment` and `lvs` pass on every cell. The deck's limit (ntap1 hoisted to an array's top level, so no per-cell CDL matches an array) is in the README and the script's header. |

## Second review of the plan (cases from reading; nothing was simulated by the reviewer)

None of the three parts is drawn yet, so none was simulated here; each rule is written into the
part's description (its `signoff/pending` row) and stays there until its bench passes.

| id | case | held for the plan? | covered by |
|---|---|---|---|
| S1 | Retained state lost at wake-up when the clock was stopped high: with CLK high the slave is transparent when RET falls and copies the master's unreloaded value | Holds: the plan's power-down sequence only says "stop the clock", and a rising-edge flip-flop's slave is transparent while CLK is high | Not built. Rule for HLRFF_RET_X1: CLK low from before RET rises until after RET falls, each unretained clock-low interval within the published dynamic-hold limit; in its datasheet, its Verilog model (an error on RET edges with CLK high) and the counter's bench, which parks CLK high as well as low: `plan:cell:HLRFF_RET_X1`, `plan:bench:power_cycle`. |
| S2 | A high D back-feeds the switched-off domain through the master's TGs (Q of one HLRFF_RET_X1 driving D of the next) | Holds: D reaches TG diffusions whose NWell is VDDV; with VDDV at 0 V and D at 1.2 V the p+ to NWell junction conducts; the planned bulk check reads only always-on nets | Not built. Rule for HLRFF_RET_X1: D enters through a gate on VDDV, so that the pin touches no diffusion; a retention bench holds D at VDDAO and checks Q and the VDDAO current: `plan:cell:HLRFF_RET_X1`, `plan:bench:retention_backfeed`. |
| S3 | No header figure limits the supply drop while the domain runs; timing uses Liberty at the full supply | Holds: the planned HEADER_X4 rows are leakage, wake-up charge, inrush and wake-up time only | Not built. Rule for HEADER_X4: a spec row for the largest VDDAO-to-VDDV drop at a stated average and peak load at the slow corner, the header count sized from it, and that drop in the block's timing supply: `plan:cell:HEADER_X4`, `plan:bench:header_drop`. |

## Review of the next three issues (one reviewer)

Findings R1..R5 bind the spacing check, the hardening proof and the Liberty. The spacing check
answers R1 and R2, and the strike harness, the hiz_hold bench and the keeper drift check answer
R3 to R5.

| id | finding | covered by |
|---|---|---|
| R1 | The pair table reads spacings that the spacing check never measures | scripts/redundant_spacing.py measures every pair within a group, every pair line and every pair of the nodes of cells/HLRFF_X1.seu in n+ and in p+ (240 rows in build/spacing/HLRFF_X1.csv, `make spacing` in make check) and judges only distinct nets of one group. Tests in tests/test_redundant_spacing.py: a pair at 1.000 um passes and one at 0.995 um fails, a pair across groups is measured but not judged, a pair that names one net twice is written "same net", and N1/N2 of a fresh HLRFF_X1 build equals the spacing worked out from the sticks (1.150 um). `ebret seu` stops on a pair missing from the file (tests/test_seu.py `test_pair_missing_from_the_spacing_file_stops`). The tie fault n7_n8_tied rebuilds the GDS and the spacing file, and the tied cell's pair N7/N7 reads "same net". signoff [[fault]] spacing_violation plants tests/faults/spacing_violation.patch and the check names N1/N2. |
| R2 | The trace stops at Metal1 while the router joins drains on Metal2 | The trace runs over Activ, Cont, GatPoly, Metal1, Via1 and Metal2, and a net that reaches fewer diffusions of a type than its schematic devices need fails. Tests: a net joined only on Metal2 with a 0.300 um p+ violation fails on that pair, and a net whose n+ and p+ pads are not joined fails on its count. With the Via1-to-Metal2 connection taken out of the script, the first test and the HLRFF_X1 test failed, the latter because CKP's label then reached no p+ diffusion in HLRFF_X1. |
| R3 | hiz_hold's keeperless reference cannot be measured in the bench | The hold time is the constant hold_ns of benches/hiz_hold.sp. scripts/keeper_drift.py cuts the keeper's TG out of a copy of the clean extracted netlist, found by its terminals, runs the bench's own netlist at ff, 1.32 V, 125 C and fails when three times the drift exceeds hold_ns. A Q that never reaches mid-supply without its keeper (storing 1) is judged by its exit from the bench's 10% band instead, and a run in which no Q reaches mid-supply fails as undecided. This reading of the rule for a Q that never drifts past mid-supply is the project's. Tests: tests/test_keeper_drift.py, at and just past hold_ns / 3 for both the drift and the band exit, both orders, a netlist without the keeper's TG or with half of it, a missing netlist and a garbled constant. |
| R4 | hiz_hold's disturbance has no size a correct keeper can pass | The keeper loop's critical charge on Q with N11 and N12 forced is 12.84 fC at its least (slow, 125 C, Q stored 1), found on the bench's own deck over the nine points. `ebret seu HLRFF_X1 --corner CORNER --pairs none --nodes Q --holds slave --force N11=1 --force N12=0` measures it at each corner's own temperature with 5 fF on Q, as in every harness run (18.0 fC at typ, 15.6 at slow, 21.1 at fast, Q stored 1). The bench's Q is unloaded, and its 15.19 to 15.23 fC at typ, 25 C lies 2.8 fC lower, about what 5 fF takes to swing Q to mid-supply. The disturbance is half the least, 6.42 fC. q_held needs Q within 10% of its rail over the hold and back within back_ns = 2 ns, both before N11 and N12 are released (they stay forced to the end). |
| R5 | The SEU runs break the 2-core budget, and the tie fault doubles them | Two benches: seu_singles (singles and the M window) and seu_pairs, so the tie fault reruns only the pairs. Qmax first, bisection only where a net upsets. Each stage's runs and ngspice core-minutes are printed per corner, and make check prints them after signoff (docs/hardening.md section 8). |
