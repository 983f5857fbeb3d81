# HLRFF_X1: hardening

## 1. Design

HLRFF_X1 is the reference paper's flip-flop (section II), made rising-edge. The master holds
its value on four nodes, N1..N4, through two C-elements (N5, N6) and a clock-gated C-element
that drives M. The slave repeats this with N7..N10, N11 and N12, and a clock-gated C-element
that drives Q, with a keeper on Q (Q to QB to QK, and a transmission gate from QK back to Q).
M reaches the slave through five transmission gates, four to N7..N10 and one straight to Q for
speed. The redundant groups are N1..N4, N5 and N6, N7..N10, and N11 and N12, and the project's
spacing rule keeps two diffusions of one group 1.0 um apart (*ebret cells: sizes*, section 3).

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
The table below gives the strike time and the times at which Q is judged in each hold.

| hold | CLK | strike | Q judged at |
|---|---|---|---|
| master | high | 1.5 ns | 2.95 ns and 5.95 ns |
| slave | low | 4.0 ns | 5.95 ns |

The sense of a strike follows the diffusion. An n+ diffusion collects electrons and pulls its
net down, a p+ diffusion collects holes and pulls its net up, and a net with both is struck
both ways. A strike that pushes a net past the rail it sits on is therefore tried too. Any
strike that drives a net a diode drop past a rail can open an off TG from its source side.

ngspice's largest step is 10 ps. Halving it moved M's critical charge by less than the
bisection's resolution in the test that checks this (tests/test_seu.py). A scratch study of
three strikes, not part of the project, found the harness's former 50 ps step 6.6 to 15.4 fC off
the 2.5 ps figure, and 10 ps within 0.8 fC of it.

An upset is Q on the wrong side of mid-supply at a judging time. A glitch that recovers is
written to the CSV with its width and the struck net's peak voltage. The critical charge is the
least charge found to upset by bisection over [0, Qmax] in 8 runs, so it is known to within
0.8 fC. The harness and its options are in the README (Strikes).

## 3. Single nodes

Every net that touches a source or drain of the cell's own devices takes Qmax alone in each of
its senses and each of the eight modes (two holds, Q stored 1 and 0, D equal to and opposite to
Q). That is 35 nets and 54 strikes a mode. D is one of them. CLK reaches gates only and is not
struck, and neither are the supplies and the extraction's substrate net, untied_substrate, which
touches no device. The CSV lists each of these with its reason. The figures below come from
`ebret seu HLRFF_X1 --corner CORNER --pairs paper --window M --jobs 3 --out build/seu_doc`, run
at each corner on the extraction of this commit's cell, and signoff's seu_singles bench runs the
same singles at every corner in `make check`.

The table below gives, for each corner, the nets that upset and their least critical charge over
the modes and senses. snu_nodes counts the storage nets and D, and leaves out the internal clock
nets and M, which the stretch rows judge.

| corner | counted nets that upset (least critical charge) | M in slave hold | clock nets | single_nodes_failed |
|---|---|---|---|---|
| typ | D 97.7 fC | 60.9 fC | CKP 68.8, CKN 81.2 fC | 1 |
| slow | Q 86.7, D 91.4, CE3N2 100.8, N10 159.4, N7 160.9, N8 163.3, N9 164.1 fC | 62.5 fC | CKP 54.7, CKN 60.2 fC | 7 |
| fast | D 131.2 fC | 68.0 fC | CKP 89.1, CKN 106.2 fC | 1 |

D upsets at every corner in master hold, pulled down with Q stored 1 or up with Q stored 0,
whether D equals Q or not. The strike drives D a diode drop past a rail, and the five master
TGs, whose gates hold them off, conduct from their source side into N1..N4 and M together. At
typ D also upsets in slave hold with Q stored 1, at 190.6 fC. An ideal source on D had hidden
all of this.

M upsets in slave hold, pulled down with Q stored 1 and up with Q stored 0, at 60.9 fC (typ),
62.5 fC (slow) and 68.0 fC (fast). In slave hold the master is transparent and M follows D
through TG5, but D now has a driver that a strike can move. A strike drives M a diode drop past
a rail, and the slave TGs from M to N7..N10 and to Q, whose gates hold them off, conduct from
the source side into the slave. M is the stretch row m_hold_qcrit (section 6).

The nets of the slow corner but D upset in master hold with Q stored 1 only. There the
clock-gated C-element that drives M has three devices in series at 1.08 V and does not restore M
before CLK falls, so the slave takes the wrong value. This is the latch window of section 6.
The clock nets upset only with D opposite to Q, where a clock glitch opens the master's TGs to
the new D.

Every other net holds at Qmax at every corner in every sense: N1..N6, N11 and N12, QB and QK,
Q and N7..N10 but at slow, and the C-elements' stack nodes but CE3N2 at slow.

## 4. Node pairs

The paper's pairs are its 21 slave pairs (Case A 12, Case B 9) and their 21 master mirrors.
Each pair takes Qmax on both nets at once with D opposite to Q, for both stored values, in the
hold of the latch that holds both nets, in every combination of the two nets' senses. That is
84 strikes a stored value and hold. The table below lists the pairs that upset, each with its
least critical charge (both nets take the same charge), the senses of that strike and the n+
and p+ spacing of its two nets from build/spacing/HLRFF_X1.csv, from the same command as
section 3. All other pairs hold at Qmax.

| corner | pair | hold, Q stored, senses | critical charge (fC) | spacing n+ / p+ (um) |
|---|---|---|---|---|
| typ | N7, Q / N8, Q / N9, Q / N10, Q | slave, 1, down | 118.8 / 179.7 / 171.1 / 125.0 | 2.170 / 0.680 / 0.210 / 1.700 |
| typ | N7, Q / N8, Q / N9, Q / N10, Q | slave, 0, up | 129.7 / 113.3 / 121.1 / 78.1 | as above |
| typ | N8, N10 | slave, 0, up | 193.0 | 2.720 |
| typ | N4, M | master, 0, up | 88.3 | 1.700 |
| typ | N6, M | master, 0, N6 down and M up | 73.4 | 2.150 |
| slow | N10, Q | slave, 0, up | 78.9 | 1.700 |
| slow | N1..N6, each with M | master, 1, M down | 58.6 to 84.4 | 0.210 to 2.250 |
| slow | N4, M / N5, M / N6, M | master, 0, M up | 77.3 / 55.5 / 41.4 | 1.700 / 2.250 / 2.150 |
| slow | N5, N6 | master, 0, down | 151.6 | 1.600 |
| fast | N7, Q / N8, Q / N9, Q / N10, Q | slave, 1, down | 114.1 / 128.9 / 133.6 / 114.1 | 2.170 / 0.680 / 0.210 / 1.700 |
| fast | N7, Q / N8, Q / N9, Q / N10, Q | slave, 0, up | 125.0 / 115.6 / 122.7 / 72.7 | as above |
| fast | N7, N8 / N7, N9 / N7, N10 / N8, N9 / N8, N10 / N9, N10 | slave, 1, down | 168.0 / 103.1 / 60.2 / 118.0 / 57.0 / 95.3 | 1.150 / 2.720 / 4.210 / 1.230 / 2.720 / 1.150 |
| fast | N7, N9 / N7, N10 / N8, N9 / N8, N10 | slave, 0, up | 153.1 / 147.7 / 183.6 / 45.3 | as above |
| fast | N12, Q | slave, 0, N12 down and Q up | 191.4 | 2.150 |
| fast | N4, M | master, 0, up | 89.1 | 1.700 |

The count of failing pairs, signoff's figure seu_pairs.paper_pairs_failed, is 7 at typ, 8 at
slow and 12 at fast, against 0 in the specification. At typ and slow every failing pair but
N5, N6 holds Q or M, or two of N7..N10, the nets that reach M through TGs. A strike that lifts Q
past the supply opens the fast TG's PMOS from the source side and lifts M, and M then reaches
N7..N10 through their TGs. At fast the pairs within N7..N10 fail as well. Two of N7..N10 struck
towards the other rail overshoot it by a diode drop and open their off slave TGs from the source
side. M, which follows D in slave hold, is pulled past a rail and carries the error into the
other two through their TGs in the same way. A scratch run at fast with the ideal source put
back on D, not part of the project, still upset N8, N10 with Q stored 0 and held N7, N10 with Q
stored 1, so D's driver decides some of these pairs and not all.

The fault n7_n8_tied ties N8 to N7 in the schematic, the sticks and the .seu file, so that the
pairs that named both strike one net. On the tied cell at typ, `ebret seu HLRFF_X1 --corner typ
--pairs paper --no-singles` run on its own extraction with the tied .seu file and spacing file
gives 7 failing pairs, as many as the clean cell. N7 with N9, N10 and N12, and N12 with Q, fail
only there, while N4 and N6 with M hold there. signoff's own run of the fault in `make check`
gives 7, 11 and 9 failing pairs at typ, slow and fast on the tied cell, against 7, 8 and 12 on
the clean cell, and cannot count the tie as a catch while the row fails on the clean cell.

`make seu-all` strikes every pair of the .seu file's 16 nodes in both holds. It was not run
with this harness.

## 5. High-impedance hold

In slave hold CE6 drives Q only while N11 and N12 agree. The bench benches/hiz_hold.sp forces
them apart by name, N11 kept and N12 moved to the other rail 2.5 ns after CLK falls, so that
only the keeper holds Q. D and CLK come through INV_X1 as in every strike run. D turns to the
opposite value 1 ns after CLK falls, so that the fast TG leaks against the keeper, and the
forcing waits until D and M have settled. The table below gives the bench's constants.

| constant | value | where it comes from |
|---|---|---|
| hold_ns | 1200 ns | at least three times the keeperless drift of Q at ff, 1.32 V, 125 C |
| q_hit_fc | 6.4 fC | half the keeper loop's least critical charge on Q |
| back_ns | 2 ns | 2.5 times the slowest return after the disturbance (0.795 ns at slow, 125 C) |

q_held is 1 when Q stays within 10% of its rail from the forcing to the disturbance, and from
back_ns after it to the end, for both stored values, with N11 and N12 still forced. The row
hiz_hold holds at typ, slow and fast, each at -40, 25 and 125 C (`signoff sim signoff/ebret.toml
hiz_hold --corner CORNER`). The deepest swing is at slow, 125 C, where a stored 1 dips to
0.764 V and a stored 0 rises to 0.223 V under the disturbance. At typ, -40 C and at slow, -40 C
and 25 C the operating point at t = 0 needs ngspice's transient fallback, and signoff notes that
a node may be unsettled there. The slave's N7..N10 are driven only through off TGs at t = 0, but
CLK loads both latches by 2 ns, and every measure starts at 4.5 ns.

Without its TG the keeper cannot hold Q. `make check` runs scripts/keeper_drift.py, which cuts
the keeper's TG out of a copy of the extracted netlist and runs the bench's netlist at ff,
1.32 V, 125 C. A keeperless Q storing 0 crosses mid-supply after 363.7 ns, and three times that,
1091 ns, is within hold_ns. A keeperless Q storing 1 never crosses mid-supply, because CE6's
PMOS leakage holds it near 1.03 V, but it leaves the 10% band after 214.1 ns, well inside a third
of hold_ns. The fault keeper_tg_removed removes the TG from the schematic and the sticks, and
the bench must then give q_held = 0.

The keeper loop's critical charge on Q with N11 and N12 forced, found on the bench's own deck
with the hold cut to 20 ns by one run at Qmax and 12 halvings, is in the table below in fC, as
the bracket's upper end. Q is unloaded in this bench. The figures come from the functions of
scripts/keeper_charge.py run at the nine points, once for this datasheet.

| corner | Q stored 1 at -40 / 25 / 125 C | Q stored 0 at -40 / 25 / 125 C |
|---|---|---|
| typ | 15.77 / 15.23 / 14.75 | 23.63 / 22.07 / 19.78 |
| slow | 13.97 / 13.48 / 12.79 | 19.24 / 18.41 / 16.65 |
| fast | 18.46 / 17.92 / 17.24 | 28.42 / 26.12 / 23.15 |

The least is at slow, 125 C, with Q stored 1, and q_hit_fc is half of it. `make check` runs
scripts/keeper_charge.py, which measures both stored values again there and fails when q_hit_fc
is not within 10% of half the least (build/keeper_charge/report.txt).

`ebret seu HLRFF_X1 --corner CORNER --pairs none --nodes Q --holds slave --force N11=1 --force
N12=0` measures the same loop in the harness, with 5 fF on Q, at each corner's own temperature,
and judges Q at the end of the hold rather than by the 10% band. It gives 20.3, 18.0 and 23.4 fC
at typ, slow and fast for a stored 1, and 26.6, 20.3 and 32.8 fC for a stored 0.

## 6. Known weaknesses

The weaknesses below are measured, and none of them gates the release but through the rows
named.

- **D.** D carries the diffusions of the five master TGs. Struck past a rail in master hold,
  it opens them all from the source side and N1..N4 and M take the error together, at 91.4 fC
  (slow) to 131.2 fC (fast), against snu_nodes (section 3). An input stage moves this weakness
  to its own output net, unless each redundant half of the master TGs has an input inverter of
  its own, so that D reaches gates only.
- **M in slave hold.** The reference paper names M as the master's weak net (section III),
  because the master has no feedback onto it. In slave hold M follows D through TG5, and a
  strike drives it a diode drop past a rail, where the off slave TGs conduct from their source
  side. Its least critical charge,
  m_hold_qcrit against a stretch row of 200 fC, is 60.9 fC at typ, 62.5 fC at slow and 68.0 fC
  at fast.
- **M's latch window.** A strike on M in master hold passes through the transparent slave to
  N7..N10 and Q, and when the slave closes before M is restored, it keeps the wrong value. The
  sweep strikes M at Qmax in each sense every 50 ps from 1.5 ns before CLK falls until the slave
  closes, when CKP crosses mid-supply in the run without a strike. The table below gives the
  window's width (stretch row m_latch_window, against 0 ps) and its span.

| corner | slave closes | Q stored 1, M pulled down | Q stored 0, M pulled up | m_window_ps |
|---|---|---|---|---|
| typ | 3.244 ns | strikes from 1.90 to 3.20 ns | 2.30 to 3.20 ns | 1350 |
| slow | 3.370 ns | 1.50 to 3.35 ns, the whole sweep | 1.90 to 3.35 ns | 1900 |
| fast | 3.170 ns | 2.25 to 3.15 ns | 2.45 to 3.15 ns | 950 |

  The slave closes 0.17 to 0.37 ns after the clock source's edge, through INV_X1 and the cell's
  two clock inverters. The old sweep stopped 50 ps before CLK fell and missed the strikes from
  there to the closing.
- **TGs opened from the source side.** A strike drives its net a diode drop past the rail, to
  about -0.9 V or 2.2 V at typ. An off TG whose source then lies beyond its gate's rail conducts,
  so that D, M or Q reaches every net behind its TGs. This is how D and M alone, and the failing
  pairs, upset (sections 3 and 4).
- **Clock nets.** CKN and CKP upset at 54.7 fC (slow) to 106.2 fC (fast), against the stretch
  row clock_nodes_qcrit of 200 fC. A clock glitch opens the master's TGs, and only D opposite to
  Q upsets.
- **Dynamic hold.** N1..N4 in master hold and N7..N10 in slave hold keep their value only on
  their capacitance. scripts/dynamic_hold.py (in `make check`) parks CLK and finds when Q goes
  wrong, for both stored values with D opposite, D and CLK through INV_X1. The table below gives
  the results, and the least of them is the datasheet limit on any clock phase: 0.43 us at ff,
  1.32 V, 125 C. At 50% duty that is a clock period under about 0.85 us, and the clock must
  never be parked.

| corner | CLK high, Q stored 1 / 0 (us) | CLK low, Q stored 1 / 0 (us) | first net to go |
|---|---|---|---|
| ff, 1.32 V, 125 C | 1.432 / 0.4496 | 1.264 / 0.4343 | N1 or N3 (high), N8 or N9 (low) |
| ss, 1.08 V, 125 C | 93.87 / 18.3 | 90.91 / 18.48 | the same |

- **The keeper loop.** With CE6 off the keeper alone holds Q, and its critical charge is
  12.79 fC at its least (section 5).

## 7. Against the kit's flip-flop

The kit's sg13g2_dfrbpq_1, extracted by `signoff extract` as a kit cell, goes through the same
runs at typ with RESET_B tied high and D and CLK from INV_X1 (`make seu-kit`). Its internal
clock nets are clkneg and clkpos, and its D and CLK reach gates only, so neither is struck. The
table below sets the two cells side by side.

| figure at typ | HLRFF_X1 | sg13g2_dfrbpq_1 |
|---|---|---|
| nets struck | 35 | 16 |
| storage nets that upset at Qmax (clock nets and M aside) | 1 (D) | 12 |
| least critical charge of a storage net | 97.7 fC (D) | 12.5 fC (net6, net9) |
| least critical charge of M in slave hold | 60.9 fC | |
| least critical charge of a clock net | 68.8 fC (CKP) | 42.2 fC (clkneg) |
| area | 148.176 um2 | 48.989 um2 |

The kit flip-flop loses its value to 12.5 to 18.8 fC on seven storage nets. HLRFF_X1 raises its
least to 60.9 fC on M and 97.7 fC on D and holds Qmax on the others, at three times the area.
The kit cell keeps D on gates, which is why its D is never struck.

## 8. Run budget

`make check` prints the run count and ngspice core-minutes of every strike stage at every
corner after signoff. The table below gives them from `.ci/run` on a fresh clone of commit
cce3e6a, with CI=true and an empty HOME on this machine's 8 cores. A run is one transient of
the flip-flop at the harness's 10 ps step. The run counts are the same in every run, and the
core-minutes vary with the machine's load.

| bench, corner | Qmax screen | bisection | M window | runs | core-minutes |
|---|---|---|---|---|---|
| seu_singles, typ | 440 | 136 | 144 | 720 | 14.27 |
| seu_singles, slow | 440 | 224 | 156 | 820 | 15.52 |
| seu_singles, fast | 440 | 120 | 140 | 700 | 12.82 |
| seu_pairs, typ | 340 | 88 | | 428 | 8.40 |
| seu_pairs, slow | 340 | 136 | | 476 | 9.02 |
| seu_pairs, fast | 340 | 160 | | 500 | 9.40 |

That is 3,644 strike runs and 69.4 core-minutes, against 1,802 runs and 15.4 core-minutes before
D was struck, each net was struck in each sense of its diffusions and the step was cut from 50 ps.
The fault n7_n8_tied reruns seu_pairs on the tied cell at every corner, another 1,612 runs and
31.9 core-minutes in the same CI run, where it gave 7, 11 and 9 failing pairs at typ, slow and
fast. These are not in the table, which holds the clean cell's benches only. The whole of
`make check` took 166.8 core-minutes and 30.0 minutes, of which signoff took 120.2 core-minutes
and 16.1 minutes. On 2 cores that is about 83 minutes of work, within the plan's 120.
