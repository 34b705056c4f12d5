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

The trim pair has 1, 2, 4, 8 and 16 units a side, each unit a 0.3 x 0.6 um device at the input
fingers' W/L of 0.5, with a clocked tail of its own at the input pair's current density. A segment
whose bit is 0 has both gates at the middle tap of the divider (0.600 V). A set segment has one
gate at the upper tap and the other at the lower tap, 130 mV apart, in the order that TRIM5 picks,
so each step is that level difference times a ratio of like devices. The tail bias is fed from
VREF, so the tail currents do not follow the supply.

The production procedure runs at 1.2 V and 27 C. It takes the sign from a majority of sixteen
decisions at zero trim and searches the five magnitude bits from the top, sixteen decisions a bit,
a tie counting as a flip. The search stops at the largest code that does not flip the comparator,
so the procedure then measures the flip points of that code and of the next one up by bisection,
and keeps the nearer. The code is then held at every supply and temperature. The trim bench
measures the offset before trim and the residual at common modes of 0.600 and 0.573 V with the
held code.

## Layout

The comparator and its trim pair are drawn by layout/comparator.tcl from the kit's Magic device
generators. The input pair is a two-row common centroid, the trim segments are split in halves
mirrored about it, every matched row has dummies at both ends, and every row has its own tie.
The nets of the two sides take tracks and spines in mirrored order. The block measures
about 21,000 um2.

![comparator layout](doc/comparator_layout.png)

The picture is made by `klayout -zz -r layout/picture.py` from the GDS that `make layout` writes.
Magic lists each finger of a generator device as a transistor of its own, so `make extract`
merges parallel fingers back into the schematic's multi-finger devices
(layout/merge_fingers.py) and the sign-off configurations simulate that netlist, with every
extracted capacitor.

## Results

The figures below come from `signoff sim` runs of this tree, named in the last column. Figures
of the comparator and its trim come from the extracted layout, and the rest from the schematic
with the extracted comparator in it. Rows of the model, the logic bench and the flow are not built
yet and stand in signoff/pending.

| Row | Limit | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | Source, run | Status |
|---|---|---|---|---|---|---|
| decision_time | at most 2 ns | 1.65 ns | 2.73 ns | 1.19 ns | extracted, A | missed at ss, pending |
| trim_range, smaller span | at least 30 mV | 40.0 mV | 38.3 mV | 40.1 mV | extracted, A | met |
| residual_offset, held code | at most 1.5 mV | 0.75 mV | 1.13 mV | 0.65 mV | extracted, A (2 seeds) | met |
| offset_before_trim, at the corner | reported | -5.4 to +0.7 mV | -5.7 to +0.5 mV | -5.3 to +0.8 mV | extracted, A (2 seeds) | reported |
| sampler_stress (own row) | at most 1.32 V | 1.2232 V | 1.1886 V | 1.3235 V | schematic, B | missed at ff, pending |
| conversion_tt, untrimmed | at most 2 LSB | 0.507 LSB | | | schematic with the extracted comparator, C | met |
| dc_linearity, after trim | at most 2 LSB | 0.507 LSB | 0.440 LSB | | schematic with the extracted comparator, C and D | met |
| gain_error, reported | none | +3.45 % | +3.26 % | | C and D | reported |
| gate_level_tt, kit-cell controller against RTL | at most 1 LSB | 0 LSB | | | C | met |
| power from VDD with the controller | at most 300 uW | 183.8 uW | | | C | met |

Runs: A is `signoff sim signoff/chows.toml trim trim_range decision --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_85c --samples 2`,
B is the sampler bench's run at each corner (doc/crossings.rst has the crossings), C is
`signoff sim signoff/chows.toml convert dc16 gates --corner tt_1v20_27c` and D is `signoff sim
signoff/chows.toml dc16 --corner ss_1v08_0c`. The gain error has risen from the first cut's +1.8 to
+2.0 % with the drawn comparator's 47 fF of wiring on each input, which is part of the top-plate
parasitic.

Further figures of the trim, from run A (extracted, no mismatch) and the comparator benches
(schematic):

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_85c | Design target |
|---|---|---|---|---|
| mean step | 1.29 mV | 1.24 mV | 1.29 mV | 0.97 to 1.2 mV |
| largest step, carries included | 1.85 mV | 3.53 mV | 1.57 mV | 1.3 mV |
| full-trim shift change, 0.600 to 0.573 V | 0.75 mV | 1.53 mV | 0.47 mV | 0.5 mV |
| span spread across corners | 1.05 | | | below 1.15 |

The steps are not binary: the shared trim tail compresses the shift of the large segments, so the
15 to 16 and 7 to 8 carries are the largest steps and the last step is the smallest. The nearer-code
choice of the procedure keeps the residual near half of the local step.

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
three is part of CI. `make model` is not built yet and says so.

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
| benches/ | ngspice decks, the pieces they share and the command benches in Python |
| chows/ | the trim procedure, its ngspice back end and the measurements |
| tb/ | the controller's self-checking Icarus bench |
| tests/ | unit tests, with planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, mismatch/ | configurations for make crossings and make mismatch, outside CI |
| doc/ | the design review, the design failures, the crossings and the layout picture |
