# ebret cells: sizes

## 1. Sizes against the kit

Each cell's size is set against the kit's nearest cell in the table below. The ebret figures
are signoff's `CELL.area_um2` from `signoff run signoff/ebret.toml` in `make check` on the
commit that adds HLRFF_X1, and for HLRFF_X1 the SIZE line of its LEF from revision C. The kit
figures are the SIZE lines of the kit's LEF (sg13g2_stdcell.lef). The ebret height is 6.30 um (15 tracks) against the kit's 3.78 um.

| cell | sites | size (um) | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| INV_X1 | 4 | 1.92 x 6.30 | 12.096 | sg13g2_inv_1 | 5.443 | 2.22 |
| CE2_X1 | 5 | 2.40 x 6.30 | 15.120 | sg13g2_nand2_1 (four devices) | 7.258 | 2.08 |
| CECG2_X1 | 6 | 2.88 x 6.30 | 18.144 | sg13g2_einvn_2 (nearest three-state) | 16.330 | 1.11 |
| HLRFF_X1 | 75 | 36.00 x 6.30 | 226.800 | sg13g2_dfrbpq_1 | 48.989 | 4.63 |
| FILL_X1 | 1 | 0.48 x 6.30 | 3.024 | sg13g2_fill_1 | 1.814 | 1.67 |
| FILL_X2 | 2 | 0.96 x 6.30 | 6.048 | sg13g2_fill_2 | 3.629 | 1.67 |
| FILL_X4 | 4 | 1.92 x 6.30 | 12.096 | sg13g2_fill_4 | 7.258 | 1.67 |

## 2. Where the area goes

Every cell pays for the 15-track height (1.67 times the kit's), the two closed tap rings it
carries (about 0.5 um of width) and one GatPoly pad per gate in a pad row beside each device
row, because gates do not cross the rings. The kit has no C-element. Its cells in the table are
the nearest in device count (nand2_1) and in kind (einvn_2, a three-state inverter of twice the
drive).

HLRFF_X1 misses the goal of 2.0 times sg13g2_dfrbpq_1 by 2.3 times. Revision C has 84 devices
where the kit flip-flop has 32, and each row holds 42 of them in 24 diffusion islands.

- The redundant-spacing rule (section 3) keeps two diffusions of one redundant group (N1..N4,
  N5 and N6, N7..N10, N11 and N12, DA, DB and DC) 1.0 um apart. No two TGs of a group can share
  their common diffusion (DA, DB or M), so each TG of the eight is an island of its own, where a
  shared diffusion would take half the length.
- The input and output stages (DN, DP, DA, DB, DC and the Q inverter's two fingers) add 16
  devices, DC and the master's fast TG among the widest of the row. The second clock pair adds
  four.
- Devices of different widths cannot share diffusion, and revision C has nine widths where
  revision A had two. The TGs to N1..N4 and N7..N10 are 0.26 um long.
- The keeper's second inverter is 0.50 um long, to keep it weaker than CE6.

The study of *HLRFF_X1: hardening*, section 3, gives the area of every variant. The rows of the
paper's pairs and single nodes came first, and none of the variants that met more of them was
smaller.

Delay and power against the kit are in section 6. Revision C is one site narrower than
revision B, since one output inverter replaces the two that drove QX and Q.

## 3. Redundant spacing

The project's own rule in tech/redundant_spacing.toml keeps two source or drain diffusions of one
type (n+ or p+) on two distinct nets of one redundant group at least 1.0 um apart, edge to edge.
The file gives the reason. scripts/redundant_spacing.py traces each labelled net over Activ, Cont,
GatPoly, Metal1, Via1 and Metal2 in the built GDS, measures every pair within a group and every
pair of the nodes and pairs of cells/HLRFF_X1.seu, and writes build/spacing/HLRFF_X1.csv. `make
spacing` runs it, and `make check` runs `make spacing`.

Revision A held the rule as drawn, at 148.176 um2 (49 sites) before and after it. Revision B
adds the group DA, DB and DC, the three input nets that drive the master's TGs. The table below
gives the least spacing in each group of revision C, from `make spacing` on the commit that adds
revision C, the same as revision B's. The n+ and p+ figures are equal because both rows carry the
same order.

| group | least n+ (um) | least p+ (um) | nearest pairs |
|---|---|---|---|
| N1..N4 | 1.230 | 1.230 | N2/N3 |
| N5, N6 | 1.600 | 1.600 | N5/N6 |
| N7..N10 | 1.230 | 1.230 | N8/N9 |
| N11, N12 | 1.600 | 1.600 | N11/N12 |
| DA, DB, DC | 1.280 | 1.280 | DA/DB, DA/DC |

Two TGs that stand alone with their group nets facing outwards are 1.410 um apart, the sum of
two 0.26 um gates, two contacted end diffusions and the Act.b gap between the islands. N2 and N3
have the input inverter of DB between them, and N8 and N9 the CLK inverter, which revision C put
where revision B had the CKP inverter. N5 and N6 sit at the two ends of one C-element island,
with four gates and three diffusions between them. The fault spacing_violation drops the break
between TG1 and TG2, so that they share DA and N1 stands two gates from N2.

Revision C's fast slave TG, 1.26/1.26 um at L 0.13 um, stands beside TG6 as revision B's did, so
its QS diffusion lies 0.21 um from N7's in n+ and in p+. QS and N7 are in no redundant group
together, so the rule does not judge them, and the paper's pairs that name QS hold at every
corner (*HLRFF_X1: hardening*, section 5).

## 4. Liberty and Verilog views

`ebret char` writes one library a corner under build/lib, named as the kit names its own, and
`make views` copies them into lib/. The corners are those of the specification.

| library | process | supply | temperature |
|---|---|---|---|
| ebret_typ_1p20V_25C.lib | tt | 1.20 V | 25 C |
| ebret_slow_1p08V_125C.lib | ss | 1.08 V | 125 C |
| ebret_fast_1p32V_m40C.lib | ff | 1.32 V | -40 C |

Every table is measured on the netlist that `signoff extract` writes from the built GDS. Delay,
output slew and internal energy tables are 7 x 7. The input slews are six of the kit's own index
points (18.6 ps to 1.263 ns, 20% to 80%) and 40 ps. The loads run from 1 fF to 64.8 fF, four of
them the kit's, since an X1 cell in a block drives a few gates and a short wire. 64.8 fF is each
output's max_capacitance and 1.263 ns each input's max_transition. Setup, hold and pulse width
are 3 x 3 (or 3) over 18.6 ps, 174 ps and 640.8 ps.

Setup, hold and pulse width come from bisections on capture to 0.061 ps, whose runs take a
largest step of 5 ps where the delay tables take 20 ps. A 640.8 ps CLK edge opens HLRFF_X1's
slave on the pin's NMOS gates while the master is still open, and there the capture boundary
moves with the step. A copy of scripts/char.py with a 2.5 ps search step, run on the committed
cell at typ, slow and fast, moved no setup, hold or width entry by more than 0.18 ps, within a
tenth of the 2 ps bound below.

`scripts/constraint_check.py` in `make check` searches setup and hold of both D edges again at
every D slew of the 640.8 ps CLK column, at typ, slow and fast, with a 5 ps step and to
0.1 ps, and holds each entry of the built Liberty within 5% of that figure or 2 ps, the
greater. On the committed Liberty all 36 entries lie within it, the furthest 0.2 ps from its
search against 2.0 ps allowed, setup of a rising D at typ with a 174 ps D slew
(build/constraint_check/HLRFF_X1.txt).

The C-elements' arcs are three-state arcs. Y leaves high impedance when the two inputs come to
agree (three_state_enable from A and from B, and for CECG2_X1 from CK and CKN as a pair) and
returns to it when they part (three_state_disable). A single input never drives Y from one rail
to the other. Y's capacitance with the driver off, the greatest over the off states at typ, is
5.1 fF for CE2_X1 and 8.2 fF for CECG2_X1. With CK low the clock devices cut Y from the data
stacks, and CECG2_X1's Y shows 3.3 fF.

The enable arcs are taken with the side input settled and Y at its rail. In use the side input
moves first, and its edge couples Y past its rail and charges the stack node, which Y leaks back
only slowly, so an enabling edge soon after the side input moved is slower than the tables. An
input edge that enables Y against its held value also draws Y's Miller charge, which the listed
pin capacitances leave out.

signoff `arcs` simulates the enable arcs, the pin capacitances and the leakage, and says that no
legal input sequence shows the C-elements' energy through Y alone. It does not simulate disable
arcs. tests/test_char.py compares the disable delay with a hand calculation of the pull's R C,
and CE2_X1's energy with C V^2 of Y and of its PMOS stack node.

The Verilog models in verilog/ are cells/NAME.v with a specify block. Each delay is the typ
table's middle entry (174 ps, 10.5 fF), and each setup, hold and pulse width the middle entry of
its table, the greater of the two D edges.

Each corner takes 2,097 runs, 780 of them of HLRFF_X1, of which 624 search the constraints. In
`.ci/run` on a fresh clone of commit c30fa84 the three corners took 13.7, 14.7 and 15.0
core-minutes and about 3.5 minutes each on 8 cores, and the whole of `make check` 86.3
core-minutes and 22.2 minutes.

## 5. Drive balance of the C-elements

The stacked PMOS of a C-element lose more of their drive than the stacked NMOS, so the inverter's
ratio of 1.5 left Y's rise the slower edge. Both cells were sized again to the full PMOS Activ band
of the row (1.805 um) with 0.9 um NMOS, within the same sites. The table gives the enable delays
at the middle table point (174 ps, 10.5 fF) at typ, before and after, from `ebret char --corner
typ` on each netlist. INV_X1 gives 106.9 ps rising and 101.1 ps falling there.

| cell | arc | before rise (ps) | before fall (ps) | ratio | after rise (ps) | after fall (ps) | ratio |
|---|---|---|---|---|---|---|---|
| CE2_X1 | A | 123.5 | 106.6 | 1.16 | 112.9 | 113.8 | 1.01 |
| CE2_X1 | B | 141.7 | 119.9 | 1.18 | 127.8 | 129.8 | 1.02 |
| CECG2_X1 | A | 163.9 | 123.4 | 1.33 | 153.7 | 146.9 | 1.05 |
| CECG2_X1 | B | 181.5 | 135.7 | 1.34 | 167.1 | 163.4 | 1.02 |
| CECG2_X1 | CK with CKN | 140.3 | 109.2 | 1.28 | 135.4 | 128.9 | 1.05 |

CE2_X1 was within 20% before at this point and is re-sized for margin, and its slower edge is
faster now. CECG2_X1 was 28% to 34% apart. Its narrower NMOS slow the fall by 19 to 28 ps, and
its slowest arc gains 14 ps. The input capacitance moves by less than 0.3 fF (CE2_X1 A 3.56 to
3.67 fF and B 5.14 to 5.38 fF, CECG2_X1 A 3.99 to 3.65 fF and B 4.58 to 4.33 fF). B loads more
than A in both cells because B's devices sit next to Y and couple to it. CECG2_X1 still rises
1.3 to 1.6 times slower than INV_X1, since three devices in series drive Y.

## 6. Against the kit

The table below is the output of `make compare` (scripts/compare_kit.py) on the typ libraries,
ebret_typ_1p20V_25C from `ebret char --corner typ` on the commit that adds the Liberty, and the
kit's sg13g2_stdcell_typ_1p20V_25C. Each figure is read at one of the kit's own table points,
which the ebret indices hold too. The ratio is ebret over kit. Energy is a rise plus a fall,
since the two libraries share it out between the edges differently (ebret charges the rising
edge with Y's own C V^2, and A's coupling into VDD makes its falling edge negative).

| quantity | point | ebret | kit | ratio |
|---|---|---:|---:|---:|
| **INV_X1 against sg13g2_inv_1** | | | | |
| rise delay (ps) | 18.6 ps, 1 fF | 19.5 | 20.6 | 0.95 |
| rise delay (ps) | 96.6 ps, 23.4 fF | 116 | 127 | 0.91 |
| fall delay (ps) | 18.6 ps, 1 fF | 18.0 | 19.9 | 0.90 |
| fall delay (ps) | 96.6 ps, 23.4 fF | 103 | 118 | 0.88 |
| rise slew (ps) | 18.6 ps, 1 fF | 12.6 | 12.6 | 0.99 |
| rise slew (ps) | 96.6 ps, 23.4 fF | 103 | 110 | 0.93 |
| fall slew (ps) | 18.6 ps, 1 fF | 9.51 | 10.4 | 0.92 |
| fall slew (ps) | 96.6 ps, 23.4 fF | 77.4 | 88.9 | 0.87 |
| A capacitance (fF) |  | 3.14 | 2.87 | 1.10 |
| leakage (pW) |  | 58.0 | 63.0 | 0.92 |
| energy, rise + fall (fJ) | 18.6 ps, 1 fF | 3.41 | 3.07 | 1.11 |
| energy, rise + fall (fJ) | 96.6 ps, 23.4 fF | 3.68 | 3.46 | 1.06 |
| **HLRFF_X1 against sg13g2_dfrbpq_1** | | | | |
| rise delay (ps) | 18.6 ps, 1 fF | 125 | 156 | 0.80 |
| rise delay (ps) | 96.6 ps, 23.4 fF | 212 | 260 | 0.82 |
| fall delay (ps) | 18.6 ps, 1 fF | 188 | 154 | 1.22 |
| fall delay (ps) | 96.6 ps, 23.4 fF | 273 | 247 | 1.11 |
| rise slew (ps) | 18.6 ps, 1 fF | 37.8 | 17.2 | 2.20 |
| rise slew (ps) | 96.6 ps, 23.4 fF | 118 | 103 | 1.15 |
| fall slew (ps) | 18.6 ps, 1 fF | 46.3 | 14.6 | 3.18 |
| fall slew (ps) | 96.6 ps, 23.4 fF | 79.1 | 78.7 | 1.00 |
| CLK capacitance (fF) |  | 24.6 | 2.77 | 8.87 |
| D capacitance (fF) |  | 2.10 | 1.42 | 1.48 |
| leakage (pW) |  | 2170 | 511 | 4.24 |
| energy, rise + fall (fJ) | 18.6 ps, 1 fF | 207 | 51.1 | 4.06 |
| energy, rise + fall (fJ) | 96.6 ps, 23.4 fF | 205 | 51.2 | 4.01 |
| CLK energy, rise + fall (fJ) | 18.6 ps | 112 | 31.7 | 3.53 |
| CLK energy, rise + fall (fJ) | 96.6 ps | 110 | 31.0 | 3.56 |
| rise setup (ps) | 18.6 ps, 18.6 ps | 127 | 112 | 1.13 |
| fall setup (ps) | 18.6 ps, 18.6 ps | 90.1 | 112 | 0.80 |
| rise hold (ps) | 18.6 ps, 18.6 ps | -126 | -58.7 | 2.14 |
| fall hold (ps) | 18.6 ps, 18.6 ps | -92.0 | -34.2 | 2.69 |

INV_X1 draws the kit's unit devices and stays within 13% of sg13g2_inv_1 in delay, slew, input
capacitance, leakage and energy. Its delays come out 5% to 12% faster at these points.

HLRFF_X1 pays for hardness in every figure but its delay. The rows above are revision C's, from
`make compare` on the Liberty of `make liberty`, whose setup and hold come from the converged
searches of section 4. CLK to Q is
0.80 to 1.22 times the kit's, since the slave's NMOS TGs open on the CLK pin itself, the
1.26/1.26 um fast TG carries M straight to QS, and one inverter on QS drives Q. Q's slew is up to
3.18 times the kit's at 1 fF, since QS comes through a TG, and within 1.15 times at 23.4 fF. D
reaches one 0.42/0.42 um inverter and loads 2.10 fF, 1.48 times the kit's 1.42 fF. CLK loads
24.6 fF, 8.87 times the kit's, since it carries the five slave NMOS TG gates and two clocked PMOS
besides its inverter, and the clock alone costs 3.5 times the kit's energy. Revision B's CLK
loaded 4.97 fF and its CLK to Q was 2.3 to 3.4 times the kit's.

Setup is about the kit's and hold is negative, as the kit's is. D passes three inverters before
the master's TGs, and the master closes two inverter pairs after the slave opens. The hold times
at typ are -92.0 ps (falling D) and -126 ps (rising D) at 18.6 ps slews, and the largest entry of
the hold tables is the figure a block's hold repair meets. Over the whole CLK slew range to
1.263 ns it is 173.9 ps at slow (*HLRFF_X1: hardening*, section 3).

The mean leakage, 2.17 nW, is 4.24 times the kit's. Each state is the mean power from 400 to
500 ns after the state was written through D and CLK, with no operating point (*ebret energy*,
section 4). The flip-flop is dynamic in hold (*HLRFF_X1: hardening*, section 7), so a state's
figure is that of its first microsecond, and a parked cell's current then rises many times over.
