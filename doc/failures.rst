Design failures
===============

Each entry is a failure met while the converter was built and drawn, with its cause and the fix
made. The runs named are schematic simulations unless an entry says extracted.

Driver chain too slow at the slow corner
----------------------------------------

The first driver (4 nm of NMOS a unit in the first stage, 0.2 um a unit in the last pull-up) took
0.71 ns from the b256 input to the 50 % point of its bottom plate at ss_1v08_0c in the dac_step
bench, against 0.6 ns in the timing budget. The first-stage NMOS was raised to 6 nm a unit with a
PMOS twice as wide, and the last pull-up to 0.25 um a unit. The same bench then gave 0.56 ns up
and 0.53 ns down, and the 256 window step settled to 1/4 LSB in 1.43 ns.

Sampling switch above the supply at track start
-----------------------------------------------

With a full-scale step at the start of a track phase the boosted gate followed the input before
the top plate did, so the switch's gate to top-plate voltage reached 1.40 V for 0.1 to 0.4 ns at
ff_1v32_85c, where the supply is 1.32 V. Widening the holding device from 0.5 to 1 um did not help.
The lift device is now 0.3 um in place of 2 um, so the gate rises over 0.5 to 1 ns and the top
plate follows it. benches/sampler_stress.sp, which takes the worst gate-to-source or gate-to-drain
voltage that lasts 0.2 ns, read 1.3701 V before and 1.3235 V after at ff_1v32_85c (schematic).
The switch itself now stays below the supply at every corner. The remaining excess is on the
lift device at track start, where the switch gate dips 0.07 to 0.09 V below vss as the discharge
device turns off, and at ss_1v32_0c on the boost bottom's discharge device (1.3387 V). The row
stays unmet and listed in signoff/pending.

Boost bottom below vss at track start
-------------------------------------

At the crossing ss_1v32_0c the boost bottom was released one inverter after the clock and floated
while the gate drew charge, and went 0.15 V below vss, so the kick device saw 1.43 V. An RC delay
stage now holds the bottom about 0.3 ns longer, until the follower conducts, and the bottom
discharge device is 1 um in place of 2 um, which halves its charge injection.

Converter operating point with a weak lift device
-------------------------------------------------

With the 0.3 um lift device and a 0.5 um release device the sampler had a second DC state in
track, with the gate unboosted and the boost bottom floating, and the whole converter's operating
point went to NaN at ff_1v32_0c and ss_bcs_1v20_27c in the first make crossings run. The release
device is now 0.15/0.5 um, and the operating point converges at all nine corners.

Sampler power counted the power-up charge
-----------------------------------------

benches/dac_step.sp took the sampler's power over 20 to 120 ns, which includes the first charge of
the empty boost capacitor, and read 4.34 uW at ff_1v32_85c for a sampler whose steady power is
2.3 uW. It now runs 200 ns and takes the power over the second conversion.

Co-simulation time reversal
---------------------------

The convert bench stopped with "time reversal in Icarus Shim VPI" after 184 ns. ngspice steps back
by one or two picoseconds when it rejects a time step, and the Icarus shim reports any step back
longer than one Verilog time unit, which the 1 ps precision made 1 ps. The controller's time unit
and precision are now 10 ps, which the RTL does not depend on.

Trim pins left at zero by the trim bench
----------------------------------------

trim_range first reported a span of 0 mV. The trim bench set all its parameters with one
alterparam command, and ngspice's alterparam takes only the first name and value of a line, so
only the input moved. Each parameter now has its own alterparam command, and a run at full trim
then moved the flip point by more than 20 mV.

Control lines shorted to bottom plates
--------------------------------------

The first convert run read codes up to 6 LSB from the ideal, with a gap of 8 codes about midscale,
and the reference pin sat 28 mV above its source. The bottom-plate nets of the LSB capacitors were
named after their weights (p_l4 for the 4-unit capacitor), which are also the names of the
controller's LSB control lines (p_l4 drives the 16-unit capacitor). Three control lines were
therefore tied to bottom plates, and the controller's outputs drove current into VREF through the
drivers. The bottom-plate nets are now named p_plate_* and n_plate_*.

First conversion after power-up
-------------------------------

The first convert run read code 0 for its first input. In the first track phase after power-up
the samplers' boost capacitors are still empty, because they charge only in the hold phase, so the
switches' gates reach about 0.8 V and the top plates do not follow the inputs. The converter
benches now run one conversion at zero input before the sixteen that they read, and the datasheet
must state that the first conversion after power-up is invalid.

Generator cells overwritten in the comparator layout
----------------------------------------------------

Magic's device generator names each cell it draws by a short hash of its parameters. A later device
whose hash collided was drawn into the tail foot's cell, and the kit's DRC then reported Gat.f,
Act.c and Cnt.e faults on the foot. layout/comparator.tcl now renames each generated cell to
comparator_<device> as soon as it is drawn.

Generator vias on narrow fingers
--------------------------------

With the generator's default contacts and vias on every terminal, single fingers of 0.15 and
0.3 um failed M1.b, M2.b, V1.b, M1.d and M2.d. The generator places no legal via on a finger under
0.58 um. The layout asks for no vias and one gate contact (viasrc 0, viadrn 0, viagate 0, botc 0)
and reaches source and drain on Metal1. Gates under 0.3 um wide get separate contacts joined on
Metal2, because the generator's own gate strap comes within 0.095 um of the contacts (M1.b).

Via and wire ends in the comparator layout
------------------------------------------

Magic's 0.2 um Via1 left 5 nm of Metal1 enclosure (V1.c, V1.c1), so each Via1 gets a
0.22 x 0.3 um Metal1 pad. Square pads on the upper metals made notches at 0.5 um pitch (M2.b to
M4.b) and were dropped, since the wire end caps suffice there. Metal1 stubs that reached past a
contact centre came within 0.166 um of a gate contact (M1.b) and now start flush with the contact.
Resistor heads with Metal2 alone fell below 0.144 um2 (M2.d) and got 0.5 um stubs. Metal3 risers
under 0.72 um failed M3.d and are now at least that long.

Resistors without EXTBlock
--------------------------

Magic writes rppd without the EXTBlock layer, so LVS saw no resistor in the divider. layout/extblock.py
adds EXTBlock over the resistor poly, grown by 0.18 um, to the GDS that make layout writes.

Systematic offset of the first extracted comparator
---------------------------------------------------

The first extraction of the drawn comparator carried 229 fF of wiring on dip and 182 fF on din,
because every net ran on a track the width of each row to a spine right of the rows. A bisection
of the flip point on that netlist put it at +8.7 mV (typical, no mismatch), so every decision at
1 mV went the same way. The spines of signal nets now run over the rows, near the
middle of their pins, the nets of the two sides take tracks and spines in mirrored order with two
empty tracks beside them, and both nets of a pair get tracks of one length in every row. That
left 1 to 4 fF between dip and din, which a Metal4 stub on dip (balance in layout/comparator.tcl,
22.5 um) evens out. The flip point of the extracted block is now within 0.1 mV of zero at typical.
The stub must be set again whenever the wiring of the block changes.

Extraction lists every finger
-----------------------------

Magic's extraction lists each finger of a generator device as a transistor of its own, 683 in
place of the schematic's 98, and the extracted comparator simulated three times slower than the
schematic, which put the trim bench far over its CPU budget. make extract now merges parallel
fingers back into multi-finger devices (layout/merge_fingers.py) and the sign-off configurations
simulate that netlist, with every extracted capacitor kept.

Decision time of the extracted comparator at the slow corner
------------------------------------------------------------

The schematic decided in 1.41 ns at ss_1v08_0c, but the extracted block, with about 100 fF of
wiring on dip and din, 25 fF on each latch output and 97 fF on the tail, took longer than the
3.1 ns high phase. Three changes were made, each measured with benches/decision.sp on the
extracted netlist:

1. Mirrored wiring and the balance stub (above): typical 2.28 ns, ss_1v08_0c over 3.1 ns.
2. Twice the first stage's current (tail 56 fingers, trim tail 24, foot and precharge doubled):
   typical 1.77 ns, ss_1v08_0c 2.49 to 3.12 ns over the four cases, ff_1v32_85c 1.22 ns.
3. Latch devices twice as wide: typical 1.72 ns, ss_1v08_0c 2.39 to 3.03 ns, ff_1v32_85c 1.19 ns.

With the tail bias then moved to VREF and the balance stub set again, the whole sign-off run
measured 1.65, 2.73 and 1.19 ns at typical, ss_1v08_0c and ff_1v32_85c (extracted). The row stays
unmet at ss_1v08_0c with 2.73 ns as its best figure. The wiring of the drawn block is
the cause. A layout that keeps the second stage beside the input pair and the first-stage nodes
short, as a hand layout would, is the next step.

Trim pair started late
----------------------

With trim units of 0.42 x 0.84 um the trim tail node floated about 0.42 V up in reset and carried
about eight times the input pair's gate capacitance for each unit of current, so the trim pair
joined the decision late. trim_range measured a span of 19.2 to 19.9 mV (schematic) against about
31 mV from a DC calculation. The units are now 0.3 x 0.6 um with dV = 130 mV, and the span came to
33.5 to 35.8 mV over the three corners (schematic, before the tails were doubled).

Trim steps not binary
---------------------

Segments 0 to 2 first shared one size of 1 um transmission gate while their gate load grew
fourfold, and the segment gates were kicked by the trim tail's swing (0.41 to 1.11 V with 0.3 um
gates). The first step came out at 2.13 mV against a 1.06 mV mean at ss_1v08_0c (schematic). The
gates now have one 1 um finger for each unit they hold, and the first step fell to 1.67 mV. The
compression of the shared trim tail remains, so the largest step stays above the 1.3 mV design
target.

Switched tail a segment
-----------------------

A switched tail for each segment, which would take the noise of unused segments away, made the
large segments much weaker: 1.31 mV a unit for segment 0 and 0.49 mV a unit for segment 4 at
ss_1v08_0c (schematic). The trim pair has one shared clocked tail instead.

Controller setup at the slow corner after the stock clock tree
---------------------------------------------------------------

With the stock clock tree settings the tree builder gave every latch enable that the controller
decodes from clkb a tree of its own and padded the root with delay buffers to balance them. The
DAC controls then missed setup by 0.26 to 1.18 ns at the slow corner (flow's slow Liberty,
routed controller). The tree is now built for clkb and the output register's gated clock only,
with latency balancing off, and timing is repaired after the tree with the constraints read again.
The routed controller then met setup at the slow corner with 0.045 ns to spare (make flow).

Operating point of the whole core with a differential input
-----------------------------------------------------------

A block deck of the model that started the core in track with ±0.225 V across its inputs found no
operating point at typical for one mismatch draw: gmin stepping, source stepping and the transient
fallback all failed. Started at the common mode, the same deck converged at once, so the model's
step deck now samples the common mode first and moves the inputs apart during the first hold.

Trim carries compressed by a shared tail
----------------------------------------

With one clocked tail for the whole trim pair, the set segments drew current away from the rest,
so the steps fell from 1.7 mV near zero trim to 0.6 mV at full trim at ss_1v08_0c, and the 7 to 8
and 15 to 16 carries reached 3.5 mV (trim_range, extracted). benches/trim_segments.py, which sets
one segment at a time, showed each segment weaker the more units were set beside it. Each segment
now has a tail of its own, sized as its units (trim_source0 to trim_source4), on a shared foot.
That left 6 % of compression, which came from the drop across the 8 um switches on the shift
lines; at 32 um it fell to 1 % or less. Segment 0 was still about 10 % weak until each pair of
its tail fingers shared one drain, which gives every segment the same tail-node capacitance per
unit (schematic with the wiring budgets, ss_1v08_0c).

Clock switch above the tail source
----------------------------------

Putting the clocked switch above each tail's current source, so that the source stays in
saturation through reset, gave 1.24 ns at ss_1v08_0c but tripled the full-trim shift between
common modes of 0.600 and 0.573 V (6.25 mV), because the pair's source node then dumps a charge
that depends on the common mode. The switch stays at the foot (decision and trim_range,
schematic with the wiring budgets).

Trim range short at a 100 mV level step
---------------------------------------

With the per-segment tails the span at a 100 mV difference between the upper and lower taps was
29.97 mV at tt_1v20_27c, under the 30 mV limit. The taps are now 105 mV apart (trim_range,
schematic with the wiring budgets).

Regeneration read from a fresh operating point
----------------------------------------------

The first regeneration deck started each trial from a fresh operating point and left the first
decision unresolved at ss_1v08_0c. The deck now runs one transient with four decisions of warm-up
and moves its inputs in the low phase, as the converter does.

Planted decision fault too weak
-------------------------------

The first candidates for a fault caught by decision_time stayed within 2.1 ns at ss_1v08_0c: the
clock buffer's output stage at a tenth of its width (1.63 ns), the foot with one finger (1.89 ns),
the input tail with two fingers (2.04 ns, because the trim tails still carry current) and the
latch PMOS at a tenth (2.08 ns). The bias diode drawn with ten fingers in place of one starves
every tail and gave 3.07 ns, so it is the planted fault.

Resistor lengths cut by integer division
----------------------------------------

The layout script drew the bias resistor 180 um long in place of 192 um, because Tcl divided the
length by the bar count as integers. The division is now in floating point.

One-bar resistor heads without an index
---------------------------------------

Magic labels the heads of a one-bar rppd R1 and R2 with no index, so the taps of the short
divider resistors stayed unconnected and LVS failed. The resistor procedure reads both label forms.

EXTBlock gaps between resistors
-------------------------------

Once layout/extblock.py added EXTBlock round each rppd, neighbouring resistors broke EXTB.b, so
the gaps between their bars are now 0.8 um.

Trim tail halves left unjoined
------------------------------

LVS found the left and right halves of each segment's trim tail apart, since the rows joined them
on neither side. A Metal4 strap now joins each segment across the tail rows.

Dead ngspice seen as a broken pipe
----------------------------------

tests/test_trim.py failed about one run in eight with a BrokenPipeError, because the stand-in for a
dead ngspice could end before the first command was written. The ngspice back end now reports a
closed pipe as ngspice having ended.

Sampler stress after three more attempts
----------------------------------------

The sampler_stress bench first started in track, where the boost capacitor's charge was free, so
its operating point had two states and came only from ngspice's transient fallback at
ss_1v08_0c. It now starts in hold for 5 ns and finds a true operating point at all nine corners
and crossings. The row still misses at ff_1v32_85c with 1.3235 V. The worst point there is not at
track start but 130 ns in, where the full-scale input step in hold couples through the switch's
gate overlap, takes the gate 31 mV below vss for about 0.15 ns, and lets the lift device's gate
overshoot the boost top by 7 mV through the weak release device. Three changes of the sampler
were simulated at the three failing corners (ngspice on the decks that signoff wrote, with the
sampler cell swapped in), and none was kept:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_1v32_85c
     - ss_1v32_0c
     - ff_1v32_0c
   * - as drawn
     - 1.3235 V
     - 1.3386 V
     - 1.3222 V
   * - discharge and protection devices 2 to 4 um
     - 1.3322 V
     - 1.3385 V
     - 1.3380 V
   * - boost bottom discharge device 1 to 2 um
     - 1.3234 V
     - 1.3365 V
     - 1.3221 V
   * - both
     - 1.3274 V
     - 1.3301 V
     - 1.3299 V

Four more changes were simulated the same way later, and none was kept. The worst point at
ff_1v32_85c stays the lift device's gate, 0.2 ns after the input step, where it has risen above the
boost top and falls back only through the release device.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_1v32_85c
     - ss_1v32_0c
     - ff_1v32_0c
   * - NAND pull-down of clock_bar 2 to 1 um, a slower track start
     - 1.3235 V
     - 1.3387 V
     - 1.3222 V
   * - hold device 1 to 0.5 um
     - 1.3226 V
     - 1.3455 V
     - 1.3214 V
   * - 1.6 um square MIM capacitor from the lift device's gate to the boost bottom
     - 1.3214 V
     - 1.3386 V
     - 1.3214 V
   * - the same capacitor 2.2 um square
     - 1.3239 V, on the kick device
     - 1.3387 V
     - 1.3208 V

Boost bottom pull-down
----------------------

In track the sampler has a second DC state, with the switch gate low, the lift device's gate held
at the boost top by the release device and the boost bottom floating. A 0.15/10 um pull-down on
the boost bottom removed that state, but the whole converter still found no operating point at
ss_1v08_0c with near full-scale inputs at time zero, and the model's window-step deck then lost
its operating point on one mismatch draw. The pull-down was taken out. In the failing operating
point the comparator's set-reset latch also sits between its states (hold and hold_bar at
0.569 V), and a weak pull-down on hold did not help either.

First hand floorplan of the comparator
--------------------------------------

The first hand floorplan spread the input pair's 72 fingers of 0.15 um a side over four rows of
14 um and ran dip and din as parallel Metal2 straps 0.5 um apart. It carried 56.5 fF of wiring on
dip and 63.9 fF on din, and the 7.4 fF between them gave the extracted comparator an offset of
several millivolts, so it decided the same way at +1 and -1 mV at ss_1v08_0c. The pair is now 16
fingers of 0.675 um a side in four-finger quarters, and the core is mirror-symmetric, which
brought dip and din to 17.0 and 17.2 fF.

Latch outputs unbalanced by the clock strap
-------------------------------------------

With dip and din balanced to 0.3 fF the extracted comparator still decided high at both +1 and
-1 mV at ss_1v08_0c. outp and outn differed by 1.5 fF, because the clock's Metal4 ran beside outn
only. Runs by hand of the bench with each net's extracted capacitors removed showed outp and outn
to be the cause. outp's Metal4 now runs on as far as outn's and the clock crosses over the top on
Metal5. Routing the clock up the centre line instead put 0.12 fF more on din than on dip, which
failed again. The bias capacitor's plate over one din row and a vref strap near outn each moved
the balance by a tenth of a femtofarad, so both were placed to keep it.

Trim code found on another die
------------------------------

model_agreement read 2 to 4 LSB at every corner once dc16 trimmed two mismatch draws a corner,
with the converter below the model at every input. ngspice draws each device's mismatch in the
order in which it reads the netlist, and the comparator was read after three rppd, two cap_cmim
and eight kit cells in the trim deck but after the samplers, both arrays and every driver in the
converter deck. One seed therefore gave the trim and the conversions two different comparators,
and dc16 converted with a code found on the other one. The comparator is now the first device read
in the trim deck, in chows_core and in the convert deck, and tests/test_one_die.py compares every
drawn parameter of its kit devices in the two decks. With that, dc16 at tt_1v20_27c (two draws,
`signoff sim` by hand, extracted comparator) read model_agreement of 1 LSB and channel offsets of
-0.216 and +0.216 mV.

Device names cut short by show
------------------------------

The first one-die test found none of the comparator's devices in ngspice's answer, because show
prints a device name cut to about twenty characters in its table (n.xdut.xbias_resistor for
n.xdut.xbias_resistor.nr1). The test now has ngspice echo each full name before its show command
and reads the values under that name.

Channel offset held at typical alone
------------------------------------

The first whole run with the channel_offset row judged it at tt_1v20_27c only, because a row with
samples and no corners list is held at the typical corner. dc16 had printed the channel offset at
ss_1v08_0c and ff_1v32_85c in the same run, but no row read it there. The row now lists the three
corners, as dc_linearity does.

Residual offset of one die in the 7 to 8 carry
----------------------------------------------

Once the comparator was read first in the trim deck, the 20 draws of the trim bench at each corner
were other dies, and one of them (ff_1v32_85c, sample 6, extracted) had an offset before trim of
8.18 mV. The search kept code 39 (magnitude 7), which flipped at -1.63 mV in production, while code
40 flipped at +1.84 mV, and code 39 held at 1.32 V and 85 C flipped at -2.71 mV against the 1.5 mV
limit. The gap is the carry that worst_residual already bounds at 2.7 to 3.9 mV, so the earlier 20
draws had met the row only by where they fell. No fix is in yet. The mend is the trim of like unit
tiles with short tail nodes, and residual_offset stays in signoff/pending until then.

Operating point at time zero with the inputs at full scale
----------------------------------------------------------

The whole converter started at time zero in track, with the supplies up, found no operating point
at ss_1v08_0c for inputs at either end of the range, while typical and fast converged. By-hand
decks made from the power_up deck of the whole run at 44e174d (extracted comparator) found none for
-0.9, -0.84, +0.84 and +0.9 V with the controller in Icarus, and with the control lines held by
sources they found one at +0.9 V only through ngspice's transient fallback. At DC the boost
capacitor holds no defined charge, so the switch gate sits near VDD, and for an input within a
threshold of VDD the switch is off and the top plate has no DC path. The sampler's boost nodes and
the comparator's latch were then left to leakage below ngspice's gmin, and gmin stepping and source
stepping failed. A 1 GΩ resistor on the top plates or on the latch nodes let the same decks
converge, which points at nodes without a DC path rather than at one device.

A 0.15 µm PMOS beside the switch, its gate on the inverted clock, gave the top plate a path over
the whole range and brought 20 of 21 starts to a direct operating point, but +0.9 V at ss_1v08_0c
still failed. Started in hold instead, the converter failed at every input, because the top plate
then floats. The sampler now holds while RST_N is low, through a NAND of CLKS and RST_N at the head
of its clock buffer, and a 0.15 by 2 µm PMOS holds its top plate at a fixed level in reset (VREF,
section First decision after reset with the top plates at VDD). Every node of the sampler is then
driven, and the same decks, with the top plates held at VREF, found the operating point at once at
the three corners for -0.9, -0.84, -0.5, 0, +0.5, +0.84 and +0.9 V. The start bench holds it at
every corner, and the planted fault sampler_top_plate_floating, which leaves the PMOS out, failed
that bench at all three in a by-hand `signoff sim` run.

Sampler stress bench started with RST_N high
--------------------------------------------

Once the samplers took RST_N, the sampler_stress bench tied it high and started in hold, where
the top plate has no DC path. The whole run at 3dc436a noted that the bench's operating point at
ss_1v08_0c came only from ngspice's transient fallback, which it had found directly before. The
bench now starts in reset, as the macro does, releases RST_N at 2 ns, and holds the gate voltages
of the three new devices as well. It finds its operating point directly at the three corners and
the six crossings (by-hand `signoff sim` runs), and its figures did not move.

First decision after reset with the top plates at VDD
-----------------------------------------------------

The first reset state held the top plates at VDD. The start bench met its row at the three corners
in the whole run at 3dc436a, but at the crossing ss_1v32_0c (by-hand `signoff sim` of
crossings/crossings.toml) the start at -0.9 V read 512, 0 and 0. With both comparator inputs at
1.32 V in reset, the input pair had charged the tail to 1.18 V, and nothing discharges it before
the first decision. The foot then pulled the tail down through the tail device while its bias
dipped from 0.41 to 0.30 V, din fell only to 0.78 V within the 3.1 ns high phase, neither latch
output rose, and the set-reset latch kept the polarity of its operating point. The second decision
started from a tail at 0.79 V and resolved in under 1 ns. The PMOS now holds the top plates at
VREF, 0.9 V, and the start then passed at all six crossings. In conversion the device's gate sits
at VDD, above both of its ends, by at least 0.27 V at ff_1v32_85c, where leakage matters most.

Planted fault patch against an edited comment
---------------------------------------------

The whole run at 7091dee ended with exit 2, because the patch of the planted fault
sampler_top_plate_floating no longer applied. That commit had reworded the comment above the reset
PMOS, which the patch removes with its comment, and no whole run had been made for it on the
grounds that it changed only comments. A patch's context is part of the product it guards, so the
patch was made again from the tree, and every patch of tests/faults was applied to the tree with
``git apply --check`` before the next whole run.

The whole run at 3d17fd5 ended with exit 2 the same way. The patch of short_trim_foot was made
before the keepers' comments beside the trim foot were reworded, and its three lines of trailing
context no longer matched. ``git apply --check`` had passed on it before the rewording, and was not
run again. The sign-off applies a fault with ``patch -p1``, so every patch is now checked with
``patch -p1 --dry-run`` on a copy of the tree, after the last edit of the files it touches.

Trim segments with a tail each
------------------------------

Drawn as segments, each with one tail device, the trim's tail nodes carried 4.7, 20.8, 27.7, 20.9
and 22.6 fF of extracted wiring for segments 0 to 4, from 4.7 fF a unit down to 1.4 fF, because
segments 1 to 3 joined their halves across the tail rows on Metal4. A small segment's node took
longer to fall in each decision, so its units steered current later: at ss_1v08_0c the segments
moved the flip point by 0.62 to 1.21 mV a unit, and the 7 to 8 and 15 to 16 carries were 2.97 and
4.09 mV (whole run at d9aca1a). The trim is now 31 like tiles. A tile is one 2.4 µm tail finger
in a row of its own under the pair rows, with its p and n units stacked above it, and its tail
node is one Metal3 riser of about 8 µm; a segment is 2^k tiles joined only by its gate lines. The
tile nodes carry 2.2 to 3.8 fF each. In by-hand ``signoff sim`` runs of trim_range (extracted, no
mismatch) the largest step fell to 1.67, 1.74 and 1.71 mV at tt_1v20_27c, ss_1v08_0c and
ff_1v32_85c, and segments 1 to 4 moved the flip point by 1.01 to 1.06 mV a unit at ss_1v08_0c.

Trim foot beside a gate line
----------------------------

The first tile drawing joined the two halves of the trim foot by a Metal4 track over the foot
row, 0.55 µm from segment 4's n gate track, which put 5.0 fF between trim foot and gate_n4 and
0.3 fF on gate_p4, and its segment 0 rose beside its own end tile, 1.3 fF on its p gates against
0.1 fF on its n gates. The trim foot falls at the start of every decision and kicked one side of
those segments, and the decision at ss_1v08_0c took 2.006 ns against the 2 ns limit (decision
bench, by hand, extracted). The tiles' source strap now crosses under the pair instead, and each
segment's two risers lie alike between the tile risers, which brought it to 1.966 ns, and to
1.669 ns at the worst of the six crossings.

End tiles of the trim rows
--------------------------

With the tiles, segment 0 still moves the flip point by only 0.62 to 0.76 mV at ss_1v08_0c against
about 1.05 mV a unit for the others, so the 7 to 8 and 15 to 16 carries remain the largest steps.
Each tile riser couples about 1.3 fF to the next cell's, which falls alike and does not load it,
but segment 0's tile sits at the outer end of the left row, where that coupling goes to nodes that
stand still. With its segment set, that tile steered 0.19 fC between its units in the first 1.6 ns
of a decision, against 0.27 fC for a set tile of segment 4, from about the same tail charge
(decision deck with its currents saved, by hand, extracted, ss_1v08_0c). Halving every tile node's
extracted capacitance raised segment 0 to 0.83 and 1.00 mV. A drawing that gave both outer ends to
segment 3 and moved segments 0 and 1 inside brought segment 0 to 1.01 mV, but segment 3 fell to
0.96 mV a unit while segment 4 read 1.07 mV a unit, and the 15 to 16 carry rose to 2.02 mV
(trim_range at ss_1v08_0c, by hand). That drawing was not kept. The strength a unit of a set
segment grows with the segment, which like units do not remove, so the next attempt is the
sub-binary weights of the plan.

Whole run over the CI limit
---------------------------

The whole `.ci/run` of a788fd6 took 7,414 s on this machine, and the project's CI, which stops at
7,200 s, ended it during the planted faults. The tiled trim had raised the CPU time of the trim,
trim_range and model benches by 6 to 43 %. Each planted fault runs its benches one at a time, so
the model bench's three samples under small_boost_capacitor (2,411 s) and trim_range's three
corners under short_trim_foot (2,287 s) set the length of that stage. The benches of the comparator and of
single blocks now solve with ngspice's KLU sparse solver and integrate with the trapezoidal rule in
place of Gear's. By hand, on the tree of 6282fbe, the trim bench at ss_1v08_0c sample 1 took 215
CPU s in place of 314 with the same code, flip points and residual, and trim_range took 7.5 and 8.8
CPU minutes in place of 10.6 and 12.6 at tt_1v20_27c and ss_1v08_0c. Gear's method had been chosen
with the first benches and no run had asked for it.

The first whole run with both changes everywhere (6282fbe) failed twice. ngspice does not run
.noise with KLU, so the model bench stopped at its noise deck, which now keeps the default solver.
The dc16 conversion of tt_1v20_27c sample 1 stopped on too small a time step at the bench supply's
branch, 1.49 us into the run. By hand, that deck ran through with the trapezoidal rule and the
default solver (689 CPU s) and with Gear's method and KLU (765 CPU s), so the next whole run
(e05c95b) gave the decks of the whole converter Gear's method with KLU. There the start bench at
ss_1v08_0c stopped the same way, 0.26 us into its positive start. KLU is the common part of both
failures, so the decks of the whole converter (convert, dc16, gates, start and power_up) are back
to Gear's method and the default solver, with which every earlier whole run had passed. KLU and the
trapezoidal rule stay on the benches of the comparator and of single blocks, which ran through in
both whole runs.

Held code drifting with the common mode
---------------------------------------

With the input pair in 16 fingers of 0.675 by 0.3 µm, full trim moved the flip point 2.69 mV further
at a common mode of 0.573 V than at 0.600 V (code 31, ss_1v08_0c, by hand, extracted, no mismatch),
and a code trimmed at 0.600 V drifted with it. Flip points of codes 0, 31 and 63 at both common
modes were taken on schematic variants of the pair at ss_1v08_0c (by hand, no mismatch). The change
of full trim between the common modes was 1.75 and 1.34 mV as drawn, 2.69 and 2.50 mV with 0.25 µm
gates, 1.72 and 1.28 mV with 0.4 µm gates of the same width, 0.75 and 0.81 mV for 14.4 by 0.4 µm,
and 0.00 and 0.72 mV for 16 by 0.3 µm. A tail at half the current density (fingers of 4 µm with a 4
µm diode) left it at 1.56 and 1.31 mV, so the tail's saturation margin is not the main cause. The
pair is now 16 fingers of 1 by 0.3 µm, which keeps the drawing's x coordinates and adds 0.325 µm to
each finger. The wider pair has more gm against the same trim current, so dV rose from 105 to 128 mV
to keep the span above 31 mV. The taps' bars changed length with it, and level_high's riser now
reaches its Metal4 track whatever the bar length.

By hand on the extracted block, full trim changed by 0.72, 0.91 and 0.59 mV between the common modes
at tt_1v20_27c, ss_1v08_0c and ff_1v32_85c, the input tail changed 3.21 % relative to the trim foot
at ss_1v08_0c against 4.65 % (comparator_tail), and the decision at ss_1v08_0c took 1.972 ns against
1.966 ns. trim_range read worst_residual at 1.539, 1.784 and 1.924 mV, as did the whole run at
f44cb9f, against 1.852, 2.559 and 1.612 mV in the whole run of 3c3bfed, so the row still misses. The
largest step is still the 7 to 8 carry, 1.67 mV at tt_1v20_27c, and the drift left at ss_1v08_0c and
ff_1v32_85c is that of code 31 at 0.573 V.

Flip points that depend on the decision's place
-----------------------------------------------

The trim benches bisect with one decision a step, read at whatever place in the conversion comes
next. In the trim_range run at ff_1v32_85c on the schematic with the wider pair and a dV of 121 mV,
the production search gave code 63 a flip point of +30.86 mV. There, the second decision of a
conversion said 0 at +30.84 mV, while seven decisions before it had said 1 at +29.34 mV. With the
input held and twenty decisions read (schematic, ff, 1.2 V and 27 C, code 63), the first decision
after the clock gate's six idle cycles said 1 from +29.3 mV, the second and third said 0 up to +30.2
mV, and the fourth to tenth turned between +29.6 and +30.2 mV. Code 31 gave the mirror of this. A
flip point at full trim can therefore be off by about 1 mV, as can the steps, drifts and residuals
taken from such points. A ladder of a tenth of the resistance and a bias diode four times as wide on
a quarter of the resistor both left the first decision apart from the rest. trim_range now reads
the ends of the span at the polarity decision alone and everything else at the nine decisions after
it, and the cause is mended by the keepers of the next section.

Polarity decision after the idle cycles
---------------------------------------

On the extracted block, read at the polarity decision alone, the trim spanned 28.59, 27.55 and 28.45
mV at tt_1v20_27c, ss_1v08_0c and ff_1v32_85c and 25.91 mV at the crossing ss_1v08_85c, against
31.32 to 31.96 mV for the nine decisions after it, and at full trim it flipped 3.49 to 5.88 mV from
them (trim_range by hand at 4f5735b, no mismatch). Production trims on that decision. The clock gate
stops the comparator for six bit cycles before it, and through them every tail node floats up from
the precharged dip and din. Before the polarity decision at code 63 and ss_1v08_85c the pair's tail
stood at 419 mV and a tile's at 452 mV, against 330 and 344 mV before the later decisions, and the
tail bias at 371 mV against 363 to 406 mV, which each decision pumps up (probe deck by hand,
extracted). The tiles then started later against the pair and gave less trim.

Three kinds of change were simulated by hand on the extracted netlist, reading code 31 at both
places at ss_1v08_85c. Clocking the comparator in every bit cycle brought the polarity decision within about
1 % of the others, but the comparator then evaluates up to the sampling instant, and the charge
that its pair holds in inversion is sampled with the input. The convert bench at tt_1v20_27c read
codes 20 to 1003 against 25 to 998, a gain error of 2.96 % against about 2.0 %, which the model's
block runs do not carry, and the decision bench's power rose by 44 µW. Clocking it in every cycle
but the one that ends at the sampling instant left the polarity decision 9.3 % weaker. A keeper
across each foot, an NMOS on the tail bias that holds a small current through the pair or the tiles
in the low phase, settles every tail node within each low phase. A keeper of 8 µm on the pair's foot
alone made the polarity decision 39 % weaker, and 8 µm on the tiles' foot alone 12 % stronger. With
both, the gap was 5.6 % for 8 and 8 µm and 3.7 % for 16 and 8 µm. What remains follows the drift of
the bias and of the level taps over the conversion: with 16 and 8 µm, a bias capacitor ten times as
large left 1.8 % and tap capacitors ten times as large 0.6 %, at an area that the block does not
have.

The comparator now has keepers of 8 µm on the pair's foot and 4 µm on the tiles' foot, drawn at the
right end of both tail rows and at the left of the foot row inside the block's outline, with DRC and
LVS clean. They draw about 33 µA in each low phase at typical, where the decision bench's idle
current rose from 8.3 to 41.4 µA. By hand on the extracted block
(signoff sim of trim_range, no mismatch), the polarity decision spans 34.01, 32.30 and 35.43 mV at
the three corners and 32.23 mV at ss_1v08_85c, 1.4 to 2.9 % less than the later decisions, and
flips 0.59 to 0.96 mV from them at full trim. The tails now start each decision lower, and the
decision bench, which then clocked the comparator in every cycle, read 1.569 ns at ss_1v08_0c
against 1.974 ns. That bench now opens the gate for ten cycles in sixteen, as the controller does,
and the polarity decision after the idle cycles is its slowest, 1.686 ns there (by hand,
extracted). A step of the trim is 3 to 13 % larger, and
the held code's drift at ff_1v32_85c grew from 1.07 to 1.21 mV, so worst_residual there reads 2.08
mV against 1.94 mV at 4f5735b.
