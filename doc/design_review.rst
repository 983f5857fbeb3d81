..
   ------------------------------------------------------------------------------------------------
   design_review.rst: design-review findings and what covers each
   ------------------------------------------------------------------------------------------------

=====================
ebret: design review
=====================

A finding is **major** when, left as it was, a failing design could pass or sign-off could not
run, and **minor** otherwise.

Each finding of the plan's reviews has a row below with its failing case, its severity, the fix
the plan took and the test or run that covers it. The failing cases and fixes come from the
*Design review of the plan*, shortened. A part that is not built yet names its rows in the
pending list of sign-off (``signoff/pending``). "make check" is the whole check run that
``.ci/run`` calls.


1. Design review of the plan
============================

Three reviewers read the specification and the plan, and a probe drew one inverter on the
template and ran it through signoff and the kit's decks. The table below gives findings F1 to
F14.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Inner nets had no names in the GDS. A fault copy with the keeper TG removed runs hiz_hold,
       and signoff probes an inner net only where the top cell labels it, so the bench errors and
       a crash is no catch. The spacing script could not tell N7's Activ from N8's.
     - major
     - Metal1 text labels, not pins, on every inner net that a bench, ``ebret seu`` or the
       spacing script names. The node lists live in the cell's .seu file.
     - The sticks' ``label NET`` puts Metal1 text (8/25) on the net and keeps its diffusion
       contacted: cargo test ``labels_put_metal1_text_on_inner_nets``. A label on a net the
       schematic lacks fails (case ``label_not_in_schematic.sym``). HLRFF_X1 labels N1..N12, M,
       QB, QK, CKN and CKP, and signoff ``lvs`` passes on it in make check. Signoff's fault
       keeper_tg_removed runs hiz_hold on a faulted copy and is caught (F13).
   * - F2
     - SLEEP and RET buffered on the switched rail. The flow puts a buffer on VDDV in the SLEEP
       path, so when SLEEP rises and VDDV falls the headers turn on again and VDDV parks
       mid-rail. RET collapses the same way. ``routed`` judges DRC and LVS only.
     - major
     - No port buffering and no touching of SLEEP, RET and the SLEEP_OUT chain, an own check
       that only ports or VDDAO cells drive them, and a power-down and wake bench that reads the
       count back.
     - Not built: ``plan:block:counter8``, ``plan:check:control_drivers``,
       ``plan:bench:power_cycle``.
   * - F3
     - Retained nodes on p+ in the switched NWell. With N7..N10 of HLRFF_RET_X1 at 1 and VDDV at
       0 V, the slave TGs' p+ forward-biases into the NWell and clamps all four copies.
     - major
     - Every PMOS with a terminal on an always-on net sits in the VDDAO NWell, and an own check
       reads the PMOS bulks in the extracted netlist.
     - Not built: ``plan:cell:HLRFF_RET_X1``, ``plan:check:pmos_bulk``. ``ebret build`` refuses
       a MOS whose bulk is not its ring's net (case ``wrong_bulk.sym``).
   * - F4
     - Leakage-bound figures taken where leakage is least. Dynamic hold measured at ss, 1.08 V,
       125 C, while ff, 1.32 V, 125 C leaks about 37 times more and no planned run saw it.
     - major
     - A fast corner, and every leakage-bound row also at ff, 1.32 V, 125 C.
     - scripts/dynamic_hold.py runs at ff, 1.32 V, 125 C and ss, 1.08 V, 125 C, and
       scripts/keeper_drift.py takes its drift at ff, 1.32 V, 125 C, both in make check.
       tests/test_dynamic_hold.py and tests/test_keeper_drift.py compare a drift with a hand
       calculation of C times the swing over the leakage. On revision C the keeperless drift is
       0.58 times its hand estimate, outside the test's bound, and the test stays in as a strict
       expected failure listed in ``signoff/pending`` (plan:miss:keeper_drift_hand).
   * - F5
     - An SEU injection that misses reads as "> Qmax". A current source on a net name that does
       not exist makes a new floating node, ngspice says nothing, and the harness reports what a
       hard cell would give.
     - major
     - Resolve every node name against the extracted netlist first. At Qmax a struck net must
       move by half the supply, or the run fails. A misspelt node must fail a test.
     - tests/test_seu.py: a misspelt node and a misspelt pair stop with "is not a net of" and
       make no run folder. Revision B changed the move the check asks for. Its DC inverter,
       sized to hold its net, moves 0.44 V at Qmax, so half the supply would stop every run on
       a hardened net. A struck net must now move a tenth of the supply in its strike's own
       sense (``LANDING`` in scripts/seu.py), which a strike into an ideal source or onto no net
       of the cell does not give, and a move against the strike's sense no longer counts.
       ``test_strike_that_moves_its_net_under_the_landing_floor_fails`` at 0.121 V and 0.119 V
       in each sense, ``test_a_move_against_the_strike_does_not_count_as_landing`` and
       ``test_the_second_net_of_a_pair_is_judged_on_its_own_sense``. A sense swapped in the
       check itself stopped the first revision-B run on an n+ stack node sitting at 0 V, and
       every strike run of the test cells exercises the check in simulation. Nets that touch no transistor are never struck
       (``test_nets_with_only_capacitors_are_not_struck``), and a net named for a strike that
       touches no source or drain stops the command
       (``test_a_net_with_no_source_or_drain_cannot_be_named``).
   * - F6
     - Retention and clock nets never struck. A strike on the one always-on enable of the slave
       TGs opens them all in retention and the restore keeps the wrong value. Powered hold was
       planned with D equal to Q only.
     - major
     - Hold with D equal and opposite to Q, master hold and retention, with clock and enable
       nets struck like any net, and an always-on enable for each redundant half of the slave
       TGs.
     - Signoff bench seu_singles strikes every net with a source or drain but the supplies, D
       and the clock nets included, in slave and master hold, both stored values, D equal and
       opposite, at every corner. The clock nets' least critical charges are in *HLRFF_X1:
       hardening*, section 4 (stretch row clock_nodes_qcrit). Retention is not built:
       ``plan:cell:HLRFF_RET_X1``.
   * - F7
     - Verilog written before the Liberty it takes delays from. A stale committed Liberty would
       keep stale specify delays and still equal itself.
     - major
     - ``ebret build`` writes GDS, LEF and CDL. ``ebret char`` writes the Liberty and the Verilog
       with specify delays from the typ Liberty, and signoff reads the built files.
     - Cargo test ``every_cell_and_the_widest_case_build_the_same_bytes_twice`` counts three
       files a cell. ``ebret char --corner typ`` writes build/verilog from the typ figures it has
       just written, and signoff ``liberty`` (item CELL/specify) and ``rebuilt`` judge the built
       and committed Verilog in make check.
   * - F8
     - ``rebuilt`` could never pass. The built and committed Liberty had different names, and a
       run id in each header differed on every rebuild.
     - major
     - The same names in build/ and in the committed folders, and headers that name generator,
       version and sources with no date or run id.
     - Signoff ``rebuilt`` compares build/lef with lef/, build/lib with lib/ and build/verilog
       with verilog/ in make check. The LEF cargo test builds twice and compares bytes.
   * - F9
     - The VDDAO domain could not be drawn. The router stopped at Metal2, short of the Metal3
       VDDAO pin, and NW.b1 binds at the shared top edge too, where the flipped row above brings
       its VDDV NWell.
     - major
     - Via2 and Metal3 in the rules and the router, and a VDDAO window 1.80 um from both sides
       and the top edge with its own closed ntap1 ring.
     - Not built: the router stops at Metal2. Via2 and Metal3 come with ``plan:cell:HEADER_X4``
       and ``plan:cell:HLRFF_RET_X1``.
   * - F10
     - ``--pairs all`` in CI breaks the budget: about 9,570 runs, 2.1 to 2.6 core-hours for one
       cell at one corner.
     - major
     - CI runs the single nets and the paper's pairs at every corner, and ``make seu-all`` runs
       every pair for a release.
     - ``--pairs all`` runs only in ``make seu-all``, outside make check. CI runs the paper's
       pairs in bench seu_pairs. ``make seu-all`` has not been run with the current harness.
   * - F11
     - 7 x 7 constraint tables searched by bisection: 2,352 runs a flip-flop and corner, while
       signoff's ``arcs`` checks one grid point.
     - minor
     - Constraint tables 3 x 3, with 7 x 7 for delay and slew only.
     - Tables of 3 x 3 over D and CLK slew (tech/char.toml), by bisection in 15 steps after both
       ends are checked: 816 runs of HLRFF_X1 a corner. tests/test_char.py: the search ends
       within one step of the boundary at either sign, and a boundary just past either end
       stops. One setup and one hold entry are confirmed 5 ps either side by decks of their own
       (tests/cases/char). Signoff ``arcs`` runs one grid point of each at every corner.
   * - F12
     - HLRFF is dynamic in hold. N1..N4 and N7..N10 are driven only through TGs, so with the
       clock stopped TG leakage moves them towards the other latch's value, and the flip-flop can
       change state with no edge.
     - major
     - Measure and publish the longest clock-low and clock-high time of HLRFF_X1 as a known
       weakness. HLRFF_RET_X1 restores N7..N10 statically while RET is high.
     - scripts/dynamic_hold.py in make check, at ff, 1.32 V, 125 C and ss, 1.08 V, 125 C, both
       stored values, D opposite, with D and CLK from INV_X1: the limit at ff is published as a
       known weakness (*HLRFF_X1: hardening*, section 7). ``plan:cell:HLRFF_RET_X1`` is not built.
   * - F13
     - hiz_hold too short to catch the keeper fault. Without the keeper TG a stored 0 on Q
       crosses mid-rail after about 11 us at slow, so a bench of a few ns passes with the fault.
     - major
     - hiz_hold holds at the leakiest corner for a stated time long enough to see a floating Q,
       with a stated disturbance that the keeper must restore.
     - hiz_hold holds for hold_ns = 2000 ns, and scripts/keeper_drift.py in make check fails
       when three times the keeperless drift exceeds it (*HLRFF_X1: hardening*, section 6).
       Revision B's keeperless QS drifted in 649.3 ns, and the run that found it failed against
       the former 1900 ns before the constant moved. Revision C's drifts in 593.9 ns.
       Signoff's fault keeper_tg_removed is caught by spec row hiz_hold in make check. On
       revision B the faulted cell's operating point failed at slow, -40 C, and signoff counted
       no catch. The bench now starts every named net of both flip-flops with a nodeset, and,
       since revision C's keeperless cell failed there again, holds N1..N4 and N7..N10 with
       switches until 0.5 ns. ``signoff sim signoff/ebret.toml hiz_hold`` gave q_held = 0 at all
       nine points on a patched copy of revision C and 1 on the committed cell, every point with
       a value.
   * - F14
     - Ring labels and merged rings break the kit's LVS of a row. Two abutted cells merge their
       rings into one tap device and fail the kit's LVS, and without labels no tap device is
       extracted.
     - major
     - Closed, labelled rings wholly inside each cell, and an own check that runs the kit's LVS
       on each cell and counts one tap device per ring in abutted arrays in both flips.
     - scripts/tap_devices.py in make check: each cell matches the kit's LVS alone, and a 4 x 3
       array in both flips extracts one ptap1 and one ntap1 per ring with the lone cell's A and
       P. tests/test_tap_devices.py: a broken ring, touching rings, an LVS mismatch and a missing
       GDS or schematic fail. Signoff ``abutment`` and ``lvs`` pass on every cell.


2. Second review of the plan
============================

Cases S1 to S3 came from reading the plan and the specification, and none was simulated. None
of the three parts is drawn yet, so each is covered by the rule in its pending rows, as the
table below gives.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Retained state lost at wake-up with the clock stopped high. With CLK high the slave is
       transparent when RET falls and copies the master's unreloaded value. A bench that parks
       CLK low passes.
     - major
     - CLK low from before RET rises until after RET falls, in the datasheet, the Verilog model
       and the block bench, which parks CLK both ways.
     - Not built: ``plan:cell:HLRFF_RET_X1``, ``plan:bench:power_cycle``.
   * - S2
     - A high D back-feeds the switched-off domain. Q of one HLRFF_RET_X1 drives D of the next,
       and with VDDV at 0 V the master TG's p+ forward-biases into the VDDV NWell. The bulk
       check reads only always-on nets.
     - major
     - D enters through a gate on VDDV, so that the pin touches no diffusion. A retention bench
       holds D at VDDAO and checks Q and the VDDAO current.
     - Not built: ``plan:cell:HLRFF_RET_X1``, ``plan:bench:retention_backfeed``.
   * - S3
     - No header figure bounds the supply drop in operation. At slow an 80 mV drop runs the
       logic at 1.00 V while timing uses the 1.08 V Liberty.
     - major
     - A spec row for the largest VDDAO-to-VDDV drop at a stated load at the slow corner, the
       header count sized from it, and the drop in the block's timing supply.
     - Not built: ``plan:cell:HEADER_X4``, ``plan:bench:header_drop``.


3. Review of the flip-flop, hardening and Liberty plans
=======================================================

One reviewer read the plans for HLRFF_X1, the hardening proof and the Liberty with the plan and
the locked rows. The spacing check answers R1 and R2, and the strike harness, the hiz_hold bench and
the keeper drift check answer R3 to R5, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The pair table reads spacings that the spacing check never measures. Most of the paper's
       pairs lie across groups and get no row, so ``ebret seu`` stops or prints pairs without
       spacing, and under the N7-N8 tie a stale file has no row for (N7, N7).
     - major
     - Measure every pair the .seu file lists in both diffusion types, judge distinct nets of
       one group, write "same net" for a tied pair, stop ``ebret seu`` on a missing pair, and
       rerun the script in the tie fault's build.
     - scripts/redundant_spacing.py writes 240 rows for HLRFF_X1 (``make spacing`` in make
       check). tests/test_redundant_spacing.py: 1.000 um passes and 0.995 um fails, a pair across
       groups is not judged, a tied pair reads "same net", and N1/N2 of a fresh build is 1.150 um
       as worked out from the sticks.
       ``test_pair_missing_from_the_spacing_file_stops`` in tests/test_seu.py. Under signoff's
       fault spacing_violation the check names N1/N2, and the tied cell's pair N7/N7 reads "same
       net".
   * - R2
     - The trace stops at Metal1 while the router joins drains on Metal2. In CE2_X1 a label on
       one Metal1 piece of Y reaches one diffusion type only, and a 0.3 um p+ violation would
       pass.
     - major
     - Trace over Activ, Cont, GatPoly, Metal1, Via1 and Metal2, and fail a net that reaches
       fewer diffusions of a type than its schematic devices need.
     - tests/test_redundant_spacing.py: a net joined only on Metal2 with a 0.300 um p+ violation
       fails on that pair, and a net whose n+ and p+ pads are not joined fails on its count. With
       the Via1-to-Metal2 step taken out, that test and the HLRFF_X1 test failed.
   * - R3
     - hiz_hold's keeperless reference cannot be measured in the bench. Each of the nine points
       has only its own models and temperature, and finding the keeper TG fails under the keeper
       fault, which is a crash.
     - major
     - The hold time is a constant of the bench, and an own check measures the keeperless drift
       on the clean netlist and fails when three times it exceeds the constant.
     - scripts/keeper_drift.py in make check cuts the keeper TG from a copy of the clean
       netlist, runs the bench at ff, 1.32 V, 125 C and judges a Q that never reaches mid-supply
       by its exit from the 10% band. tests/test_keeper_drift.py: at and just past hold_ns / 3
       in both orders, a netlist without the keeper TG or with half of it, a missing netlist and
       a garbled constant.
   * - R4
     - hiz_hold's disturbance has no size a correct keeper can pass. 200 fC on Q flips the weak
       keeper loop, and judging only after release lets CE6 hide the keeper.
     - major
     - Report the keeper loop's critical charge on Q with N11 and N12 forced, disturb with a
       stated fraction of it, and judge Q within 10% of its rail and back within a stated time,
       both before release.
     - The disturbance q_hit_fc is half the keeper loop's least critical charge on the bench's own
       deck (slow, 125 C, QS stored 1, 8.96 fC of 17.92 fC on revision C, 7.37 fC of 14.75 fC
       on revision B, *HLRFF_X1: hardening*, section 6). scripts/keeper_charge.py
       in make check measures that charge again with D and CLK from INV_X1 and fails when
       q_hit_fc is not half of it within 10%. tests/test_keeper_charge.py: q_hit_fc at and just
       past both ends of the band, the least of two unequal charges in both orders, and a bench
       without its constants or with a garbled one. q_held judges QS, and the port Q as its
       complement, before N11 and N12 are released, with back_ns = 2 ns.
   * - R5
     - The SEU runs break the 2-core budget, and the tie fault doubles them: about 15,900 runs,
       185 of the 240 core-minutes that 2 cores give CI.
     - major
     - Two benches, seu_pairs and seu_singles, so that the fault reruns only the pairs, with Qmax
       first and bisection only where a net upsets.
     - Signoff benches seu_singles and seu_pairs, Qmax first and bisection only where a net
       upsets. make check prints each stage's runs and core-minutes per corner after signoff
       (*HLRFF_X1: hardening*, section 9).


4. Review of revision B and the release-1 block (third review)
==============================================================

A probe of the measured state and one reviewer's reading of the plans for the strike benches,
revision B and the block gave T1, M and R6 to R14. The rows below are those of the strike
benches, of revision B (R7) and of the block (R8, R12).

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - An ideal D absorbs strikes that a real driver does not. With a 1.26 um master fast TG, M
       held 200 fC in slave hold with an ideal D and upset at every corner with D from a unit
       inverter.
     - major
     - D and CLK reach the cell through INV_X1's extracted netlist in every strike run and hold
       bench, the ideal source driving its input inverted.
     - scripts/seu.py, benches/keeper.sp and benches/hiz_hold.sp, scripts/keeper_drift.py,
       scripts/keeper_charge.py and scripts/dynamic_hold.py drive D and CLK through
       build/extracted/INV_X1.spice. tests/test_drivers.py reads every deck they write and
       fails on a voltage source on a cell's D or CLK, or a pin that no INV_X1 drives, with
       hand-made decks that it must catch.
       ``test_a_strike_on_d_that_an_ideal_source_absorbs_upsets_through_the_driver``
       (tests/test_seu.py, cell tests/cases/seu/FF_T.spice): D pulled down at Qmax upsets
       through the driver and leaves Q held with an ideal source.
   * - M
     - snu_nodes counted M, which the lock's comment gives to the stretch rows. M upsets alone
       in slave hold, where it overshoots its rail and the off slave TGs carry the charge into
       N7..N10.
     - major
     - snu_nodes leaves M out, and the stretch row m_hold_qcrit measures it.
     - The .seu file's ``weak M`` line. single_nodes_failed leaves out the clock nets and M,
       and seu_singles prints m_hold_qcrit_min_fc, M's least critical charge in slave hold
       (*HLRFF_X1: hardening*, sections 4 and 7). signoff prints the stretch row in make check.
   * - R6
     - D is never struck, and it is the weakest net. Struck with its driver in master hold, D
       goes past its rail and every off master TG conducts into N1..N4 and M together.
     - major
     - Strike every net that touches a source or drain of the cell, D included, with its driver.
     - The harness strikes every net with a source or drain but the supplies, D among them, in
       every mode (seu_singles at every corner in make check), and prints d_qcrit_min_fc. D
       upset at every corner in revision A. In revision B D reaches gates only and is listed as
       not struck, and snu_nodes holds at every corner (*HLRFF_X1: hardening*, sections 3 and
       4). ``test_n_plus_pulls_down_and_p_plus_pulls_up_in_simulation``
       lists every net not struck with its reason.
   * - R7
     - Two fault patches stop applying after revision B. keeper_tg_removed and
       spacing_violation delete the ring taps with revision A's A and P, and a resized cell
       changes them, so a fault that cannot be planted catches nothing.
     - major
     - Rebuild the three patches from the revised sources, and let ``make test`` apply each with
       --dry-run.
     - ``make fault-patches``, the first step of ``make test``, runs ``patch -p1 --dry-run
       --fuzz=0`` with every patch in tests/faults and fails on the first that does not apply.
       tests/test_fault_patches.py runs it on the three patches, on revision A's
       keeper_tg_removed patch (tests/cases/faults, which must fail), on a missing patch and on
       a stale patch after a good one. The three patches were rebuilt from revision B's
       sources, and signoff plants each in ``make check``.
   * - R8
     - The release-1 Johnson counter cannot start or be checked. No release-1 cell has a reset,
       CE2_X1's model gives z while the enable copies differ and Icarus has no trireg, and a
       gated clock parks HLRFF_X1 past its dynamic hold.
     - major
     - A shift register with a hold enable on D (two CECG2_X1 per stage), the CE2_X1 filter
       checked in ngspice on the extraction, no clock gating, the clock period bounded in the
       datasheet.
     - block/shift8/shift8.v, routed by ``make block`` in make check and judged by signoff's
       routed check. scripts/block_sim.sh runs block/shift8/shift8_tb.v on the source and on
       the routed netlist (30 clocks, shifting and holding, both copies together), with
       tests/test_block_sim.py planting a swapped hold clock and a stage that passes its own
       value. scripts/enable_filter.py simulates the routed block in ngspice at typ, slow and
       fast, pulses one enable copy for 200 ps and for 500 ps across a clock edge and needs the
       word held, with a control on both copies that must get through, and
       ``test_enable_join_bypassed_is_caught_at_typ`` plants the bypass in a copy of the routed
       netlist (*ebret shift8: block*, section 5). The clock is never gated, and
       scripts/block_timing.py prints the least period per corner and the longest from
       HLRFF_X1's dynamic hold (*ebret shift8: block*, section 4).
   * - R9
     - With an output inverter the pairs naming Q would strike a driven net and let
       dnu_paper_pairs pass untested.
     - major
     - The .seu file's Q is the net CE6 drives, and the hold benches and the keeper fault name
       it. The port gets its own strike.
     - The .seu file's ``q Q`` line. ``test_the_seu_q_is_the_net_ce6_drives`` finds the net that
       the C-element on N11 and N12 drives in cells/HLRFF_X1.cdl, and
       ``test_a_seu_q_that_ce6_does_not_drive_is_found`` tells the two apart on
       tests/cases/seu/CE6_T.cdl, whose port Q is an inverter after CE6. Every net with a source
       or drain is struck, so an output port is struck on its own. In revision B CE6 drives QS
       (``q QS``) and the port Q is QX's inverter. benches/keeper.sp and benches/hiz_hold.sp
       strike and force xone.qs and xzero.qs and judge the port as QS's complement, and
       scripts/keeper_drift.py fails on a deck name the extracted netlist lacks, since ngspice
       would make a floating node of it.
   * - R10
     - m_latch_window stops short of the slave's closing. The sweep's last strike was 50 ps
       before CLK falls, while the slave closes after two inverters switch, so a window that
       shrank into that span read 0 ps.
     - major
     - Sweep until CKP crosses mid-supply in the run without a strike.
     - ``window_times`` and ``slave_closes`` in scripts/seu.py: the sweep runs until the last of
       the .seu file's clock nets crosses mid-supply (CKP, 3.244 ns at typ).
       ``test_a_window_in_the_last_100_ps_before_the_slave_closes_is_found`` on FF_T, whose
       window lies wholly after the old sweep's end, and
       ``test_window_runs_until_the_slave_closes``.
   * - R11
     - clk_q with a driven CLK would no longer measure the kit's table point.
     - minor
     - The driver rule covers strike runs and hold benches. Timing benches keep their pin slews.
     - benches/clk_q.sp keeps its 0.097 ns ramp, the one bench that tests/test_drivers.py
       leaves out, by name.
   * - R12
     - Antenna areas with no diode cell (minor). Once the LEF carries antenna areas the flow's
       repair has no diode to insert.
     - minor
     - A violation found is listed in signoff/pending, not hidden.
     - Every input pin carries ANTENNAGATEAREA and every output ANTENNADIFFAREA from the drawn
       devices, and ebret build stops on a signal pin with no device (tests/test_lef_antenna.py,
       whose hand check compares INV_X1's A with W times L). The block's configuration switches
       the flow's antenna repair off by name, and the flow still checks antennas after routing.
       scripts/block_report.py fails on a violation that signoff/pending does not list as
       block:shift8:antenna, and on such a row with no violation
       (``test_an_antenna_violation_fails_unless_listed``).
   * - R13
     - The strike's sense ignored the diffusion. An n+-only stack node below mid-supply was
       pulled up, and no net was pushed past the rail it sits on, the hit that opens an off TG.
     - major
     - n+ pulls its net down and p+ pulls it up, and a net with both is struck both ways.
     - ``senses`` in scripts/seu.py, from the extracted devices.
       ``test_each_diffusion_sets_its_sense`` and
       ``test_n_plus_pulls_down_and_p_plus_pulls_up_in_simulation`` on FF_T, whose stack nodes
       FN and FP are n+ and p+ only: each strike moves its net past the rail in its own sense.
       The CSV gives each strike's senses.
   * - R14
     - The critical charge depends on the solver's step: 132 fC with a 20 ps step and 121 fC with
       5 ps on a schematic of the flip-flop.
     - major
     - State the harness's step and show that halving it moves a bisected charge by less than
       the bisection's resolution.
     - ``MAX_STEP`` in scripts/seu.py, 10 ps, in the README and the hardening datasheet.
       ``test_halving_the_step_moves_a_critical_charge_less_than_the_resolution`` bisects CKP
       on the extracted HLRFF_X1 in 12 steps at 10 ps and 5 ps. It bisected M until revision B,
       whose M holds Qmax at typ.


5. Cases from a review draw
===========================

Two faults planted by a review draw left CI green. Each now fails a test, as the table below
gives.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The line ``pair N10 Q`` deleted from cells/HLRFF_X1.seu went unnoticed: the pair count
       fell and stayed a listed miss.
     - major
     - A test holds the paper's 12 Case A and 9 Case B slave pairs apart from the .seu file.
     - ``test_the_seu_file_holds_every_paper_pair_and_its_mirror`` and
       ``test_a_pair_or_a_mirror_dropped_from_the_seu_file_fails`` (tests/test_seu.py), which
       drops N10/Q and N4/M from a copy.
   * - D2
     - hiz_hold's disturbance cut to a tenth left CI green: nothing tied the constant to the
       keeper loop's critical charge.
     - major
     - make check measures that charge where it is least and fails when q_hit_fc is not half of
       it within 10%.
     - scripts/keeper_charge.py (build/keeper_charge/report.txt in make check), with the tests
       of row R4.


6. Findings of the block flow
=============================

The first run of the block through OpenROAD-flow-scripts gave the finding below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The flow's eliminate_dead_logic removed all eight hold C-elements and the inverter that fed
       the last one, because it takes the second three-state driver of a D net for an unused
       output. The routed block still passed signoff's routed check, whose LVS compares the
       layout with the flow's own final netlist.
     - major
     - Switch the step off by name in the block's hook, and hold the routed netlist to the
       source.
     - block/shift8/steps_off.tcl turns eliminate_dead_logic into a line in the log.
       scripts/block_report.py fails when an instance of the source is missing from the routed
       netlist or has changed cell (``test_a_lost_instance_fails``), and the Icarus bench runs on
       the routed netlist too. The netlist from the run that lost the hold C-elements failed that
       bench with 114 mismatches.


7. Review of the energy and revision-C plans (fourth review)
============================================================

Before the energy bench and revision C, the landed state was measured on a fresh clone and with
decks of the review (energy per cycle, a leakage transient, a strike harness of its own and a
schematic study of CLK to Q), and one reviewer read both plans. The table below gives C1 to C6,
D4 and R15 to R18.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The cell was re-sized for hardness with no energy figure beside the hardening rows.
       Revision B takes 5.6 times sg13g2_dfrbpq_1's energy per cycle at 0% data activity, its
       own supply alone, and 4.69 times its area.
     - major
     - An energy bench beside the kit flip-flop, the locked stretch rows energy_idle_ratio and
       energy_half_ratio, and energy columns in the study table.
     - signoff's command bench energy (scripts/energy.py) at typ in make check prints both
       cells' energy per cycle at 0% and 50% with the pins' share and both ratios: 4.80 and
       4.65 on revision B, 5.10 and 4.94 on revision C (*ebret energy*, section 2, from
       ``make energy``). The goal stands in ``signoff/pending`` as plan:goal:HLRFF_X1_energy. The
       revision C study table carries the energy with its pins' share (*HLRFF_X1: hardening*,
       section 3).
   * - C2
     - CLK to Q misses its row by a factor of 2, and no single change fixes it: 135 ps until CKP
       switches, 186 ps through the 0.42/0.26 um fast slave TG and 305 ps in the three-stage
       output.
     - major
     - Revision C: one output inverter on QS, the slave's NMOS gates and the clocked PMOS of CE6
       and the keeper TG on the CLK pin, and a 1.26/1.26 um fast slave TG at L 0.13.
     - Revision C (study variant c1, *HLRFF_X1: hardening*, sections 1 and 3): CLK to Q 0.271 ns
       at typ in ``scripts/study.sh study/HLRFF_X1/c1 4``, against the row's 0.312 ns. signoff's
       clk_q bench judges the committed cell in make check, and tests/test_bench_point.py holds
       the bench to the row's point (row D4).
   * - C3
     - The Liberty took leakage from an operating point that a floating net can settle anywhere,
       611,644 pW in HLRFF_X1's CLK&!D&!Q where a gear transient gives about 1.5 nW, and
       signoff's arcs check does not compare such states.
     - major
     - Leakage read in states written through the inputs, averaged over a fixed window of a gear
       transient, and no operating point for a cell with floating nets.
     - scripts/char.py takes the mean power from 400 to 500 ns of the state's gear transient for
       a flop or three-state cell
       (``test_floating_cells_take_the_transients_window_and_no_operating_point`` in
       tests/test_char.py). The typ Liberty now gives 1488.3 pW in that state (*ebret energy*,
       section 4). The committed Liberty of each corner was written again. signoff's arcs check
       compares leakage from its own DC operating point, which on revision C gives 43.7 nW in
       typ !CLK&!D&!Q and 23, 49 and 57 uW in three fast states, so those items stand in
       ``signoff/pending`` as ``tool:`` rows, and scripts/leakage_check.py stands in for them
       (row R18).
   * - C4
     - With the slave's NMOS gates on the CLK pin, a strike on the clock driver's output opens
       the slave directly, and the harness strikes only nets with the cell's own diffusions.
     - major
     - The datasheet says what a strike on the pin or its driver does, and the clock stretch row
       covers it.
     - ``ebret seu --pins`` strikes CLK and D on their INV_X1 drivers' n+ and p+ drains, CLK
       counted as a clock net (``test_pins_strike_clk_on_its_drivers_drains_in_both_senses`` in
       tests/test_seu.py). The pin upsets with D opposite at 46.1 fC at slow to 82.8 fC at fast,
       above revision B's pin struck the same way, 35.2 to 68.8 fC (*HLRFF_X1: hardening*,
       section 7). clock_nodes_qcrit stays the row, in ``signoff/pending`` as
       plan:goal:clock_nodes_qcrit.
   * - C5
     - A 0.13 um fast TG sits beside QS's pairs, and a shorter, wider TG carries more from a
       neighbour struck past its rail.
     - major
     - The pairs naming QS and M run at every corner on the extraction, and the spacing rule
       holds for the new diffusions.
     - signoff's seu_pairs bench runs the paper's pairs, those naming QS and M among them, at
       every corner in make check, and the study gave none failing (*HLRFF_X1: hardening*,
       section 5). The spacing check passes every group of revision C. The fast TG's QS lies
       0.21 um from N7, as in revision B, in no group with it (*ebret cells: sizes*,
       section 3).
   * - C6
     - A slow CLK edge opens the slave before the master closes once the slave's NMOS gates are
       on the pin, and D can race through to Q. The study tried 0.097 to 0.16 ns only, where
       the Liberty's CLK slews reach 1.263 ns.
     - major
     - Capture, hold and setup over the whole CLK slew range at three corners on the
       extraction, the largest hold entry being the figure.
     - scripts/slow_clock.py runs setup and hold of both D edges against all seven CLK slews to
       1.263 ns at typ, slow and fast. Every search captured at its easy end and missed at its
       hard end, so D does not race through. The largest hold is 173.9 ps at slow and 1.263 ns,
       against the kit flip-flop's 134.7 ps at typ there, and misses the goal of 100 ps
       (plan:goal:HLRFF_X1_hold in ``signoff/pending``). At fast a CLK pulse that only
       reaches mid-supply on a 0.6408 ns edge already loads a 0 into Q, so that width search
       gives 0, and the Liberty's entry, the greater over both stored values, is 285 ps
       (``test_a_width_that_captures_at_zero_is_zero_and_a_constraint_there_stops``).
   * - D4
     - A tenfold lighter Q load in benches/clk_q.sp (23 fF to 2.3 fF) left CI green. CLK to Q fell
       from 0.626 to 0.565 ns, which still failed the open clk_to_q row, so its pending entry
       hid the change.
     - major
     - A test holds the deck's load and slew to the row's stated point.
     - tests/test_bench_point.py reads the point from the clk_to_q row's text (0.097 ns and
       23 fF) and the load and every CLK edge from benches/clk_q.sp, and fails on copies
       planted with a 2.3 fF load and with a 0.157 ns edge
       (tests/cases/bench_point/clk_q_light_load.patch and clk_q_slow_edge.patch).
   * - R15
     - Both energy ratio rows are stretch rows, and signoff only prints a stretch row, so a
       failed bench or a wrong read-back of Q passed.
     - major
     - The binding locked row energy_capture, 1 only when both cells capture right.
     - The bench prints ``captured = 1`` only when both cells' Q reads back right in all 18
       cycles of its three decks, and stops with exit status 2 on a missing netlist or figure.
       ``test_without_the_kit_extraction_the_bench_fails`` runs it without the kit flip-flop's
       extraction, and ``test_a_deck_whose_q_is_read_back_wrong_prints_captured_0`` runs a copy
       planted with D not inverted at the drivers (tests/cases/energy/d_not_inverted.patch),
       both in tests/test_energy.py.
   * - R16
     - Counting the cell's own supply alone hides load moved onto a pin. On the study's deck
       revision C's own energy falls while the total with the clock driver's extra charge rises.
     - major
     - Each cell's drivers on a supply of their own, their charge beyond that of unloaded drivers
       counted with the cell, and the hand check sums the CLK pin too.
     - The bench's five supplies and its pins' share
       (``test_pins_share_is_the_drivers_charge_beyond_the_baseline`` in tests/test_energy.py).
       scripts/energy_hand.py in make check holds the idle figure within a factor of 1.5 of
       C V^2 over the CLK pin and the four internal clock nets: 137.8 fJ against 169.3 fJ on
       revision C, whose pins' share rose from 7.2 to 26.5 fJ while its own share fell
       (*ebret energy*, sections 2 and 3), with tests just past the bound on each side and on
       missing or garbled inputs (tests/test_energy_hand.py).
   * - R17
     - The study judged Q after the slave closes, under which revision B's two slow pairs pass
       too, so it cannot tell revision C from revision B at slow.
     - major
     - Each candidate runs ``ebret seu --pairs paper`` at slow first with revision B as the
       control, and Q's recovery time is a study column.
     - ``scripts/study.sh VARIANT JOBS pairs`` runs the slow pairs first and writes Q's longest
       wrong time after a master-hold pair strike. Revision B, run the same way on its own
       extraction, gave its two failing pairs again (Q wrong for 1.23 ns and still wrong at the
       hold's end), and c1 none (1.15 ns, right again before the end). The tied cell of the
       fault n7_n8_tied gave two failing pairs at slow the same way.
   * - R18
     - A test of one leakage state leaves the others unguarded: !CLK&!D&!Q stood at 43,597 pW,
       and slow and fast were unchecked.
     - major
     - No operating point for a cell with floating nets, and all eight states at three corners
       against a gear transient of their own within 30%.
     - scripts/leakage_check.py in make check runs 24 gear transients of its own and holds every
       state of the built Liberty within 30%, with tests just past 30% on each side and on a
       missing, duplicated or garbled state, a wrong unit, a clipped window and a missing
       measure (tests/test_leakage_check.py). All 24 lie within 0.8% (*ebret energy*,
       section 4).


8. Findings filed against revision C
====================================

The table below gives the findings filed against revision C after it landed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Setup and hold searched at a 20 ps step put entries of the 640.8 ps CLK column past 5%
       or 2 ps, one optimistic.
     - major
     - A 5 ps step under trtol 0.15, shown by halving.
     - scripts/constraint_check.py in make check.
   * - G2
     - Documents stated the dynamic hold, strike results, C-element arcs, leakage and shift8's
       filter more widely than they hold, and called the leakage rows tool faults.
     - minor
     - Each statement names its condition.
     - Documents only. static_hold and dnu_pairs_parked are pending.
