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
seventy-second of the input pair's W/L. Each segment has a tail of its own, sized as its units and
clocked by one shared foot, so that setting one segment does not take current from the others. A
segment whose bit is 0 has both gates at the middle tap of the divider (0.600 V). A set segment has
one gate at the upper tap and the other at the lower tap, 105 mV apart, in the order that TRIM5
picks, through 32 um transmission gates on the shift lines. Each step is therefore that level
difference times a ratio of like devices. The tail bias is fed from VREF, so the tail currents do
not follow the supply.

The production procedure runs at 1.2 V and 27 C. It takes the sign from a majority of sixteen
decisions at zero trim and searches the five magnitude bits from the top, sixteen decisions a bit,
a tie counting as a flip. The search stops at the largest code that does not flip the comparator,
so the procedure then measures the flip points of that code and of the next one up by bisection,
and keeps the nearer. The code is then held at every supply and temperature. The trim bench clocks
the comparator through sg13g2_lgcp_1 in ten cycles of sixteen, as the converter does, changes codes
without a reset and lets the level taps settle 60 ns after each new code and 200 ns after a reset.
It measures the offset before trim and the residual at common modes of 0.600 and 0.573 V with the
held code. trim_range prints the flip point of every code and worst_residual_mv, half the largest
gap between adjacent codes plus the drift of the held code at the corner, which bounds the residual
of every offset in range.

## Comparator

The comparator is a double-tail dynamic comparator. Its first stage is the input pair, 10.8 x 0.3 um
a side in 16 fingers, on a tail current source of 378 uA at typical in series with a clocked foot.
Its second stage takes dip and din on PMOS drive devices, with a cross-coupled latch above them,
and a set-reset latch holds the decision through the low phase and drives dec through an inverter.
An inverter pair inside the block buffers the clock pin, so that the edge on both feet and the
precharge devices does not depend on the controller's clock gate. The clock pin loads comp_clk with
8.3 fF at typical. The tail bias comes from a diode fed through rppd from VREF and is decoupled by
0.5 pF of cap_cmim to vss. The first stage spends C*VDD^2 a decision whatever its current, so the
tail carries three times the first cut's current to hold the decision time at slow and cold.

## Layout

The comparator and its trim pair are drawn by layout/comparator.tcl from the kit's Magic device
generators as a hand floorplan. Each device group sits at coordinates written in the script and
each net is drawn as a few straps. The core is mirror-symmetric about one vertical axis. The input
pair is a two-by-two common centroid of four-finger quarters with dummies, the trim halves carry on
outwards in the same two rows, the tails and feet lie below, and the precharge devices and the
second stage lie directly above the pair. The switch column and the divider sit at one side, and
the four MIM capacitors lie over the devices on Metal5 to TopMetal1. Every row has its own tie.

![comparator layout](doc/comparator_layout.png)

The picture is made by `klayout -zz -r layout/picture.py` from the GDS that `make layout` writes.
Magic lists each finger of a generator device as a transistor of its own, so `make extract`
merges parallel fingers back into the schematic's multi-finger devices
(layout/merge_fingers.py) and the sign-off configurations simulate that netlist, with every
extracted capacitor. `make extract` then prints the block's wiring budgets from that netlist
(layout/wiring.py), and signoff/comparator.toml holds them as rows of the project's own.

| Figure of the drawn block | Budget | Drawn |
|---|---|---|
| wiring on dip, din | at most 10 fF each | 17.04, 17.20 fF |
| dip and din difference, no balance stub | at most 0.5 fF | 0.16 fF |
| wiring on outp, outn | at most 5 fF each | 12.20, 12.06 fF |
| wiring on the tail | at most 15 fF | 38.52 fF |
| area | at most 3,000 um2 | 6,359 um2 (122.5 x 51.9 um) |
| aspect ratio | at most 3 | 2.36 |
| LU.b, farthest N+ point from a tie | at most 20 um | 4.81 um |

Only the balance and the aspect ratio are met. The core with its rails already spans about
3,390 um2, because the second stage is 33 um wide and the tail rows carry 84 fingers, and the
static switches add about 1,060 um2. Meeting the area budget needs a smaller core or smaller shift
switches, and meeting the wiring budgets needs fewer trim fingers beside the pair, which is a
change of the circuit. The balance matters more than the totals: a few tenths of a fF between dip
and din, or between outp and outn, made the extracted comparator decide the same way at +1 and
-1 mV.

## Results

The figures below come from one whole run of `.ci/run` (both configurations, `make check`) in a
clean clone of this tree at the commit that added the model, the controller's benches and the
flow, with an empty HOME (exit 0, 2,709 s). A second whole run, after the model's reading of the
capacitor array was brought into one place, gave every figure again unchanged (exit 0, 2,583 s). Figures of the comparator and its trim come from its
extracted layout, the converter figures from the schematic with the extracted comparator in it,
and the model rows from the model with block figures simulated at the same corner. Both
configurations ended SIGNOFF OPEN: every failing item is on the pending list. doc/datasheet.rst
gives the same results as a reference manual, with its plots.

| Row | Limit | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | Source | Status |
|---|---|---|---|---|---|---|
| conversion_tt, untrimmed | at most 2 LSB | 0.507 LSB | | | schematic | met |
| dc_linearity, after trim | at most 2 LSB | 0.507 LSB | 0.440 LSB | 0.462 LSB | schematic | met |
| gain_error | reported | +3.45 % | +3.26 % | +3.79 % | schematic | reported |
| model_agreement, sixteen DC codes | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and schematic | met |
| dnl, worst of 200 DAC instances, 3 samples | at most 0.8 LSB | 0.469 LSB | | | model | met |
| missing_codes, the same instances | 0 | 0 | | | model | met |
| sndr at 4.9 MHz, worst of 200 instances, 3 samples | at least 57 dB | | 60.53 dB | | model | met |
| sndr_stretch | at least 59 dB | | 60.53 dB | | model | met, stretch |
| logic_bench, failed cases | 0 | 0 of 5,340 | | | RTL in Icarus | met |
| logic_reset, unknown output bits after 25 resets | 0 | 0 | | | RTL in Icarus | met |
| flow_violations | 0 | 0 | | | routed controller | met |
| flow_setup_slack, worst of slow and fast, 5 % derate | at least 0 ns | +0.045 ns | | | routed controller | met |
| flow_hold_slack, worst of slow and fast, 5 % derate | at least 0 ns | +0.129 ns | | | routed controller | met |
| gate_level_tt | at most 1 LSB | 0 LSB | | | schematic | met |
| power, with the controller | at most 300 uW | 183.8 uW | | | schematic | met |
| residual_offset, held code, 20 seeds | at most 1.5 mV | 0.807 mV | 1.275 mV | 0.939 mV | extracted | met |
| residual_offset_stretch | at most 0.75 mV | 0.807 mV | 1.275 mV | 0.939 mV | extracted | 9 of 60 above, stretch |
| offset_before_trim, 20 seeds | reported | -9.3 to +5.8 mV | -9.0 to +6.8 mV | -9.3 to +5.9 mV | extracted | reported |
| trim_range, smaller span | at least 30 mV | 40.0 mV | 38.3 mV | 40.1 mV | extracted | met |
| decision_time | at most 2 ns | 1.65 ns | 2.73 ns | 1.19 ns | extracted | missed at ss, pending |
| decision_time (signoff/comparator.toml) | at most 2 ns | 1.65 ns | 2.74 ns | 1.19 ns | extracted | missed at ss, pending |
| latchup, farthest N+ point from a tie (own row) | at most 20 um | 3.7 um | | | drawn layout | met |
| sampler_stress (own row) | at most 1.32 V | 1.223 V | 1.189 V | 1.3235 V | schematic | missed at ff, pending |

The drawn comparator passes the kit's DRC with no error and matches its schematic in LVS. All four
planted faults of the run were caught: the layout fault (one quarter of the input pair sourced from
the trim tail) by LVS, the circuit fault of the trim (the trim tail drawn with two fingers instead
of twenty-four) by trim_range at 5.2 mV, the circuit fault of the model (the sampler's boost
capacitor drawn 4 um square instead of 13 um) by sndr at 16.6 dB, and the logic fault (a window
test kept on the wrong sense of dec) by logic_bench with 2,075 failed cases. The model's rows with
mismatch samples are held where their rows draw them, dnl and missing_codes at typical and sndr at
ss_1v08_0c. The model bench at ss_1v08_0c also printed a worst DNL of 0.332 to 0.585 LSB, which
no row holds.

trim_range also prints the shape of the trim (extracted, no mismatch, same run):

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | Design target |
|---|---|---|---|---|
| mean step | 1.30 mV | 1.24 mV | 1.30 mV | 0.97 to 1.2 mV |
| largest step, carries included | 1.85 mV | 3.53 mV | 1.57 mV | 1.3 mV |
| full-trim shift change, 0.600 to 0.573 V | 0.75 mV | 1.66 mV | 0.47 mV | 0.5 mV |
| span spread across corners | 1.05 | | | below 1.15 |

The steps are not binary: the shared trim tail compresses the shift of the large segments, so the
7 to 8 and 15 to 16 carries are the largest steps, and the steps between carries shrink toward
full trim. The nearer-code
choice of the procedure keeps the residual near half of the local step, which is why the residual
row is met with steps above the design target. The comparator benches (schematic, before the tail
currents were doubled for the drawn block) gave a second-stage offset referred to the input of
0.35 to 0.39 mV rms at typical, a first-stage gain of 6.6 to 7.1 against the first cut's 8.1, a
tail current change of 3.0 % at ss_1v08_0c against the 1.5 % target, and a .noise estimate of
0.18 to 0.22 mV rms over the corners. Those three decks probe inner devices and run on the
schematic only (`signoff sim signoff/chows.toml comparator_noise --schematic`).

## Mismatch

`make mismatch SEEDS=20` was run once, as three `signoff sim` runs of mismatch/mismatch.toml
(trim_range and decision, one a corner, on the extracted comparator). Its trim part is the same
bench with the same 20 seeds at the same corners as the residual_offset row of the whole run above,
so those figures are taken from that run and the trim was not simulated a second time.

| Figure, 20 seeds | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c |
|---|---|---|---|
| trim_range, smaller span | 38.6 to 40.7 mV | 37.0 to 39.0 mV | 39.1 to 40.8 mV |
| largest step | 1.78 to 2.51 mV | 2.83 to 4.33 mV | 1.53 to 1.95 mV |
| decision time at 1 mV, untrimmed | 1.66 ns up, 15 of 20 over 2 ns | 2.74 ns up, 20 of 20 over 2 ns | 1.20 ns up, 15 of 20 over 2 ns |
| residual_offset, held code (whole run) | 0.16 to 0.81 mV | 0.08 to 1.28 mV | 0.03 to 0.94 mV |
| trim_range CPU a run, mean | 4.17 min | 5.17 min | 4.33 min |

The decision bench applies 1 mV about zero with the trim at zero, so with mismatch a seed whose
untrimmed offset exceeds 1 mV decides the same way every time and counts the whole phase. Those
figures say how often the untrimmed offset exceeds 1 mV, not how fast a trimmed comparator is.
A decision run took about 0.8 min.

## CPU

One ngspice run uses one thread. The times below are wall times of single runs on this 8-core
machine while other runs shared it, so each is at least the run's CPU time. The trim, trim_range,
model and flow benches print their own CPU time. The rows for convert, trim, trim_range and
decision come from the whole run at the commit that renewed the planted faults, whose figures the
latest whole run repeated, and the others from the latest whole run.

| Bench | Runs in CI | Simulated per run | Time per run | Plan's budget |
|---|---|---|---|---|
| convert | 1 | 1.7 us | 14.2 min | 13 min |
| dc16 | 3 | the production search, the block runs of the model, then 1.7 us | 14.8 to 16.0 min | 14 min |
| gates | 1 | 0.4 us with RTL, then 0.4 us with kit cells | 22.3 min | 23 min |
| trim | 60 | 0.92 to 1.0 us of extracted comparator in one ngspice process | 2.74, 2.80 and 2.87 CPU min, the means at tt, ss and ff | 2 min |
| trim_range | 3 | 1.4 to 1.8 us | 3.7 to 5.4 CPU min | 3.5 min |
| decision | 3 | 66 ns | about 0.8 min | 1 min |
| model | 6, and 3 under the model fault | matching, step, sampler, .noise and the production trim, then the model | 4.2 to 4.5 CPU min, 4.3 to 4.6 min | 2 min |
| logic_bench, logic_reset | 1 each | Icarus | 1 s | |
| flow | 1 | the stock flow on the controller, two corners timed | 1.5 CPU min, 1.3 min | 5 min |

The whole `.ci/run` took 2,709 s (45 min) on 8 cores, the planted faults 554 s of it. The trim
bench misses its budget of 2 CPU minutes by about 40 %, and the model bench its budget by more
than twice, because it runs the production trim (about 2 CPU minutes) and a .noise deck of the
extracted comparator (about 0.85 CPU minutes) in each sample. The extracted comparator, with its
1,000 wiring capacitors, costs about 0.18 CPU seconds a simulated nanosecond against 0.1 for the
schematic, although the bench now runs its transient on between decisions and resets only for a
new code.

## Use

`make tt` sets up what it needs, builds the controller for co-simulation, converts sixteen DC
inputs from -0.84 V to +0.84 V at tt_1v20_27c on transistors and prints each code.

`make check` runs the unit tests, the controller's Icarus bench, draws and extracts the
comparator, and runs the whole sign-off of both configurations, `signoff run
signoff/comparator.toml` and `signoff run signoff/chows.toml`. It then prints signoff/pending.
`.ci/run` calls it.

`make layout` draws the comparator into build/layout/, and `make extract` extracts it with
`signoff extract` and merges its fingers into build/extracted/comparator_merged.spice.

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
slacks. `make plots` runs the trim sweep at the three corners (about 10 CPU minutes each) and
redraws the datasheet's plots, the model's from the block figures of the last `make check`.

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
