# Chows

Chows is a 10-bit, 10 MS/s differential SAR ADC hard macro for the receive channel of a wearable
ultrasound patch, on IHP SG13G2 with 1.2 V sg13_lv devices. The input is sampled on the top plates
of two 512-unit cap_cmim arrays by bootstrapped switches. A polarity decision comes first, four
fast binary window cycles then switch only the p or n array against boundaries at 1/2, 1/4, 1/8
and 1/16 of full scale, and five monotonic cycles finish the code, so the midscale MSB transition
is never switched. A double-tail dynamic comparator makes the ten decisions. Its offset is removed
by a 6-bit trim, an auxiliary differential pair beside the input pair whose five binary segments
take their gate levels from a divider on VREF, under a production procedure written in Python.
Full scale is 1.8 Vpp differential with VREF = 0.9 V, so 1 LSB is 1.758 mV.

```
 VINP ─[sampler]──┬── top_p ──[cdac p]── bottom plates ──[drivers p]──┐
                  │                                                    │
                  └──────────[comparator + trim]── dec ──[controller]──┤── DOUT, DRDY
                  ┌──────────┘      ▲ comp_clk              ▲ CLKB, CLKS, RST_N
 VINN ─[sampler]──┴── top_n ──[cdac n]── bottom plates ──[drivers n]──┘
                                  TRIM[5:0], VREF ──┘     VREF feeds the drivers' last stage
```

## Trim

The trim pair has 1, 2, 4, 8 and 16 units a side, each unit a 0.3 x 0.6 um device at W/L 0.5, a
107th of the input pair's W/L. The units are drawn as 31 like tiles, each a tail finger
with one unit on each side on a tail node of its own, and segment k is 2^k tiles joined by its
gate lines. All tails are clocked by one shared foot, so that setting one segment does not take
current from the others. A
segment whose bit is 0 has both gates at the middle tap of the divider (0.600 V). A set segment has
one gate at the upper tap and the other at the lower tap, 128 mV apart, in the order that TRIM5
picks, through 32 um transmission gates on the shift lines. Each step is therefore that level
difference times a ratio of like devices. The tail bias is fed from VREF, so the tail currents do
not follow the supply.

The production procedure runs at 1.2 V and 27 C. It takes the sign from a majority of sixteen
decisions at zero trim and searches the five magnitude bits from the top with a majority of sixteen
a bit, a tie counting as a flip. A majority is settled, and no more decisions are asked, once nine
decisions answer as at zero trim or eight flip. The search stops at the largest code that does not
flip the comparator, so the procedure then measures the flip points of that code and of the next
one up by bisection, and keeps the nearer. The code is then held at every supply and temperature.
The trim bench clocks the comparator through sg13g2_lgcp_1 in ten cycles of sixteen, as the
converter does, changes codes without a reset and lets the level taps settle 60 ns after each new
code and 200 ns after a reset. It measures the offset before trim and the residual at common modes
of 0.600 and 0.573 V with the held code. trim_range reads the ends of the span at the polarity
decision alone, the first decision of each conversion and the one that production trims on, and
its other flip points at the nine decisions after it. It prints the smaller span at the polarity
decision (polarity_range_mv, a row of the project's own), the smaller span of either place
(range_mv, the trim_range row) and worst_residual_mv, half the largest gap between adjacent codes
plus the drift of the held code at the corner, which bounds the residual of every offset in range.

## Comparator

The comparator is a double-tail dynamic comparator. Its first stage is the input pair, 16 x 0.3
um a side in 16 fingers, on a tail current source of 378 uA at typical in series with a clocked
foot. Its second stage takes dip and din on PMOS drive devices, with a cross-coupled latch above
them, and a set-reset latch holds the decision through the low phase and drives dec through an
inverter. An inverter pair inside the block buffers the clock pin, so that the edge on both feet
and the precharge devices does not depend on the controller's clock gate. The clock pin loads
comp_clk with 8.3 fF at typical (schematic, a copy of the decision deck with a 0 V probe on the
pin, run while the comparator was sized). The tail bias comes from a diode fed through rppd from
VREF and is decoupled by 0.5 pF of cap_cmim to vss. The first stage spends C*VDD^2 a decision
whatever its current, so the tail carries three times the first cut's current to hold the decision
time at slow and cold.

The controller stops the comparator's clock for the six bit cycles between the last decision of a
conversion and the polarity decision of the next. A keeper across each foot, an NMOS on the tail
bias of 8 um for the pair and 4 um for the tiles, holds a small current through the pair and the
tiles in the low phase, so that every tail node settles within each low phase instead of floating
up for as long as the clock is stopped. The polarity decision then starts as the nine after it do.
The keepers draw about 33 uA in each low phase at typical, by which the decision bench's idle
current rose from 8.3 to 41.4 uA (by hand, extracted). The decision bench opens the comparator's
clock gate for ten cycles in sixteen, as the controller does, and times the polarity decisions
after the idle cycles as well as later decisions. The polarity decision is the slowest, 1.686 ns at
ss_1v08_0c against 1.569 ns for the later ones.

## Layout

The comparator and its trim pair are drawn by layout/comparator.tcl from the kit's Magic device
generators as a hand floorplan. Each device group sits at coordinates written in the script and
each net is drawn as a few straps. The core is mirror-symmetric about one vertical axis. The input
pair is a two-by-two common centroid of four-finger quarters with dummies, the trim's unit cells
carry on outwards in the same two rows over a row of the tiles' tail fingers, the input pair's tails
and the feet lie below, with the feet's keepers at the right end of the tail rows and the left of
the foot row, and the precharge devices and the second stage lie directly above the pair. The switch
column and the divider sit at one side, and
the four MIM capacitors lie over the devices on Metal5 to TopMetal1. Every row has its own tie.

![comparator layout](doc/comparator_layout.png)

The picture is made by `klayout -zz -r layout/picture.py` from the GDS that `make layout` writes.
Magic lists each finger of a generator device as a transistor of its own, so `make extract`
merges parallel fingers back into the schematic's multi-finger devices
(layout/merge_fingers.py) and the sign-off configurations simulate that netlist, with every
extracted capacitor. A merged device whose nets match one schematic device alone keeps that
device's name, so that a bench such as comparator_tail can probe the input pair's tail and the trim
foot in either netlist. `make extract` then prints the block's wiring budgets from that netlist
(layout/wiring.py), and signoff/comparator.toml holds them as rows of the project's own.

| Figure of the drawn block, whole run (extracted) | Budget | Drawn |
|---|---|---|
| wiring on dip, din | at most 10 fF each | 16.89, 17.10 fF |
| dip and din difference, no balance stub | at most 0.5 fF | 0.21 fF |
| wiring on outp, outn | at most 5 fF each | 12.20, 12.06 fF |
| wiring on the tail | at most 15 fF | 38.73 fF |
| area | at most 3,000 um2 | 6,359 um2 (122.5 x 51.9 um) |
| aspect ratio | at most 3 | 2.36 |
| LU.b, farthest N+ point from a tie | at most 20 um | 5.11 um |

Only the balance and the aspect ratio are met. The core with its rails already spans about
3,390 um2, because the second stage is 33 um wide and the tail rows carry 84 fingers, and the
static switches add about 1,060 um2. Meeting the area budget needs a smaller core or smaller shift
switches, and meeting the wiring budgets needs fewer trim fingers beside the pair, which is a
change of the circuit. The balance matters more than the totals: a few tenths of a fF between dip
and din, or between outp and outn, made the extracted comparator decide the same way at +1 and
-1 mV.

## Results

The figures below come from one whole run of `.ci/run` (both configurations, `make check`) in a
clean clone of this tree with an empty HOME, at the commit that made the comparator's fault patches
again after its foot keepers were added (commit 6291469). The whole run at 3d17fd5, which added the
keepers, gave the same figure on every row and stopped at the planted faults, because the patch of
short_trim_foot no longer applied. Figures of the comparator and its trim
come from its extracted layout, the converter figures from the schematic with the extracted
comparator in it, and the model rows from the model with block figures simulated at the same corner.
A row with mismatch gives the range over its draws. A blank cell is a corner at which the row is not
held.

| Row | Limit | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | Source |
|---|---|---|---|---|---|
| conversion_tt, sixteen DC inputs untrimmed, distance from the best-fit line | at most 2 LSB | 0 LSB |  |  | schematic, extracted comparator |
| dc_linearity, the same after the production trim, two draws a corner | at most 2 LSB | 0 LSB | 0.497 LSB | 0.506 to 0.507 LSB | schematic, extracted comparator |
| gain_error, gain error, two draws a corner | reported | 2.016 % | 1.905 to 1.926 % | 2.154 to 2.171 % | schematic, extracted comparator |
| model_agreement, sixteen DC codes, model against transistors, two draws a corner | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and schematic |
| channel_offset, input at which the fit crosses code 511.5, two draws a corner (own row) | within ±1.5 mV | 0.000 and 0.000 mV | -0.431 and -0.323 mV | -0.645 and -0.108 mV | schematic, extracted comparator |
| gate_level_tt, kit-cell controller against RTL, three DC inputs | at most 1 LSB | 0 LSB |  |  | schematic, extracted comparator |
| power, VDD with the controller | at most 300 uW | 204.0 uW |  |  | schematic, extracted comparator |
| residual_offset, held code, worst of 20 seeds | at most 1.5 mV | 0.036 to 0.645 mV | 0.076 to 1.000 mV | 0.046 to 0.929 mV | extracted |
| residual_offset_stretch, the same | at most 0.75 mV | 0.036 to 0.645 mV | 0.076 to 1.000 mV | 0.046 to 0.929 mV | extracted |
| offset_before_trim, 20 seeds | reported | -4.279 to 6.212 mV | -3.103 to 5.433 mV | -5.170 to 7.581 mV | extracted |
| trim_range, smaller span at either place | at least 30 mV | 34.01 mV | 32.30 mV | 35.43 mV | extracted |
| trim_range_polarity, smaller span at the polarity decision (own row) | at least 30 mV | 34.01 mV | 32.30 mV | 35.43 mV | extracted |
| worst_residual, half the largest gap plus the held code's drift (own row) | at most 1.5 mV | 1.268 mV | 1.336 mV | 2.082 mV | extracted |
| decision_time, at 1 mV, the controller's gated clock and load, polarity decision after the idle cycles included | at most 2 ns | 1.072 ns | 1.686 ns | 0.806 ns | extracted |
| dnl, worst of 200 DAC instances | at most 0.8 LSB | 0.348 to 0.372 LSB |  |  | model |
| missing_codes, the same instances | 0 | 0 |  |  | model |
| sndr, at 4.9 MHz, worst of 200 instances | at least 57 dB |  | 60.54 to 60.64 dB |  | model |
| sndr_stretch, the same | at least 59 dB |  | 60.54 to 60.64 dB |  | model |
| logic_bench, failed cases | 0 | 0 |  |  | RTL in Icarus |
| logic_reset, unknown output bits after 25 resets | 0 | 0 |  |  | RTL in Icarus |
| flow_violations, routing and DRC markers | 0 | 0 |  |  | routed controller |
| flow_setup_slack, slow and fast, 5 % derate | at least 0 ns | 0.193 ns |  |  | routed controller |
| flow_hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.113 ns |  |  | routed controller |
| sampler_stress, largest gate voltage lasting 0.2 ns (own row) | at most 1.32 V | 1.2240 V | 1.1612 V | 1.3235 V | schematic |
| power_up, codes from the second conversion after a ramp (own row) | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | schematic, extracted comparator |
| start, failed starts at time zero at +0.9 and -0.9 V (own row) | none | 0 | 0 | 0 | schematic, extracted comparator |

Two rows are missed, and signoff/pending lists each with its figure. worst_residual, a row of the
project's own, is met at tt_1v20_27c and ss_1v08_0c and missed at ff_1v32_85c, where the 15 to 16
carry is 1.74 mV and full trim held at 0.573 V lies 1.21 mV from its production flip point.
sampler_stress, a row of the project's own, is missed after the attempts recorded in
doc/failures.rst. residual_offset is met on all 60 dies, at most 1.000 mV, where the narrower pair
of the whole run at 3c3bfed left one die at 1.772 mV. residual_offset_stretch gates nothing, and 5
of its 60 residuals lie above 0.75 mV. Before the trim was drawn as tiles the worst die read 2.707
mV and worst_residual 2.77 to 3.90 mV. At full trim the polarity decision flips 0.59 to 0.73 mV from
the nine later decisions at the three corners, and 0.96 mV at ss_1v08_85c, and a flip point read at
it carries that error.

The channel offset of the trimmed converter stays within ±0.65 mV on all six draws. dc16 set trim
codes 1 or 2 and 32 at every corner, each in 67 to 71 decisions. The gates bench drew 204.0 uW from
VDD, against 183.2 uW before the foot keepers (whole run at f44cb9f), and 32.0 uW from VREF at
typical, so with the worst model SNDR at ss_1v08_0c (60.54 dB) the Walden figure of merit is 23.5
fJ a conversion step on VDD alone and 27.1 fJ with VREF.

RST_N now holds the samplers as well as the controller: while it is low each switch holds and a
small PMOS holds its top plate at VREF, so every node of the converter has one DC state. The start
bench, a row of the project's own, starts the converter at time zero with RST_N low and the inputs
at +0.9 and then -0.9 V, so it holds the first conversion after a reset at those two inputs only.
The first conversion after power-up and after every release of RST_N must be discarded, because
after a reset the comparator's first decision can miss its bit cycle for a small input, which one
mismatch draw did at ss_1v08_0c before the comparator's keepers were added. Every start found its
operating point directly and read 1023 or 0 from its first conversion on, at the three corners in
this run, and at the six crossings by hand before the trim was drawn as tiles. The power_up bench,
which starts from supplies at 0 V, found its operating point at tt_1v20_27c and ss_1v08_0c in this
run only through ngspice's transient fallback, where it had found it directly before the tiles. Its
row reads 0 LSB at every corner, and no row holds how
its operating point is found. The datasheet's section Start and reset gives the reset state.

The drawn comparator passes the kit's DRC with no error and matches its schematic in LVS, and its
wiring and area rows are given under Layout. The six planted faults are short_pair_tail (the input
pair's tail drawn with two fingers, for decision_time), short_trim_foot (the tiles' shared foot
drawn with one finger in place of nine, for trim_range), small_boost_capacitor (for sndr),
window_restore_sense (for logic_bench), sampler_top_plate_floating (the sampler's reset PMOS left
out, for start) and pair_source_on_trim_tail (a quarter of the pair on a tile's tail node, for
LVS). The whole run caught all six: the decision took 2.33 and 3.10 ns at ss_1v08_0c and
ff_1v32_85c (1.54 ns at tt_1v20_27c), the span fell to 15.8 to 20.1 mV, the SNDR to 15.0 to 15.7
dB, the controller's bench failed 2,075 cases, two starts failed at ff_1v32_85c, and LVS failed.
short_trim_foot took the place of a fault
on segment 4's own tail when the tiles did away with it.

## Mismatch

`make mismatch SEEDS=20` was not run for the drawn block as it now stands. The residual_offset row
of the whole run above draws 20 seeds at every corner on the extracted comparator. The trim bench
was run once by hand with the same seeds at the three corners before the whole run (`signoff sim
signoff/chows.toml trim --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_85c --samples 20`), and gave the
same figures. trim_range, the largest step and decision time were not run with mismatch.

## CPU

One ngspice run uses one thread. The times below come from the whole run of commit 3d17fd5, on
this 8-core machine with every core busy, so a wall time is at least the run's CPU time. The trim,
trim_range, model and flow benches print their own CPU time. The benches of the comparator and of
single blocks solve with KLU and the trapezoidal rule, but for the .noise deck, which ngspice does
not run with KLU. The decks of the whole converter keep Gear's
method and the default solver (doc/failures.rst, section Whole run over the CI limit).

| Bench | Runs in CI | Simulated per run | Time per run | Plan's budget |
|---|---|---|---|---|
| convert | 1 | 1.7 us | 17 min wall | 13 min |
| dc16 | 6 | the production trim, the model's block runs, then 1.7 us | 18 to 19 min wall | 14 min |
| gates | 1 | 0.4 us with RTL, then 0.4 us with kit cells | 22 min wall | 23 min |
| trim | 60 | 1.5 to 1.8 us of extracted comparator in one ngspice process | 2.98, 3.48 and 3.17 CPU min, the means at tt, ss and ff | 2 min |
| trim_range | 3, and 3 under the trim fault | 5.9 to 6.5 us, 2.4 us of it at the polarity decision | 11.6, 12.8 and 12.3 CPU min | 3.5 min |
| model | 6, and 3 under the model fault | matching, step, sampler, regeneration, .noise and the production trim, then the model | 8.1 to 9.5 CPU min | 2 min |
| start | 3, and 3 under the start fault | 0.33 us twice, each from its own operating point | 6 min wall | none |
| flow | 1 | the stock flow on the controller, two corners timed | 1.5 CPU min | 5 min |

A production trim takes 66 to 77 decisions in this run, where it took about 114 with full
majorities. The whole `.ci/run` of commit a788fd6, before the change of solver, took 7,414 s, over
the 7,200 s that the project's CI allows. The run of f44cb9f took 3,738 s for the models
configuration's rows and 1,796 s for its planted faults, 5,627 s in all, and ended with exit 0 and
both configurations SIGNOFF OPEN. The run of 3d17fd5 took 3,724 s for the rows and ended with exit 2
at the faults, because the patch of short_trim_foot no longer applied. The run of 6291469 took 3,837
s for the rows and 2,356 s for the planted faults, 6,281 s in all, and ended with exit 0 and both
configurations SIGNOFF OPEN. Five by-hand trim_range runs at the crossings shared the machine with
its last ten minutes, while one fault's trim_range ran. The 35 minutes that the work aimed at are
out of reach with
these benches.

## Use

`make setup` makes a virtual environment in build/venv with any python3 from 3.11 on and installs
requirements.txt into it, because a distribution's python3 refuses pip outside one. Every Python
step of the Makefile and of the sign-off benches runs from it, and every target below sets it up
first.

`make tt` sets up what it needs, builds the controller for co-simulation, draws and extracts the
comparator, converts sixteen DC inputs from -0.84 V to +0.84 V at tt_1v20_27c on transistors and
prints each code. In a clean clone it read codes 25 to 998 and a worst distance of 0.468 LSB from
the best-fit line (schematic with the extracted comparator).

`make check` runs the unit tests, the controller's Icarus bench, draws and extracts the
comparator, and runs the whole sign-off of both configurations, `signoff run
signoff/comparator.toml` and `signoff run signoff/chows.toml`. It then prints signoff/pending.
`.ci/run` calls it.

`make layout` draws the comparator into build/layout/, and `make extract` extracts it with
`signoff extract`, merges its fingers into build/extracted/comparator_merged.spice and prints the
wiring budgets.

`make trim CORNER=ss_1v08_0c SEED=7` runs the production trim procedure and prints the production
conditions, the offset before trim, the chosen code and the residual at the corner. `signoff sim`
draws at least two samples, so SEED picks a pair of mismatch draws (seeds 70001 and 70002 for
SEED=7).

`make corners` runs the converter and comparator benches at the three corners. `make mismatch
SEEDS=20` runs trim, trim_range and decision with that many mismatch draws at every corner, from
mismatch/mismatch.toml. `make crossings` runs each block's shortest bench at the crossings of the
ranges, from crossings/crossings.toml, and doc/crossings.rst records the result. None of these
three is part of CI.

`make model FIN=4.9e6 CORNER=ss_1v08_0c` runs the model bench at a corner on the pair of mismatch
draws that SEED picks and prints, for each, the block figures, the worst SNDR at that input
frequency, the worst DNL and the missing codes over 200 DAC instances. `make flow` runs the
controller through the stock OpenROAD flow into build/flow and prints its violations and worst
slacks. `make plots` redraws the model's plots from the block figures of the last `make check`,
and runs the trim sweep at the three corners (about 10 CPU minutes each) for a plot of the flip
point against code, which the datasheet does not carry for the trim as it now stands.

Sign-off is done by the `signoff` command, a tool this project needs and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet
is listed, with its figure or reason, in signoff/pending, which `make check` prints.

## What the project does not check itself

The specification asks for a script of the project's own on two of the kit's rules. The latch-up
rule LU.b is measured by layout/latchup.py, which takes the farthest point of any N+ active in
PWell from its nearest pSD-PWell tie on the drawn comparator and holds it to 20 um as a row of
the project's own, because the kit's deck flags a shape only where no part of it is within
20 um of a tie. The wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) are not written
again: the kit's KLayout deck, which the sign-off's drc check runs on the drawn comparator, holds
them as the specification states them, and it alone judges them.

## Layout of the tree

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, chows_core (the analog blocks) and chows (the macro) |
| layout/ | the comparator's Magic script, the LU.b script, the finger merge and the picture script |
| rtl/ | the controller in SystemVerilog |
| syn/ | the Yosys script and the netlist writer for the kit-cell controller |
| benches/ | ngspice decks, the pieces they share, the command benches in Python and their helpers (block measurements, the Icarus runner, the flow report reader) |
| chows/ | the trim procedure, its ngspice back end, the error-and-noise model and the code measurements |
| tb/ | the controller's self-checking Icarus bench and its reset test |
| flow/ | the OpenROAD flow script, its configuration, constraints and corner timing |
| tests/ | unit tests, with planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, mismatch/ | configurations for make crossings and make mismatch, outside CI |
| doc/ | the datasheet, the design review, the design failures, the crossings, the plots and their scripts (doc/plots/) |
