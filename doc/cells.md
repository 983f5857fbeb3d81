# ebret cells: sizes

## 1. Sizes against the kit

Each cell's size is set against the kit's nearest cell in the table below. The ebret figures
are signoff's `CELL.area_um2` from `signoff run signoff/ebret.toml` in `make check` on the
commit that adds HLRFF_X1. The kit figures are the SIZE lines of the kit's LEF
(sg13g2_stdcell.lef). The ebret height is 6.30 um (15 tracks) against the kit's 3.78 um.

| cell | sites | size (um) | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| INV_X1 | 4 | 1.92 x 6.30 | 12.096 | sg13g2_inv_1 | 5.443 | 2.22 |
| CE2_X1 | 5 | 2.40 x 6.30 | 15.120 | sg13g2_nand2_1 (four devices) | 7.258 | 2.08 |
| CECG2_X1 | 6 | 2.88 x 6.30 | 18.144 | sg13g2_einvn_2 (nearest three-state) | 16.330 | 1.11 |
| HLRFF_X1 | 49 | 23.52 x 6.30 | 148.176 | sg13g2_dfrbpq_1 | 48.989 | 3.02 |
| FILL_X1 | 1 | 0.48 x 6.30 | 3.024 | sg13g2_fill_1 | 1.814 | 1.67 |
| FILL_X2 | 2 | 0.96 x 6.30 | 6.048 | sg13g2_fill_2 | 3.629 | 1.67 |
| FILL_X4 | 4 | 1.92 x 6.30 | 12.096 | sg13g2_fill_4 | 7.258 | 1.67 |

## 2. Where the area goes

Every cell pays for the 15-track height (1.67 times the kit's), the two closed tap rings it
carries (about 0.5 um of width) and one GatPoly pad per gate in a pad row beside each device
row, because gates do not cross the rings. The kit has no C-element. Its cells in the table are
the nearest in device count (nand2_1) and in kind (einvn_2, a three-state inverter of twice the
drive).

HLRFF_X1 misses the goal of 2.0 times sg13g2_dfrbpq_1 by half again. It has 58 devices where
the kit flip-flop has 32, and each row holds 29 of them in 13 diffusion islands.

- The redundant-spacing rule (section 3) keeps two diffusions of one redundant group (N1..N4,
  N5 and N6, N7..N10, N11 and N12) 1.0 um apart. No two TGs of a group can share their common
  diffusion (D or M), so each TG of the eight is an island of its own, 0.81 um long with a
  0.21 um gap, where a shared diffusion would take 0.51 um.
- The master and slave TGs stand side by side in two groups of five, so that their gates join
  on GatPoly along the pad rows and CKN and CKP need no Metal1 there.
- The path from CLK to Q (CE3, the fast slave TG, CE6, the clock inverters) is 0.74 um NMOS and
  1.12 um PMOS, so it does not share diffusion with the 0.42 um devices.
- The keeper's second inverter is 0.50 um long, to keep it weaker than CE6.

Delay and power against the kit are in section 6. CLK to Q of HLRFF_X1 at the kit flip-flop's
table point is in signoff/pending (`ebret:spec:clk_to_q`).

## 3. Redundant spacing

The project's own rule in tech/redundant_spacing.toml keeps two source or drain diffusions of one
type (n+ or p+) on two distinct nets of one redundant group at least 1.0 um apart, edge to edge.
The file gives the reason. scripts/redundant_spacing.py traces each labelled net over Activ, Cont,
GatPoly, Metal1, Via1 and Metal2 in the built GDS, measures every pair within a group and every
pair of the nodes and pairs of cells/HLRFF_X1.seu, and writes build/spacing/HLRFF_X1.csv. `make
spacing` runs it, and `make check` runs `make spacing`.

HLRFF_X1 held the rule as drawn, so no device moved. Its area is 148.176 um2 (49 sites) before
and after the rule. The table below gives the least spacing in each group, from `make spacing` on
the commit that adds the rule. The n+ and p+ figures are equal because both rows carry the same
order.

| group | least n+ (um) | least p+ (um) | nearest pairs |
|---|---|---|---|
| N1..N4 | 1.150 | 1.150 | N1/N2, N3/N4 |
| N5, N6 | 1.600 | 1.600 | N5/N6 |
| N7..N10 | 1.150 | 1.150 | N7/N8, N9/N10 |
| N11, N12 | 1.600 | 1.600 | N11/N12 |

Two TGs that stand alone are 1.150 um apart, the sum of two gate lengths, two contacted end
diffusions and the Act.b gap between the islands. N5 and N6 sit at the two ends of one
C-element island, with four gates and three diffusions between them. Joining MNT1 with MNT2 so
that they share D, as the fault spacing_violation does, leaves N1 0.640 um from N2 and would save
one site.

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

The C-elements' arcs are three-state arcs. Y leaves high impedance when the two inputs come to
agree (three_state_enable from A and from B, and for CECG2_X1 from CK and CKN as a pair) and
returns to it when they part (three_state_disable). A single input never drives Y from one rail
to the other. Y's capacitance with the driver off, the greatest over the off states at typ, is
5.1 fF for CE2_X1 and 8.2 fF for CECG2_X1. With CK low the clock devices cut Y from the data
stacks, and CECG2_X1's Y shows 3.3 fF.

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
| rise delay (ps) | 18.6 ps, 1 fF | 204 | 156 | 1.31 |
| rise delay (ps) | 96.6 ps, 23.4 fF | 507 | 260 | 1.95 |
| fall delay (ps) | 18.6 ps, 1 fF | 341 | 154 | 2.21 |
| fall delay (ps) | 96.6 ps, 23.4 fF | 552 | 247 | 2.24 |
| rise slew (ps) | 18.6 ps, 1 fF | 351 | 17.2 | 20.45 |
| rise slew (ps) | 96.6 ps, 23.4 fF | 742 | 103 | 7.20 |
| fall slew (ps) | 18.6 ps, 1 fF | 357 | 14.6 | 24.50 |
| fall slew (ps) | 96.6 ps, 23.4 fF | 563 | 78.7 | 7.15 |
| CLK capacitance (fF) |  | 6.40 | 2.77 | 2.31 |
| D capacitance (fF) |  | 32.9 | 1.42 | 23.16 |
| leakage (pW) |  | 957 | 511 | 1.87 |
| energy, rise + fall (fJ) | 18.6 ps, 1 fF | 129 | 51.1 | 2.53 |
| energy, rise + fall (fJ) | 96.6 ps, 23.4 fF | 128 | 51.2 | 2.51 |
| CLK energy, rise + fall (fJ) | 18.6 ps | 67.1 | 31.7 | 2.12 |
| CLK energy, rise + fall (fJ) | 96.6 ps | 66.2 | 31.0 | 2.14 |
| rise setup (ps) | 18.6 ps, 18.6 ps | -72.3 | 112 | - |
| fall setup (ps) | 18.6 ps, 18.6 ps | 8.79 | 112 | 0.08 |
| rise hold (ps) | 18.6 ps, 18.6 ps | 87.9 | -58.7 | - |
| fall hold (ps) | 18.6 ps, 18.6 ps | 10.7 | -34.2 | - |

INV_X1 draws the kit's unit devices and stays within 13% of sg13g2_inv_1 in delay, slew, input
capacitance, leakage and energy. Its delays come out 5% to 12% faster at these points.

HLRFF_X1 pays for hardness in every figure. CLK to Q is 1.3 to 2.2 times the kit's, since Q is
driven through CE3 (three devices in series) and the fast slave TG where the kit has an output
inverter. Q's waveform has two parts, a fast swing to about 60% of the supply within 150 ps of
the clock edge and then a slow approach to the rail that takes about 400 ps more, so its 20% to
80% slew is 351 ps even at 1 fF, 7 to 25 times the kit's. CLK loads 2.3 times the kit's pin,
and the clock alone costs 2.1 times its energy, since CKN and CKP switch the gates of all ten
TGs. D drives the five master TGs straight into N1..N4 and M, with no input inverter, so while
CLK is low D charges those nodes and the C-element gates on them and loads 32.9 fF, 23 times
the kit's 1.42 fF. With CLK high D sees 5.7 fF. A driver of D must be sized for the 32.9 fF,
and a block's timing takes it from the Liberty.

Setup and hold have the other signs. HLRFF_X1 captures a rising D that arrives up to 72 ps
after a fast CLK edge, and D must then be held 88 ps. The kit
flip-flop needs D 112 ps before CLK and lets it go 35 to 59 ps before. A block built of HLRFF_X1
sees hold times of up to 310 ps at typ (rising D, 640.8 ps CLK slew), which hold repair must
meet.

The mean leakage (957 pW, 1.9 times the kit's) takes in the four states in which D differs from
Q. There the master's copy differs from the slave's, the DC operating point loses Q, and the
figure is the mean power over the last 100 ns of a 500 ns transient, 790 to 1604 pW at typ. It
falls the longer the state stands, because stack nodes that the clock edges pushed past the
rails are still settling (5.4 to 17.6 nW over the first 8 ns). With D equal to Q the operating
point holds and HLRFF_X1 leaks 556 to 1211 pW. The flip-flop is dynamic in hold
(*HLRFF_X1: hardening*, section 6), so no leakage figure of a state holds for longer than that
limit.
