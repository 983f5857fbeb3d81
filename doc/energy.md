# ebret energy: HLRFF_X1 against sg13g2_dfrbpq_1

## 1. The bench

HLRFF_X1's energy per cycle is measured beside the kit's nearest flip-flop, sg13g2_dfrbpq_1,
under one stimulus at typ (tt, 1.20 V, 25 C). Both cells are extractions from `signoff extract`,
HLRFF_X1 from its GDS and the kit flip-flop as a kit cell, with its RESET_B tied to its supply.
scripts/energy.py writes and runs the decks, and signoff runs it as the command bench energy for
the locked rows energy_capture, energy_idle_ratio and energy_half_ratio.

Each flip-flop has two INV_X1 drivers of its own, on D and on CLK, and a pair of unloaded
drivers under the same inputs is the baseline. Every group has a supply of its own, so that the
bench reads five charges: each cell's supply, each cell's drivers and the baseline's drivers.
The table below gives the stimulus.

| item | value |
|---|---|
| clock | 100 MHz, CLK rises 2.5 ns and falls 7.5 ns into each cycle |
| D | moves 5.0 ns into a cycle, while CLK is high, to the value captured at the next rising edge |
| load | 5 fF on Q of each cell |
| inputs | ideal 50 ps ramps at the drivers' inputs, inverted, so the pins see INV_X1's edges |
| window | 16 whole cycles, from 20 ns to 180 ns, after 2 start-up cycles |
| solver | ngspice, gear integration, reltol 1e-4, largest step 20 ps |

The window's ends fall 2.5 ns from the nearest edge, so it holds every edge of its 16 cycles and
no other. Three decks run side by side. In two of them D is held, at 0 and at 1, and the idle
figure (0% data activity) is their mean, since neither stored value is the cell's usual one. In
the third D takes two cycles low and two high, so that Q changes in every second cycle (50%
activity). Its last move inside the window sets the value of the cycle after it.

A cell's energy per cycle is its own supply's charge over the window, plus the charge that its
drivers drew beyond the baseline's, times VDD, over 16. The second part is its pins' share, the
energy that its D and CLK pins cost the logic that drives them. A cell that moves clocked gates
from an internal net onto its CLK pin shifts energy from its own supply into this share, and the
ratios count both.

Q of each cell is read 9.5 ns into every cycle, before the next rising edge, and must lie within
10% of the supply from the value captured at that cycle's edge, in all 18 cycles of each deck.
The bench prints `captured = 1` only when both cells read back right in all three decks. A
missing netlist (the kit flip-flop's extraction among them), a failed ngspice run, or a figure
that ngspice does not print or prints garbled stops the bench with exit status 2, and signoff
then fails energy_capture for want of its figure.

## 2. Energy per cycle

The table below gives both cells' energy per cycle from `make energy` (build/energy/report.txt)
on revision C, which runs the bench at typ as signoff's energy bench does. Each cell's total is
its own share and its pins' share.

| cell | 0%, own | 0%, pins | 0%, total | 50%, own | 50%, pins | 50%, total |
|---|---|---|---|---|---|---|
| HLRFF_X1 | 111.3 fJ | 26.5 fJ | 137.8 fJ | 193.1 fJ | 27.1 fJ | 220.3 fJ |
| sg13g2_dfrbpq_1 | 22.3 fJ | 4.8 fJ | 27.0 fJ | 39.1 fJ | 5.5 fJ | 44.5 fJ |
| ratio | 5.00 | 5.56 | 5.10 | 4.94 | 4.96 | 4.94 |

Both cells read back right in every cycle (`captured = 1`). HLRFF_X1 takes 5.10 times the kit
flip-flop's energy at 0% and 4.94 times at 50%, against the goal of 1.0 of the stretch rows
energy_idle_ratio and energy_half_ratio (signoff/pending, plan:goal:HLRFF_X1_energy). Most of it
is the clock. The clock inverters and the CLK pin drive ten TGs and the clocked stacks of CE3 and
CE6 in every cycle, whatever D does, so the cell's 0% figure is 63% of its 50% figure, against
the kit flip-flop's 61%.

Revision B, run on the same bench before revision C replaced it, took 121.4 fJ of its own and
7.2 fJ at its pins at 0% (128.6 fJ, 4.80 times the kit's) and 206.5 fJ at 50% (4.65 times).
Revision C moved the slave's NMOS TG gates and two clocked PMOS from CKP onto the CLK pin. Its
own share fell by 8.3%, its pins' share rose from 7.2 to 26.5 fJ, and its total rose by 7.2% at
0% and 6.7% at 50%. This is the shift the pins' share was built to show.

## 3. Hand check

With D held nothing but the clock moves, so each cycle charges the CLK pin and the four
internal clock nets once from a supply. scripts/energy_hand.py sums C V^2 over these nets and
holds the bench's idle figure within a factor of 1.5 of the sum either way. A factor of 2, or a
window that lost one of the two clock edges of each cycle, falls outside. Each net's capacitance
is read from the extraction (scripts/hand.py). It is the net's wiring, the junctions of the
drains and sources on it, the gate overlaps, and each gate's channel over the part of the swing
above its threshold (0.50 V NMOS, 0.47 V PMOS, SG13G2 Process Specification, sections 2.1
and 2.2), since below it the channel holds no inversion charge.

The table below gives the sum from `make energy` on revision C (build/energy/hand.txt).

| net | wiring | devices | C V^2 at 1.20 V |
|---|---|---|---|
| CLK | 6.87 fF | 16.89 fF | 34.23 fJ |
| CKN | 7.77 fF | 18.30 fF | 37.54 fJ |
| CKP | 2.26 fF | 7.19 fF | 13.61 fJ |
| CKN2 | 11.67 fF | 21.50 fF | 47.76 fJ |
| CKP2 | 9.76 fF | 15.34 fF | 36.15 fJ |
| sum | | | 169.3 fJ |

The bench's 137.8 fJ is 0.814 times the sum. The sum leaves out short-circuit current and the
clocked stacks' inner nodes, which add to the bench, and it counts the coupling between two nets
of one phase twice and takes the junctions at zero bias, which add to the sum. The CLK pin's
34.23 fJ sits beside the bench's pins' share of 26.5 fJ, in which D does not move. On revision B
the same check gave 128.6 fJ against 161.7 fJ (0.795), with the CLK pin at 8.93 fJ.

## 4. Leakage

HLRFF_X1 is dynamic. N1..N4 and N7..N10 are driven only through TGs, and with the clock parked
they keep their value on their capacitance alone (*HLRFF_X1: hardening*, section 7). A state's
leakage in the Liberty is therefore the power of the cell with the clock parked in that state
for a fixed time after the state was written. `ebret char` writes Q with a clock pulse, sets D,
holds both and takes the mean power of every source from 400 to 500 ns, in a gear transient,
whose supply current does not ring as the trapezoidal rule's does. The mean over that window is
the figure, and no DC operating point is used. An operating point can settle a floating net
where no clocked use puts it, and revision B's Liberty took 611,644 pW in CLK&!D&!Q and 43,597 pW
in !CLK&!D&!Q that way.

The Liberty's figure is that of the first microsecond of a state. While a state stands with
the clock parked, N7..N10 drift part-way between the rails and the C-elements they feed
conduct, so a parked cell's current then rises many times over. In use a state lasts half a
clock period. A state held past the dynamic hold limit is lost. For nominal devices the limit
is 8.95 us at ss, 1.08 V, 125 C, the Liberty's slow corner, and 0.36 us at ff, 1.32 V, 125 C,
which is no Liberty corner. A cell with device mismatch loses its state sooner, and no limit
that covers mismatch is given. The check of this section finds Q held at 500 ns in all 24
states, so the window lies within the nominal hold at every Liberty corner.

After power-up and before it is clocked, the cell draws far more than its leakage. The TG-fed
nets come up part-way between the rails and the C-elements they feed conduct until CLK has
risen and fallen, so a power-gated domain draws this current from each wake-up until its clock
runs.

scripts/leakage_check.py holds every state at typ, slow and fast within 30% of a gear transient
of its own, a deck apart from the characteriser's with half its largest step and ngspice's own
averaging, and fails on a state that is missing, duplicated or garbled in the Liberty, a window
that ngspice clipped, or a Q that did not hold. `make check` runs it on the built Liberty. The
table below gives revision C's typ leakage per state from `make liberty` and the check's
transient (build/leakage_check/HLRFF_X1.txt), beside sg13g2_dfrbpq_1's from the kit's typ Liberty
with RESET_B high.

| state | HLRFF_X1 Liberty | HLRFF_X1 check | ratio | sg13g2_dfrbpq_1 |
|---|---|---|---|---|
| !CLK&!D&!Q | 1573.4 pW | 1576.0 pW | 0.998 | 474.0 pW |
| !CLK&!D&Q | 2421.1 pW | 2425.0 pW | 0.998 | 569.7 pW |
| !CLK&D&!Q | 2897.5 pW | 2897.8 pW | 1.000 | 593.7 pW |
| !CLK&D&Q | 1885.2 pW | 1864.0 pW | 1.011 | 548.1 pW |
| CLK&!D&!Q | 1624.1 pW | 1625.5 pW | 0.999 | 478.5 pW |
| CLK&!D&Q | 2332.0 pW | 2333.3 pW | 0.999 | 556.2 pW |
| CLK&D&!Q | 2375.5 pW | 2375.1 pW | 1.000 | 559.5 pW |
| CLK&D&Q | 2217.9 pW | 2222.0 pW | 0.998 | 566.7 pW |
| mean | 2165.9 pW | | | 543.3 pW |

HLRFF_X1 leaks 3.99 times the kit flip-flop's mean at typ, against 164 times in revision B's
Liberty of the operating point, whose CLK&!D&!Q read 611,644 pW. Revision B's settled states gave
a mean of 2066.1 pW. The check's 24 states lie within 1.1% of the Liberty at all three corners,
the furthest typ !CLK&D&Q. The mean at slow is 8793 pW and at fast 5420 pW.
