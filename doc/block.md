# ebret shift8: block

## 1. Design

shift8 is the first routed block of ebret's release-1 cells. It is an eight-stage shift register
of HLRFF_X1 with a hold enable that acts on D. Each stage has an HLRFF_X1, an INV_X1 that gives
the complement of its Q, and two CECG2_X1 that form a three-state mux on its D. The pass
C-element drives D from the previous stage's complement while the register shifts, and the hold
C-element drives it from the stage's own complement while it holds. The enable arrives as two
copies, EN_A and EN_B, joined by a CE2_X1, so that a transient on one copy does not reach the
register. Its output SHIFT_N drives every CECG2_X1 clock pin with SHIFT, the complement from an
INV_X1. Another INV_X1 gives the complement of SI for stage 0.

The source is a structural netlist, block/shift8/shift8.v, written by hand because Yosys's ABC
cannot map logic onto a library whose only plain gate is INV_X1. The table below lists the ports.

| port | direction | function |
|---|---|---|
| CLK | input | rising-edge clock of every stage, never gated |
| EN_A, EN_B | input | the two copies of the enable: high shifts, low holds |
| SI | input | serial input of stage 0 |
| Q[7:0] | output | each stage's Q, Q[0] the first stage |

## 2. Operation

With both enable copies high, each rising CLK edge moves Q[i-1] into Q[i] and SI into Q[0]. With
both low, every stage keeps its value. No release-1 cell has a set or reset, so the register's
state is defined by shifting eight bits in after power-up, not by a reset.

While the copies disagree, CE2_X1's output floats and SHIFT_N keeps its last value on its own
capacitance, about 53 fF of wire and clock pins. A transient on one copy therefore leaves the
register as it was (section 5). The two copies must change together in normal operation.

The clock must keep running. HLRFF_X1 holds N1..N4 and N7..N10 only dynamically, and a parked
clock loses the stored value after the dynamic hold limit of section 4, which is a figure of
nominal devices.

## 3. Flow

`make block` assembles a flow platform in build/platform/ebret from OpenROAD-flow-scripts'
ihp-sg13g2 platform (technology LEF, KLayout technology, RC rules), the library's built LEF and
GDS and its committed Liberty, which signoff's rebuilt check holds equal to the built one, so
that the flow runs beside characterisation. scripts/platform.sh adds the site ebret_site to the
technology LEF. The
platform's own files are in block/platform. Horizontal tracks lie every 0.42 um from the row
edge and vertical tracks every 0.48 um from 0.24 um, on the site centres. The power grid has
Metal1 followpins at the rails' 0.67 um width and a ring and straps on Metal4 and Metal5, with
the flow's own rail vias. There are no tap cells, since every cell ties its wells through its
own rings, and FILL_X4, FILL_X2 and FILL_X1 fill every gap. The core's corner stands on a
multiple of the site and of the row height, so that the tracks meet the cells' own.

The library has no buffer, tie or clock cell yet. The flow's resizer and clock-tree synthesis
would stop on that (RSZ-0022, RSZ-0110), so block/shift8/config.mk switches them off by name and
the block is timed with an ideal clock. The hook block/shift8/steps_off.tcl turns
repair_design, repair_timing, clock_tree_synthesis and eliminate_dead_logic into lines in the
log. eliminate_dead_logic took the hold C-element of every stage for an unused second driver of
its D net and removed all eight. Antenna repair is off too, since there is no diode cell, and the
flow still checks antennas after routing on the gate and diffusion areas that every pin's LEF
carries.

The table below gives the block's figures from `make block` with HLRFF_X1 revision C and the
Liberty of the `make liberty` before it (build/block/shift8/report.txt).

| figure | value |
|---|---|
| cells | 35: HLRFF_X1 8, CECG2_X1 16, INV_X1 10, CE2_X1 1 |
| fillers | 165 |
| cell area | 2240.78 um2 |
| core, die | 4052.16 um2, 7789.82 um2 |
| utilization | 0.553 |
| detailed route violations | 0 |
| antenna violations | 0 nets, 0 pins |
| flow steps | 347 s in all (stage block-flow 366.8 s wall, 11.94 core-minutes, while other runs shared the machine) |

signoff's routed check passes on the block. It finds every row cell used as now drawn, no kit
DRC violation and an LVS match of 742 devices (`signoff run signoff/ebret.toml --only routed`).

The eight HLRFF_X1 take 1814.40 um2 of the 2240.78 um2. Eight of the kit's sg13g2_dfrbpq_1 would
take 391.9 um2 (48.989 um2 each, *ebret cells: sizes*, section 1).

## 4. Timing

scripts/block_timing.py runs OpenSTA on the routed netlist with the flow's OpenRCX parasitics
(6_final.spef) and the library's Liberty of each corner, with an ideal clock. The RC rules of
the flow's platform are typical only, so every corner uses the same parasitics. The least period
is the one that leaves no setup slack. Register paths run from a CLK pin through Q, the stage's
INV_X1 and a CECG2_X1 into a D. Input paths start at EN_A, EN_B or SI with no external delay and
ideal drive. The table below gives them (build/block_timing/report.txt, from the same run).

| corner | least period, register paths | least period, input paths | least hold slack |
|---|---|---|---|
| typ, 1.20 V, 25 C | 0.739 ns | 1.191 ns | 0.217 ns |
| slow, 1.08 V, 125 C | 1.151 ns | 1.704 ns | 0.329 ns |
| fast, 1.32 V, -40 C | 0.474 ns | 0.851 ns | 0.149 ns |

The script checks each register period against a hand sum of the Liberty's table entries for the
three stages and D's setup, at the least slew and load of the index from below and at 174 ps and
23.4 fF from above (typ 0.356 to 0.805 ns, slow 0.560 to 1.188 ns, fast 0.229 to 0.556 ns), and
fails outside it. With revision C the two sums lie 2.26 times apart at typ, so a period halved
by a fault would still pass (signoff/pending, plan:miss:block_timing_bound). Revision C's faster
CLK to Q cut the register periods by 28% to 29% from
revision B's 1.020, 1.617 and 0.671 ns, and the input paths, which the enable's CE2_X1 and
53 fF of SHIFT_N set, now decide the block's period.

The script also prints a longest clock period from HLRFF_X1's dynamic hold at ff, 1.32 V,
125 C, the leakiest corner (build/dynamic_hold/HLRFF_X1.txt, *HLRFF_X1: hardening*, section 7).
It is a nominal figure. With nominal devices CLK may stay high for 0.4305 us and low for
0.3567 us, a period of 0.713 us at half duty. A cell with device mismatch loses its value
sooner, and no longest period that covers mismatch is given.

## 5. Enable filter

scripts/enable_filter.py simulates the whole routed block in ngspice at typ, slow and fast: each
cell as its extracted netlist, each routed net's SPEF capacitance to ground, and CLK, EN_A, EN_B
and SI from ideal sources through INV_X1. The deck shifts the word 10101010 in over eight clocks
of 4 ns and holds it for two. EN_A alone then pulses high across a rising CLK edge, and the
register must keep its word for two more clocks while SHIFT_N stays within 10% of the supply of
its held rail. The deck runs this with a 200 ps pulse and with a 500 ps pulse. A 200 ps pulse on
both copies does not get through the enable path at typ or slow, so the control pulses both
copies for 500 ps, and it must change the register or pull SHIFT_N below mid-supply. The table
below gives the run (build/enable_filter/report.txt).

| corner | EN_A 200 ps | EN_A 500 ps | SHIFT_N worst excursion, one copy | both copies 500 ps |
|---|---|---|---|---|
| typ, 1.20 V, 25 C | held | held | 0.0143 V of 0.120 V | 7 of 8 stages changed, SHIFT_N down to 0.094 V |
| slow, 1.08 V, 125 C | held | held | 0.0125 V of 0.108 V | no stage changed, SHIFT_N down to 0.346 V |
| fast, 1.32 V, -40 C | held | held | 0.0163 V of 0.132 V | 8 of 8 stages changed, SHIFT_N down to -0.088 V |

Each corner took 90 to 91 s of one core. The pulse widths are the nominal ones, and the run
measures them at the pins 2 to 8 ps narrower.

tests/test_enable_filter.py plants the bypass in a copy of the routed netlist, with enable_join's
B on EN_A, and the run at typ must then fail with the register changed by the 500 ps pulse.

## 6. Verification

The table below lists what checks the block and where it runs. Each runs in `make check`.

| check | what it shows | where |
|---|---|---|
| Icarus bench | 30 clocks of shifting and holding, 212 checks, on the source and on the routed netlist, both copies always together | scripts/block_sim.sh, block/shift8/shift8_tb.v |
| block report | every source instance in the routed netlist, no route or antenna violation, the figures of section 3 | scripts/block_report.py |
| timing | section 4 at three corners, within the hand bounds | scripts/block_timing.py |
| enable filter | section 5 at three corners, and the planted bypass caught | scripts/enable_filter.py, tests/test_enable_filter.py |
| signoff routed | every row cell used, kit DRC and LVS of the GDS | `signoff run signoff/ebret.toml` |

## 7. Limits

- No clock tree and no buffer. The timing of section 4 assumes an ideal clock and ideal input
  drive, and the flow cannot repair a slow net. BUF_X2 and INV_X4 come with the core cells.
- The clock period is bounded above by the dynamic hold, so the clock can never be gated or
  stopped with data to keep. The bound of section 4 holds for nominal devices only.
- SHIFT_N and SHIFT are single nets that reach all sixteen CECG2_X1 clock pins, and they are not
  hardened. A strike on either just before a rising CLK edge can change several stages at once.
  Only a transient on one enable copy, EN_A or EN_B, is filtered.
- Icarus cannot hold a three-state net, so the Verilog bench never lets the copies differ, and
  the filter is checked only in ngspice.
- The enable filter's deck puts each net's wiring to ground as one capacitor and leaves out its
  resistance and coupling to other nets.
