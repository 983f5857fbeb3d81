# HLRFF_X1: hardening

## 1. Design

HLRFF_X1 is the reference paper's flip-flop (section II), made rising-edge, in its revision C.
The master holds its value on four nodes, N1..N4, through two C-elements (N5, N6) and a
clock-gated C-element, CE3, that drives M. The slave repeats this with N7..N10, N11 and N12, and
a clock-gated C-element, CE6, that drives the storage net QS, the paper's Q. A keeper holds QS
(QS to QB to QK, and a transmission gate from QK back to QS). M reaches the slave through five
transmission gates, four to N7..N10 and a fast one straight to QS. The redundant groups are
N1..N4, N5 and N6, N7..N10, N11 and N12, and the three input nets DA, DB and DC, and the
project's spacing rule keeps two diffusions of one group 1.0 um apart (*ebret cells: sizes*,
section 3).

Revision B kept that structure and changed sizes, clocking and the stages outside the latches,
and revision C changes the slave's clocking, its fast TG and the output stage so that CLK to Q
meets its row. The table below lists what the cell has and why. Section 3 gives the studies
behind each choice.

| part | revision C | reason |
|---|---|---|
| input | D to DN to DP, then three inverters: DA drives the TGs to N1 and N2, DB those to N3 and N4, DC the fast TG to M | D touches gates only, and a struck input net reaches one redundant half or M, never all of them |
| DC and the master's fast TG | DC two fingers, 2.52/3.36 um, the fast TG 1.26/1.68 um | in slave hold DC holds M, so M takes far more charge before its overshoot opens the slave TGs |
| TGs to N1..N4 and N7..N10 | 0.42 um wide, 0.26 um long | an off TG carries half as much from a neighbour struck past its rail |
| the slave's fast TG, M to QS | 1.26/1.26 um at L 0.13 um (revision C) | QS follows M when the slave opens, without waiting for M to share its charge with N7..N10 |
| CE1, CE2 | 1.26/1.80 um | N5 and N6 are back before CE3 has carried a pair's error through M into the open slave |
| CE3 | two stacks of 1.26/1.80 um in parallel | restores M, and the transparent slave with it, before CLK falls at slow |
| CE4, CE5 | 0.74/1.12 um | restore N11 and N12 sooner and load the dynamic nodes N7..N10 against coupling |
| CE6 | 1.26/1.80 um | overpowers the keeper on QS when a pair strike leaves N12 part-way |
| clocks | the slave's NMOS TG gates, CE6's clocked PMOS and the keeper TG's PMOS on the CLK pin, their complements on CKN (1.11/1.68 um), and CKN2 and CKP2, after CKP, for the master and CE3 (revision C) | the slave opens one inverter pair sooner when CLK rises, and it closes before the master opens when CLK falls |
| output | one inverter on QS drives Q, 2.2/2.6 um in two fingers each (revision C) | one stage where revision B had three, and QB feeds the keeper alone |

The latches store the complement of D, and Q equals D. With one clock pair, the master's fast TG
opened while the slave's NMOS TGs were still on, and a D opposite to the stored value pulled
N7..N10 part-way (N9 to 0.92 V at typ) before the slave hold began. The pairs on N7..N10 then
failed at lower charges. With the master on the later pair, the slave is shut first. When CLK
rises, the slave opens while DC still drives M through the fast TG, which also helps CLK to Q.
In revision C the slave's NMOS TGs take the pin itself, so the slave opens as soon as CLK
passes their threshold, and the CLK pin carries seven more gates (24.6 fF against 5.0 fF).
The slave's fast TG stands first among the slave TGs in the sticks, since QS's wire beside N8
and N9 coupled a struck QS into both (0.54 fF to N9 in variant b4, 0.04 fF after the move).

## 2. Strike model

Every figure here comes from the extracted netlist that `signoff extract` writes, whose devices
carry their drain and source areas, so that the junctions clamp a struck net near a diode drop
beyond its rail. A strike is ngspice's EXP current source between the net and ground,
I(t) = I0 (exp(-t/tf) - exp(-t/tr)), carrying Q = I0 (tf - tr). The specification sets the pulse
and the largest charge at every corner, as the table below gives.

| figure | value |
|---|---|
| rise time constant tr (seu_tr_ps) | 5 ps |
| fall time constant tf (seu_tf_ps) | 100 ps |
| largest charge Qmax (seu_qmax_fc) | 200 fC |
| peak current at Qmax | 2.105 mA |

D and CLK reach the cell through the extracted INV_X1, and the ideal sources drive its inputs.
An ideal source on D would hold every net that an on TG ties to D, and D itself, so that a
strike there would land on a rail. Each run loads the stored value on a rising edge of the
source at 0.5 ns, turns D to its hold value at 0.8 ns and lets CLK fall at 3 ns, with 5 fF on Q.
A struck net must move a tenth of the supply in its strike's sense within 1 ns, or the run
stops, so that a strike that lands nowhere is never read as a pass. The plan asked for half the
supply. Revision B's DC inverter holds its net within 0.44 V at Qmax, which is the point of its
size, so the floor is a tenth (*ebret: design review*, row F5). The table below gives the
strike time and the times at which Q is judged in each hold.

| hold | CLK | strike | Q judged at |
|---|---|---|---|
| master | high | 1.5 ns | 2.95 ns and 5.95 ns |
| slave | low | 4.0 ns | 5.95 ns |

The sense of a strike follows the diffusion. An n+ diffusion collects electrons and pulls its
net down, a p+ diffusion collects holes and pulls its net up, and a net with both is struck
both ways. A strike that pushes a net past the rail it sits on is therefore tried too. Any
strike that drives a net a diode drop past a rail can open an off TG from its source side.

ngspice's largest step is 10 ps. Halving it moved CKN's critical charge by less than the
bisection's resolution in the test that checks this (tests/test_seu.py). The test bisected M
until revision B, whose M holds Qmax at typ. A scratch study of
three strikes, not part of the project, found the harness's former 50 ps step 6.6 to 15.4 fC off
the 2.5 ps figure, and 10 ps within 0.8 fC of it.

An upset is the port Q on the wrong side of mid-supply at a judging time. A glitch that recovers is
written to the CSV with its width and the struck net's peak voltage. The critical charge is the
least charge found to upset by bisection over [0, Qmax] in 8 runs, so it is known to within
0.8 fC. The harness and its options are in the README (Strikes).

## 3. The revision B and C studies

Revision A missed dnu_paper_pairs and snu_nodes at every corner (7, 8 and 12 failing pairs and
1, 7 and 1 failing nets at typ, slow and fast), with CLK to Q 2.05 times the kit's and a D that
loaded 32.9 fF. Revision B keeps the paper's latches, three C-elements and five TGs each and the
keeper on the slave's storage net, and changes sizes and the stages outside them. Each variant
below is a full schematic, sticks and .seu file under study/HLRFF_X1, built, extracted and run
through the same harness and benches as the cell, by

    scripts/study.sh study/HLRFF_X1/VARIANT 4

which copies the project into build/study/VARIANT and runs `ebret seu HLRFF_X1 --corner CORNER
--pairs paper --window M` at typ, slow and fast, `signoff sim signoff/ebret.toml clk_q --corner
typ` and `ebret char --corner typ` with scripts/compare_kit.py. Each row changes the row above
it as its second column says. Revision A's figures are those of the strike benches' runs on
their commit, a2e9817, whose router had no rail-via keep-out yet.

The table below gives, for each variant, the failing paper pairs and counted nets at typ, slow
and fast, M's least critical charge in slave hold, CLK to Q at the kit's table point (0.097 ns,
23 fF, the slower edge), the ratio of Q's slower slew to sg13g2_dfrbpq_1's at 1 fF and at
23.4 fF with an 18.6 ps and a 96.6 ps clock, D's capacitance, the largest entry of the hold
tables at typ and the area.

| variant | change against the row above | devices | area (um2) | pairs failed | nets failed | m_hold_qcrit (fC) | CLK to Q (ns) | Q slew ratio | D (fF) | hold (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| a | revision A | 54 | 148.2 | 7 / 8 / 12 | 1 / 7 / 1 | 60.9 / 62.5 / 68.0 | 0.533 | 24.5 / 7.20 | 32.9 | 309.6 |
| b1 | D to DN to DA, DB, DC (DC 2.52/3.36), master fast TG 1.26/1.68, slave fast TG 0.42/0.42, output QS to QB to Q | 70 | 178.4 | 5 / 8 / 3 | 0 / 7 / 0 | 108.6 / 100.8 / 130.5 | 0.643 | 2.27 / 1.12 | 2.69 | 118.2 |
| b2 | DA, DB 1.11/1.68, CE3 1.26/1.80 | 70 | 184.5 | 3 / 8 / 2 | 0 / 2 / 0 | 126.6 / 128.9 / 150.0 | 0.584 | 1.95 / 1.09 | 3.24 | 178.7 |
| b3 | TGs to N1..N4, N7..N10 and QS 0.26 um long | 70 | 190.5 | 3 / 8 / 1 | 0 / 2 / 0 | 174.2 / 170.3 / 180.5 | 0.669 | 2.49 / 1.12 | 3.34 | 151.4 |
| b4 | CE1, CE2, CE4, CE5 0.74/1.12 | 70 | 190.5 | 1 / 6 / 1 | 0 / 1 / 0 | 194.5 / 196.9 / 200 | 0.621 | 2.37 / 1.10 | 3.34 | 131.8 |
| b5 | second input inverter DP, output straight from QS, clock inverters 1.11/1.68 | 72 | 199.6 | 1 / 6 / 1 | 0 / 1 / 0 | 191.4 / 182.8 / 200 | 0.621 | 7.79 / 2.91 | 2.84 | 64.5 |
| b7 | CE3 two stacks, CE6 1.26/1.80, front inverter 0.42/0.42, output QB to QX to Q | 80 | 217.7 | 1 / - / - | 0 / - / - | 178.9 / - / - | - | - | - | - |
| b8 | the slave's fast TG first among the slave TGs (sticks only) | 80 | 217.7 | 1 / 3 / 1 | 0 / 0 / 0 | 179.7 / 160.2 / 196.9 | 0.610 | 1.36 / 1.03 | 2.16 | 41.0 |
| b9 | CE1, CE2 1.26/1.80 | 80 | 217.7 | 0 / 2 / 1 | 0 / 0 / 0 | 185.9 / 164.8 / 200 | 0.614 | 1.36 / 1.03 | 1.86 | 41.0 |
| b10 | the master and CE3 on a second clock pair, two inverters after the slave's (revision B) | 84 | 229.8 | 0 / 2 / 0 | 0 / 0 / 0 | 200 / 179.7 / 200 | 0.626 | 1.42 / 1.04 | 2.10 | 127.0 |

Each figure triple is typ / slow / fast. Variant b7 ran at typ only, since the study moved on to
b8 before its other corners, and a variant b6 (b5 with CE3's two stacks alone) was stopped
before it gave figures. The study's findings, in the order the rows give them:

- The input stage is what fixes D. In revision A a struck D opened all five master TGs from
  the source side. From b1 on D touches gates only and is not struck, and every counted net
  holds at typ and fast.
- Most failures that remain after b1 come from a struck net that overshoots its rail by about a
  volt and opens the off TGs beside it, and from the dynamic nodes N1..N4 and N7..N10, which
  nothing restores in a hold. Longer TGs (b3) raised M's critical charge by 30 to 50 fC, and
  bigger C-elements (b4) cut the pairs at typ to N10 with QS.
- At slow the master-hold strikes that reach M failed until CE3 could restore M, and the open
  slave behind it, within the 1.45 ns the harness leaves before CLK falls (b7 and b8), and the
  pairs of N5 or N6 with M until CE1 and CE2 restore N5 and N6 first (b9).
- N10 with QS moved with the layout: it failed in b8 and held in b7, whose circuit is the same.
  In b4 a struck QS coupled into N8 and N9 through the wire beside them (0.54 fF to N9), CE5 then
  pulled N12 part-way, and the keeper held QS against the weakened CE6. Moving the fast TG (b8)
  cut that coupling to 0.04 fF, but the pair still failed there, since N9 began the slave hold at
  0.92 V. The master's fast TG opened before the slave's NMOS TGs were off and pulled N7..N10
  part-way towards the new D. The second clock pair (b10) shuts the slave first.
- The output stage decides Q's slew. Driven straight from QS (b5) Q is 3 to 8 times the kit's,
  since QS comes through a TG. Through QB and QX (b8 on) it is within 1.36 times at 1 fF.
- The second clock pair (b10) costs hold time. The master now closes two inverters after the
  slave opens, and the largest hold entry went from 41.0 ps (b9) to 127.0 ps, against the goal
  of 100 ps. b10 was chosen as revision B for the rows of the specification, which it meets at typ and fast
  with one fewer failing pair at fast and higher critical charges at slow.
- CLK to Q stays at 0.58 to 0.67 ns in every variant. It is set by M sharing its charge with
  N7..N10 and QS through five TGs when the slave opens, and CE3 then recharging all six nets.

### Revision C

Revision B met snu_nodes at every corner and dnu_paper_pairs at typ and fast, but its CLK to Q
was 0.626 ns, 2.4 times the kit's, and two master-mirror pairs left Q wrong at the end of the
master hold at slow. On the extracted cell at the kit's point, with Q rising, CKN switched 70 ps
after CLK's mid-supply crossing and CKP 135 ps after it. QS then took 186 ps through the
0.42/0.26 um fast slave TG, while M shared its charge with N7..N10 and QS, and the three-stage
output took 305 ps more. Revision C makes three changes together, taken from a schematic study
of the plan (*ebret: design review*, row C2). The slave's NMOS TG gates, CE6's clocked PMOS and
the keeper TG's PMOS move from CKP to the CLK pin, the fast slave TG becomes 1.26/1.26 um at
L 0.13 um, and Q comes from one 2.2/2.6 um inverter on QS. The sticks move the CLK inverter
between the slave TGs to N8 and N9, where it keeps them 1.0 um apart, and the rest of the clock
chain beside CE3.

Each candidate runs the paper's pairs at slow first, `scripts/study.sh study/HLRFF_X1/VARIANT 4
pairs`, and revision B, run the same way on its own extraction, is the control. Revision B gave
its two failing pairs at slow again (N5 and N6, each with M, in master hold), so the harness
tells the two revisions apart there. The recovery column is the longest time that Q spends wrong
after a master-hold pair strike at slow, and whether Q is right again at the end of the master
hold, 1.45 ns after the strike. The table below gives revision B beside the chosen variant c1. Energy is the energy bench's
figure per cycle with the pins' share (*ebret energy*, section 2), leakage is the typ Liberty's
mean over its eight states, and CLK and D are the pins' capacitances.

| variant | sites | pairs failed | nets failed | m_hold_qcrit (fC) | CLK to Q (ns) | Q slew ratio | D (fF) | CLK (fF) | hold (ps) | energy 0% / 50% (fJ) | pins' share (fJ) | leakage (pW) | Q wrong at slow |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| b10, revision B | 76 | 0 / 2 / 0 | 0 / 0 / 0 | 200 / 179.7 / 200 | 0.626 | 1.42 / 1.04 | 2.10 | 4.97 | 127.0 | 128.6 / 206.5 | 7.2 / 7.9 | 2066 | 1.23 ns, still wrong at 1.45 ns |
| c1, revision C (chosen) | 75 | 0 / 0 / 0 | 0 / 0 / 0 | 200 / 200 / 200 | 0.271 | 3.18 / 1.15 | 2.10 | 24.6 | 68.4 | 137.8 / 220.3 | 26.5 / 27.1 | 2166 | 1.15 ns, right again by 1.45 ns |

Revision C meets clk_to_q with 0.271 ns, 1.04 times the kit's 0.26 ns, and upsets no paper pair
and no counted net at any corner. After the worst master-hold pair strike at slow (N5 pulled
down and M up, Q stored 1) Q is wrong for 1.15 ns and right again before the master hold ends,
where revision B's Q was still wrong. M holds Qmax in
slave hold at every corner, upsetting at slow only at Qmax itself, which meets the stretch row
m_hold_qcrit. What the revision costs:

- Energy per cycle rises by 7.2% at 0% and 6.7% at 50% over revision B, against the goal of no
  rise. The cell's own share falls by 8.3% at 0%, and the pins' share rises from 7.2 to 26.5 fJ,
  since the CLK pin now carries seven more gates and the clock driver pays for them. The
  pins' share is what the bench was built to show (*ebret: design review*, row R16).
- The CLK pin's capacitance rises from 4.97 to 24.6 fF, 8.9 times the kit flip-flop's 2.77 fF.
- Q's slew at 1 fF is 3.18 times the kit's, since one inverter on QS drives it and QS comes
  through a TG. At 23.4 fF it is 1.15 times.
- The internal clock nets and now the CLK pin itself are the weakest nets (section 7).

The hold column is the largest entry of the typ Liberty's hold tables, whose CLK slews reach
0.6408 ns. Revision C's slave opens on the pin's NMOS gates while its master closes two inverter
pairs later, so a slow CLK edge keeps both latches open for longer. scripts/slow_clock.py runs
setup and hold of both D edges against every CLK slew of the delay tables, up to 1.263 ns, with
D's fastest edge, at typ, slow and fast on the extraction, with the characteriser's searches
(README, Liberty). The table below gives the largest hold at each corner and CLK slew
(`build/venv/bin/python3 scripts/slow_clock.py --jobs 8` on the committed cell), beside
sg13g2_dfrbpq_1's from the kit's typ Liberty at a D slew of 18.6 ps.

| CLK slew | 0.0186 ns | 0.0966 ns | 0.3294 ns | 0.6408 ns | 1.263 ns |
|---|---|---|---|---|---|
| typ | -92.0 ps | -59.0 ps | 11.7 ps | 68.2 ps | 149.4 ps |
| slow | -145.5 ps | -112.3 ps | -19.2 ps | 62.7 ps | 173.9 ps |
| fast | -58.5 ps | -28.6 ps | 20.1 ps | 61.8 ps | 112.1 ps |
| kit, typ | -34.2 ps | | | | 134.7 ps |

Every run captured at the search's easy end and missed at its hard end, so D does not race
through at any of these slews. The hold grows with the CLK slew as the kit flip-flop's does, and
the largest, 173.9 ps at slow and 1.263 ns with D falling, misses the goal of 100 ps, as the
kit's own 134.7 ps at typ would (signoff/pending, plan:goal:HLRFF_X1_hold). Up to the Liberty's
0.6408 ns the largest at typ is 68.2 ps, within the goal.

## 4. Single nodes

Every net that touches a source or drain of the cell's own devices takes Qmax alone in each of
its senses and each of the eight modes (two holds, Q stored 1 and 0, D equal to and opposite to
Q). That is 46 nets and 72 strikes a mode in revision C. D and CLK reach gates only and are not
struck, and neither are the supplies and the extraction's substrate net, untied_substrate, which
touches no device. The CSV lists each of these with its reason. The figures below come from
`scripts/study.sh study/HLRFF_X1/c1 4`, whose sources are the committed cell's, and signoff's
seu_singles bench runs the same singles at every corner in `make check`.

No counted net upsets at any corner at the harness's strike times, so single_nodes_failed is 0
at typ, slow and fast and the row snu_nodes holds. The table below gives the nets that the stretch rows judge, M in slave hold
and the four internal clock nets, with their least critical charge over the modes and senses.

| corner | M in slave hold | CKN | CKP | CKN2 | CKP2 |
|---|---|---|---|---|---|
| typ | above Qmax | 100.0 fC | 68.8 fC | 104.7 fC | 90.6 fC |
| slow | 200.0 fC | 72.7 fC | 49.2 fC | 74.2 fC | 67.2 fC |
| fast | above Qmax | 132.0 fC | 100.0 fC | 139.1 fC | 125.8 fC |

M upsets only at slow and only at Qmax itself, so m_hold_qcrit reads 200 fC there and the
stretch row holds, where revision B gave 179.7 fC. A clock net upsets only with D opposite to Q,
where a clock glitch opens a latch's TGs to the new D. CKP, which now feeds only the second
clock pair, is the weakest, since it drives the master through CKN2 and CKP2 alone.

## 5. Node pairs

The paper's pairs are its 21 slave pairs (Case A 12, Case B 9) and their 21 master mirrors.
Each pair takes Qmax on both nets at once with D opposite to Q, for both stored values, in the
hold of the latch that holds both nets, in every combination of the two nets' senses. That is
84 strikes a stored value and hold. The figures come from the same command as section 4.

No pair upsets at typ, slow or fast at the harness's strike times, so paper_pairs_failed is 0 at
every corner and the row dnu_paper_pairs holds. Revision B failed two master-mirror pairs at slow, N5 with M and N6 with M
in master hold. The struck N5 (or N6) turns CE3 off, the struck M is left on the wrong side and
passes its error into the open slave, and CE1 and then CE3 restore M 1.21 to 1.23 ns after the
strike. In revision B the error then took the three-stage output to reach Q and Q was still wrong
at 2.95 ns, the end of the master hold in the harness. In revision C the fast slave TG and the
one output stage carry M's recovery to Q sooner, and Q is right again before the master hold
ends. The pairs that name QS and M, beside the 0.13 um fast TG, hold at every corner.

The fault n7_n8_tied ties N8 to N7 in the schematic, the sticks and the .seu file, so that the
pairs that named both strike one net. A pair that names one net twice is struck in one sense at a
time, since two opposite pulses on one net cancel, and a pair that the tie makes equal to another
runs once. `scripts/study.sh` on the tied sources, run the same way as the candidates, gave 2
failing pairs at slow, and signoff's run of the fault in `make check` gives the tied cell's
failing pairs at every corner.

`make seu-all` strikes every pair of the .seu file's 21 nodes in both holds. It was not run on
revision C.

## 6. High-impedance hold

In slave hold CE6 drives QS only while N11 and N12 agree. The bench benches/hiz_hold.sp forces
them apart by name, N11 kept and N12 moved to the other rail 2.5 ns after CLK falls, so that
only the keeper holds QS. D and CLK come through INV_X1 as in every strike run. The latches store
the complement of D, so the flip-flop that holds QS at 1 takes D low, and its port Q is 0. D turns
to the opposite value 1 ns after CLK falls, so that the fast TG leaks against the keeper, and the
forcing waits until D and M have settled. The table below gives the bench's constants.

| constant | value | where it comes from |
|---|---|---|
| hold_ns | 2000 ns | at least three times the keeperless drift of QS at ff, 1.32 V, 125 C (593.9 ns) |
| q_hit_fc | 8.96 fC | half the keeper loop's least critical charge on QS (17.92 fC at slow, 125 C) |
| back_ns | 2 ns | 2.5 times the slowest return after the disturbance (0.796 ns on variant b2) |

q_held is 1 when QS stays within 10% of its rail from the forcing to the disturbance, and from
back_ns after it to the end, and the port Q within 10% of the other rail, for both stored
values, with N11 and N12 still forced. signoff runs the row hiz_hold at typ, slow and fast, each
at -40, 25 and 125 C, in `make check`.

Without its TG the keeper cannot hold QS. `make check` runs scripts/keeper_drift.py, which cuts
the keeper's TG out of a copy of the extracted netlist and runs the bench's netlist at ff,
1.32 V, 125 C. A keeperless QS storing 0 crosses mid-supply after 593.9 ns, and three times that,
1781.7 ns, is within hold_ns. A keeperless QS storing 1 never crosses mid-supply (0.900 V after
2000 ns) but leaves the 10% band after 198.1 ns, well inside a third of hold_ns (make
build/keeper_drift/report.txt on the committed cell). The fault keeper_tg_removed removes the TG
from the schematic and the sticks, and the bench must then give q_held = 0.

The slave's N7..N10 float behind off TGs in the operating point. Without a start, ngspice found
no operating point for the keeperless cell at slow and -40 C, and signoff could not count the
fault as caught. The bench therefore starts every named net of both flip-flops with a nodeset at
the value that CLK low and the open master give, and ngspice releases it after the first
iterations. Revision C's keeperless cell still found none at slow and -40 C, so 1 ohm switches
also hold N1..N4 and N7..N10 of both flip-flops at those values until 0.5 ns, half a nanosecond
before CLK first rises and rewrites them through the open latches. `signoff sim
signoff/ebret.toml hiz_hold` then gave q_held = 1 at all nine points on revision C, and 0 at all
nine on a copy with the keeper_tg_removed patch, every point with a value.

The keeper loop's critical charge on QS with N11 and N12 forced, found on the bench's own deck
with the hold cut to 20 ns by one run at Qmax and 12 halvings, is 17.87 to 17.92 fC at slow,
125 C with QS storing 1 and 24.46 to 24.51 fC storing 0 (make build/keeper_charge/report.txt on
the committed cell). Revision C's output inverter loads QS with more gate, which raised both from
revision B's 14.75 and 19.04 fC. `make check` measures both again and fails when q_hit_fc is not within 10%
of half the least. The sweep over typ, slow and fast at -40, 25 and 125 C
(`scripts/keeper_charge.py --sweep`) last ran on the study's variant b2, where slow, 125 C with a
stored 1 was the least of the nine points, and back_ns and the bench's timeline come from that
run. It was not run again on the committed cell, and signoff's hiz_hold row judges the committed
cell at all nine points against those constants.

## 7. Known weaknesses

The weaknesses below are measured, and none of them gates the release but through the rows
named.

- **M in slave hold.** In slave hold M follows DC through the master's fast TG, and a strike
  drives it a diode drop past a rail, where the off slave TGs conduct from their source side.
  DC holds M above Qmax at typ and fast, and at slow M upsets at Qmax only (stretch row
  m_hold_qcrit, 200 fC, met). The master has no feedback onto M (paper, section III).
- **M's latch window.** A strike on M in master hold passes through the transparent slave to
  N7..N10 and QS, and when the slave closes before CE3 restores M, it keeps the wrong value. The
  sweep strikes M at Qmax in each sense every 50 ps from 1.5 ns before CLK falls until the last
  internal clock net crosses mid-supply in the run without a strike, which is after the slave
  has closed. The table below gives the window's width (stretch row m_latch_window, against
  0 ps) and its span, from the study run of section 4. Strikes on QS, on CE3's stack nets beside
  M and on the pair N5 and N6 open the same window. Struck late in the master hold, within about
  a nanosecond of CLK falling, they put M wrong while the slave is open, the slave closes before
  CE3 restores M, and Q fails. The harness strikes them earlier in the hold (section 2), where
  they hold.

| corner | last clock net crosses | Q stored 1, M pulled up | Q stored 0, M pulled down | m_window_ps |
|---|---|---|---|---|
| typ | 3.322 ns | strikes from 2.60 to 3.05 ns | 2.40 to 3.15 ns | 800 |
| slow | 3.495 ns | 2.35 to 3.15 ns | 2.15 to 3.45 ns | 1250 |
| fast | 3.223 ns | 2.80 to 3.00 ns | 2.65 to 3.00 ns | 400 |

- **TGs opened from the source side.** A strike drives its net about a volt past the rail at
  typ (-1.0 V or 2.2 V). An off TG whose source then lies beyond its gate's rail conducts, so that
  a struck net reaches every net behind its off TGs. This is how M and the clock nets upset, and
  why the TGs are 0.26 um long.
- **Clock nets.** CKN, CKP, CKN2 and CKP2 upset at 49.2 fC (CKP, slow) to 139.1 fC (CKN2,
  fast), against the stretch row clock_nodes_qcrit of 200 fC. A clock glitch opens a latch's
  TGs, and only D opposite to Q upsets. A split clock, each redundant half's TGs on inverters of
  their own, is the plan's answer and is not built.
- **The CLK pin and its driver.** In revision C the slave's NMOS TGs, CE6's clocked PMOS and the
  keeper TG's PMOS take the CLK pin itself, so a strike on the net that drives CLK reaches the
  slave with no inverter between. The pin carries no diffusion of the cell, so the harness does
  not strike it in its benches. `ebret seu HLRFF_X1 --corner CORNER --pairs none --nodes CLK
  --pins` strikes it on its INV_X1 driver's n+ and p+ drains, and the table below gives its
  least critical charge with D opposite to Q (with D equal nothing upsets), beside revision B's
  pin struck the same way on its own extraction. In slave hold a pin pulled up opens the slave
  to the open master, and in master hold a pin pulled down opens the master to the new D, which
  the slave takes when CLK returns. The pin is a clock net, and the stretch row
  clock_nodes_qcrit is the row that covers it. Revision B's pin was the weaker, since its 4.97 fF
  moved further for the same charge than revision C's 24.6 fF. Both are master-hold strikes
  pulling the pin down at their least.

| corner | revision C, master hold (pin down) | revision C, slave hold (pin up) | revision B, least |
|---|---|---|---|
| typ | 60.9 fC | 73.4 fC | 47.7 fC |
| slow | 46.1 fC | 54.7 fC | 35.2 fC |
| fast | 82.8 fC | 96.9 fC | 68.8 fC |

- **Dynamic hold.** N1..N4 in master hold and N7..N10 in slave hold keep their value only on
  their capacitance. scripts/dynamic_hold.py (in `make check`) parks CLK and finds when Q goes
  wrong, for both stored values with D opposite, D and CLK through INV_X1. The table below gives
  the results (build/dynamic_hold/HLRFF_X1.txt on the committed cell). The runs use nominal
  devices, and the least of them, 0.36 us at ff, 1.32 V, 125 C, is the nominal limit on any
  clock phase, against revision B's 0.35 us and revision A's 0.43 us. A cell with device mismatch
  loses its value sooner, and no limit that covers mismatch is given. The clock must never be
  parked.

| corner | CLK high, Q stored 1 / 0 (us) | CLK low, Q stored 1 / 0 (us) |
|---|---|---|
| ff, 1.32 V, 125 C | 2.817 / 0.4305 | 2.569 / 0.3567 |
| ss, 1.08 V, 125 C | 31.2 / 10.42 | 30.65 / 8.947 |

- **The keeper loop.** With CE6 off the keeper alone holds QS, and its critical charge is
  17.92 fC at slow, 125 C (section 6).
- **Area and energy.** HLRFF_X1 is 4.63 times sg13g2_dfrbpq_1's area and takes 5.10 and 4.94
  times its energy per cycle at 0% and 50% data activity, against goals of 2.0 and 1.0
  (signoff/pending).

## 8. Against the kit's flip-flop

The kit's sg13g2_dfrbpq_1, extracted by `signoff extract` as a kit cell, goes through the same
runs at typ with RESET_B tied high and D and CLK from INV_X1 (`make seu-kit`, run on revision
A's harness). Its internal clock nets are clkneg and clkpos, and its D and CLK reach gates only,
so neither is struck. The table below sets the two cells side by side.

| figure at typ | HLRFF_X1 | sg13g2_dfrbpq_1 |
|---|---|---|
| nets struck | 46 | 16 |
| storage nets that upset at Qmax (clock nets and M aside) | 0 | 12 |
| least critical charge of a storage net | above 200 fC | 12.5 fC (net6, net9) |
| least critical charge of M in slave hold | above 200 fC | |
| least critical charge of a clock net | 68.8 fC (CKP) | 42.2 fC (clkneg) |
| area | 226.800 um2 | 48.989 um2 |

The kit flip-flop loses its value to 12.5 to 18.8 fC on seven storage nets. HLRFF_X1 holds
Qmax on every storage net and on M at typ, at 4.63 times the area.

## 9. Run budget

The table below gives the strike runs of revision C at each corner from the study run of
section 4 (`scripts/study.sh study/HLRFF_X1/c1 4`, four workers while other runs shared the
machine). A run is one transient of the flip-flop at the harness's 10 ps step. The run counts
are the same in every run, and the core-minutes vary with the machine's load. signoff's
seu_singles bench runs the singles and the window and seu_pairs the pairs, and `make check`
prints both benches' counts.

| corner | singles | bisection | pairs | M window | runs | core-minutes |
|---|---|---|---|---|---|---|
| typ | 584 | 72 | 340 | 152 | 1,148 | 14.4 |
| slow | 584 | 80 | 340 | 164 | 1,168 | 20.5 |
| fast | 584 | 72 | 340 | 144 | 1,140 | 15.8 |

That is 3,456 runs and 50.7 core-minutes, against revision B's 3,584 runs and 93.3 core-minutes
in its study run on a more heavily shared machine, each run on a netlist of 84 devices. The
fault n7_n8_tied reruns the pairs on the tied cell at every corner.
