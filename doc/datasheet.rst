Chows datasheet
===============

Chows is a 10-bit, 10 MS/s differential successive-approximation ADC, built as a hard macro for
the receive channel of a wearable ultrasound patch on IHP SG13G2 with 1.2 V sg13_lv devices. Full
scale is 1.8 Vpp differential with VREF = 0.9 V, so 1 LSB is 1.758 mV. The inputs are sampled by
bootstrapped switches on the top plates of two binary-weighted cap_cmim arrays of 512 unit
capacitors each (3.24 pF a side). A polarity decision comes first, four fast binary window cycles
then switch only the p or the n array, and five monotonic cycles finish the code. The window
cycles never switch the midscale MSB transition, which removes its glitch without calibration. A
double-tail dynamic comparator makes all ten decisions, and a 6-bit trim pair beside its input
pair cancels its offset under a production procedure. A SystemVerilog controller, synthesised to
the kit's standard cells, sequences the conversion and encodes the output code.

Block diagram
-------------

::

    VINP ─[sampler]──┬── top_p ──[cdac p]── bottom plates ──[drivers p]──┐
                     │                                                    │
                     └──────────[comparator + trim]── dec ──[controller]──┤── DOUT, DRDY
                     ┌──────────┘      ▲ comp_clk              ▲ CLKB, CLKS, RST_N
    VINN ─[sampler]──┴── top_n ──[cdac n]── bottom plates ──[drivers n]──┘
                                     TRIM[5:0], VREF ──┘     VREF feeds the drivers' last stage

Each sampler is one bootstrapped NMOS switch with its 256 fF boost capacitor and clock buffer.
While RST_N is low the sampler holds, and a 0.15 by 2 µm PMOS holds its top plate at VREF.
Each array holds window capacitors of 256, 128, 64 and 32 units, each split into equal halves a
and b, then LSB capacitors of 16, 8, 4, 2 and 1 units and a dummy unit. The bottom-plate drivers
are inverter chains whose last stage runs between VREF and VSS. The comparator's trim pair is
an auxiliary differential pair whose gate levels come from a resistor divider on VREF.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
   * - VREF
     - input
     - 0.9 V reference for the bottom plates, the trim divider and the comparator's tail bias
   * - VINP, VINN
     - input
     - analog inputs about a 0.6 V common mode
   * - CLKS
     - input
     - sample clock, high while the samplers track, its falling edge is the sampling instant
   * - CLKB
     - input
     - bit clock, one comparator decision a cycle
   * - RST_N
     - input
     - asynchronous reset, active low, of the controller and the samplers
   * - TRIM5 to TRIM0
     - input
     - comparator offset trim, static (see Offset trim)
   * - DOUT9 to DOUT0
     - output
     - offset-binary output code, DOUT9 first decided
   * - DRDY
     - output
     - high for one bit cycle when a new code is on DOUT

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Parameter
     - Min
     - Typ
     - Max
     - Notes
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
     -
   * - Reference VREF
     -
     - 0.9 V
     -
     - source impedance at most 50 Ω
   * - Input common mode
     -
     - 0.6 V
     -
     - each input swings 0.9 Vpp about it
   * - Differential input
     - −0.9 V
     -
     - +0.9 V
     - less the gain error (see Gain error)
   * - Input source impedance
     -
     -
     - 100 Ω
     -
   * - CLKB frequency
     -
     - 160 MHz
     -
     - 50 % duty
   * - CLKS frequency
     -
     - 10 MHz
     -
     - high for 4 CLKB cycles (25 ns)

The benches feed VREF through a 50 Ω rppd resistor, the inputs through 100 Ω rppd resistors, and
every clock and digital input from a kit buffer with 100 ps edges on a supply equal to VDD. CLKS
must change on a falling edge of CLKB. The converter was simulated at a common mode of 0.6 V
only.

Conversion
----------

Sequence
~~~~~~~~

Each conversion takes 16 bit cycles. While CLKS is high the samplers track, and the drivers hold
the window halves a at VREF, the window halves b at VSS and the LSB capacitors at VREF. The
falling edge of CLKS samples the input. The comparator then decides on the next ten rising
edges of CLKB, and each decision is captured on the falling edge that follows it.

1. Polarity. The first decision needs no switching and gives the sign.
2. Window cycles, weights 256, 128, 64 and 32. Each test steps half a of the window capacitor
   down in the array that the polarity picked (the p array for a positive input) and steps half b
   of the same weight up in the other array. The differential step is the full weight, and the
   common mode stays where it was sampled. Where the next decision shows that the residue has
   crossed zero, both halves are restored together with the next test.
3. Monotonic cycles, weights 16, 8, 4, 2 and 1. The side that is known to be higher steps one LSB
   capacitor down. The first of them needs no decision, because the window cycles leave the
   residue between 0 and 32 units of the known sign.

DOUT is the ten decisions in order, DOUT9 being the polarity. For a negative input every later
decision is the complement of the magnitude bit, which is exactly the offset-binary code 511 − M.
Code 512 is the first code above 0 V. The common mode at the comparator stays at the sampled
0.6 V through the polarity and window decisions and falls by up to 27 mV in the monotonic cycles.

.. list-table:: Worked examples (ideal converter)
   :header-rows: 1

   * - Input
     - Polarity
     - Window decisions
     - Monotonic decisions
     - DOUT
   * - +0.300 V
     - 1
     - 0101
     - 01010
     - 682
   * - −0.300 V
     - 0
     - 1010
     - 10101
     - 341
   * - −0.001 V
     - 0
     - 1111
     - 11111
     - 511
   * - +0.449 V
     - 1
     - 0111
     - 11111
     - 767

The controller's self-checking Icarus bench converts these four inputs and every code at its
centre against a behavioural converter.

Timing
~~~~~~

Times are taken from the sampling instant, the falling edge of CLKS, which falls on a falling edge
of CLKB.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - CLKB edge
     - Time
   * - decision k (k = 1 to 10)
     - rising edge k
     - (k − 0.5) × 6.25 ns
   * - decision k captured, DAC updated
     - falling edge k
     - k × 6.25 ns
   * - DOUT loads
     - rising edge 11
     - 65.625 ns
   * - DRDY rises
     - falling edge 11
     - 68.75 ns
   * - DRDY falls, CLKS rises for the next track phase
     - falling edge 12
     - 75 ns
   * - next sampling instant
     - falling edge 16
     - 100 ns

DOUT changes only on a rising edge of CLKB and is stable from the rise of DRDY for the next 15 bit
cycles, so it should be read on or after the rise of DRDY. Each output follows its clock edge by
the controller's clock-to-output delay, for which the timing plan allows 1.0 ns at the slow
corner. The analog benches delay the outputs of the RTL controller by that 1.0 ns and read DOUT
0.5 ns after DRDY rises.

Offset trim
-----------

Coding
~~~~~~

The trim pair has five binary segments of 1, 2, 4, 8 and 16 units on each side, each unit a
0.3 x 0.6 µm device at W/L 0.5, a 107th of the input pair's W/L. The units are drawn as 31
like tiles, each a 2.4 µm tail finger with one unit on each side on a tail node of its own, and
segment k is 2^k tiles. All tails share one clocked foot, across which a keeper on the tail bias
holds about 0.3 µA a tile in the low phase. A divider on VREF sets three
levels, 0.664, 0.600 and 0.536 V, each decoupled by 0.6 pF, and draws about 3 µA. Both gates of a
segment whose bit is 0 sit at the middle level. A segment whose bit is 1 has one gate at the upper
level and the other at the lower level, in the order that TRIM5 picks, so each step is the 128 mV
level difference times a ratio of like devices.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - TRIM5
     - TRIM[4:0]
     - Effect on the flip point (the differential input at which decisions turn from 0 to 1)
   * - 0 or 1
     - 0
     - none, so codes 0 and 32 both mean no trim
   * - 0
     - M = 1 to 31
     - lowered by about M steps
   * - 1
     - M = 1 to 31
     - raised by about M steps

TRIM5 = 1 therefore cancels an offset that makes the comparator answer 1 at zero input. The pins
must be held static while converting. After a change of TRIM the level taps must settle for 60 ns
of clocked conversions before a decision is read. Setting the largest segment pulled the upper and
lower levels 5 mV together, and 50 ns later they were back within 0.2 mV of their clocked pattern
(comparator schematic at tt_1v20_27c, one run by hand of the trim bench's deck).

Production procedure
~~~~~~~~~~~~~~~~~~~~

The trim is set once in production at 1.2 V and 27 C, with both inputs at the 0.600 V common mode.

1. The sign is taken from a majority of sixteen decisions at zero trim.
2. The five magnitude bits are searched from the top by a majority of sixteen decisions a bit. A
   bit is kept while the comparator still answers as it did at zero trim, and a tie of 8 to 8
   counts as a flip, which clears the bit.
3. The search stops at the largest code that does not flip the comparator, which can leave a
   whole step. The flip points of that code and of the next one up are therefore measured by
   bisection to 0.05 mV, one decision a point, and the code whose flip point lies nearer zero is
   kept.

A majority of sixteen is settled once nine decisions answer one way, or eight the other, because
a tie counts as a flip. The procedure therefore asks one decision at a time and stops there, which
gives exactly the verdict of all sixteen. Away from a flip point the sign and each kept bit take
nine decisions and each cleared bit eight, so a search takes 48 to 54 decisions in place of 96,
and up to 96 only where noise splits the decisions. Each bisection takes two decisions for the
ends of its ±1.95 mV bracket and seven halvings to 0.05 mV. A production trim with both
bisections therefore takes about 70 decisions (66 to 77 over the 60 draws of the trim bench in
the whole run, extracted comparator). Through DOUT9 at 10 MS/s each decision is one conversion of
100 ns, so the decisions take about 7 µs, against 11.4 µs for 114 decisions with the full
majorities. The tester's own time to set each input and code comes on top.

The code is then held on the TRIM pins over the whole supply and temperature range. The
residual offset is the worse of the held code's flip points at common modes of 0.600 and
0.573 V, which bracket the comparator's common mode during a conversion. The procedure is Python
product code, and ``make trim CORNER=ss_1v08_0c SEED=7`` runs it on the extracted comparator at a
corner and prints the offset before trim, the chosen code and the residual. On the macro, each
decision that the procedure reads is the polarity decision of one conversion, which DOUT9
carries. The procedure has been run only on the comparator's own bench, not through DOUT9 of the
whole macro.

Residual and channel offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The beamformer sums channels, so the offset that they share is that of the trimmed converter at
its pins. dc16 trims each draw's comparator by the production procedure, converts the sixteen DC
inputs with that code on the same die, and prints channel_offset_mv, the input at which the
best-fit line of the sixteen codes crosses code 511.5. A row of the project's own holds it within
±1.5 mV at every corner. The sampler's switch adds about 13 µV of mismatch on the 3.2 pF array,
so the channel offset follows the comparator's held flip points at 0.600 and 0.573 V, which dc16
prints beside it. On the six draws it lay within 0.42 mV of the nearer of them.

.. list-table:: Offsets after trim (whole run at 3d17fd5)
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_85c
     - Source
   * - residual_offset, 20 draws
     - 0.036 to 0.645 mV
     - 0.076 to 1.000 mV
     - 0.046 to 0.929 mV
     - extracted
   * - channel_offset_mv, two draws
     - 0.000 and 0.000 mV
     - -0.431 and -0.323 mV
     - -0.645 and -0.108 mV
     - schematic, extracted comparator
   * - trim codes of those draws
     - 1 and 32
     - 2 and 32
     - 1 and 32
     - schematic, extracted comparator

A code that moves by one at one of the sixteen inputs moves the fit's crossing by about 0.11 mV,
so the figures fall on a few values.

Trim characteristic
~~~~~~~~~~~~~~~~~~~

The trim_range bench measures, on the extracted comparator without mismatch, the flip points of
codes 0, 31 and 63 at the polarity decision alone, the first decision of each conversion and the
one that production trims on, and at the nine decisions after it. At those nine it also measures
magnitudes 1, 2, 3, 4, 7, 8, 15, 16 and 31 with TRIM5 at 0 and at 1, full trim at 0.573 V and full
trim at 1.2 V and 27 C, by the procedure's bisection with one decision a point. From these it gives
the smaller span at the polarity decision (polarity_range_mv, a row of the project's own), the
smaller span at either place (range_mv, the trim_range row), the largest step among the carries,
and worst_residual_mv, half the largest gap between the flip points of adjacent codes plus the
drift of a code set at 1.2 V and 27 C and held at the corner. That bounds the residual of every
offset within the range, not only of the drawn seeds. At full trim the polarity decision flips 0.59
to 0.96 mV from the nine later decisions, and a flip point read at it carries that error.

.. list-table:: trim_range (whole run at 6291469, and ss_1v08_85c by hand, extracted, no mismatch)
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_85c
     - ss_1v08_85c
   * - smaller span, polarity decision
     - 34.01 mV
     - 32.30 mV
     - 35.43 mV
     - 32.23 mV
   * - smaller span, later decisions
     - 34.50 mV
     - 32.82 mV
     - 36.09 mV
     - 33.19 mV
   * - full trim, polarity decision against the later ones
     - 0.59 mV
     - 0.59 mV
     - 0.73 mV
     - 0.96 mV
   * - mean step
     - 1.11 mV
     - 1.06 mV
     - 1.17 mV
     - 1.07 mV
   * - largest step, at the 15 to 16 carry
     - 1.57 mV
     - 1.57 mV
     - 1.74 mV
     - 1.57 mV
   * - full-trim shift change, 0.600 to 0.573 V
     - 0.56 mV
     - 1.16 mV
     - 0.56 mV
     - 0.88 mV
   * - drift of the held code
     - 0.48 mV
     - 0.54 mV
     - 1.21 mV
     - 0.76 mV
   * - worst_residual
     - 1.27 mV
     - 1.34 mV
     - 2.08 mV
     - 1.54 mV
   * - CPU time of the run
     - 11.56 min
     - 12.75 min
     - 12.31 min
     - 12.50 min

The ss_1v08_85c column is the crossing that make crossings runs for trim_range. The other five
crossings span 32.84 to 36.19 mV at the polarity decision (Crossings, section Results). A keeper across each
foot holds every tail node at a level of its own in the low phase, so that the polarity decision,
which follows the clock gate's six idle cycles, starts as the later decisions do. Without the
keepers its span was 25.91 to 28.59 mV (Design failures, section Polarity decision after the idle
cycles). At ss_1v08_0c segments 1 to 4 shift the flip point by 0.94 to 1.09 mV a unit, and segment
0, whose tile ends the left row, by 0.83 and 1.01 mV for the two signs, so the carries into
magnitudes 8 and 16 are the largest steps, 1.50 to 1.57 mV there (Design failures, sections Trim
segments with a tail each and End tiles of the trim rows). worst_residual is a row of the project's
own and is missed at ff_1v32_85c, where full trim held at 0.573 V lies 1.21 mV from its production
flip point.

Gain error
----------

Every DAC step reaches the comparator scaled by Ctot/(Ctot + Cp), where Ctot is the array's 512
units and Cp is the top-plate parasitic of the comparator and trim gates, the sampler's junctions
and the top-plate wiring. The sampled input is not scaled, so the gain from input to code is
(Ctot + Cp)/Ctot and the differential full scale shrinks to ±0.9 V × Ctot/(Ctot + Cp). The macro
does not correct it.

The dc16 bench measures the gain error as the slope of the best-fit line through the sixteen DC
codes against the ideal slope of 1/LSB. The whole run at 3d17fd5 gave +2.02 %, +1.91 to +1.93 %
and +2.15 to +2.17 % at tt_1v20_27c, ss_1v08_0c and ff_1v32_85c over two mismatch draws a corner
(schematic with the extracted comparator). Read as Cp alone, these put Cp at 63 to 68 fF a side,
1.9 to 2.2 % of Ctot and within the 3 % of the design budget, and the full scale at ±0.881 to
±0.883 V, against 106 to 123 fF with the first drawing of the comparator. The input pair's
fingers of 1 µm added about 6 fF a side to the 0.675 µm fingers' Cp. The ±0.84 V test
inputs stay inside the full scale. The model takes Cp from its own block run at each corner.

Error-and-noise model
---------------------

SNDR, DNL and missing codes come from a Python model of the converter (chows/model.py) that
follows the conversion decision by decision. Each DAC instance draws every unit capacitor of both
arrays from the unit mismatch. Every bottom-plate move reaches its top plate scaled by the
capacitor over the array plus Cp, which carries the gain error. The window tests move half a of
the polarity's array and half b of the other, and the monotonic steps move the higher side. The
comparator's threshold follows its flip points at 0.600 and 0.573 V common mode with the
production code held at the corner, interpolated in the common mode that each decision sees. A
share of each step that has not settled is subtracted at the next decision. The sampled tone
carries the sampler's harmonics and kT/C of the array and Cp, and each decision carries the
comparator's noise. ngspice devices are silent in transient, so the comparator's noise is an
estimate from .noise, weighted by the comparator's integration time.

Every block figure comes from a simulation that the model bench makes at the corner and sample,
and ``make model FIN=4.9e6`` runs it. The tone is coherent at −0.5 dBFS of the actual full scale,
4,096 samples at 10 MS/s. DNL and INL come from the transition levels of each instance against
its end-point line.

.. list-table:: Block figures of the model bench (whole run at 3d17fd5, three samples a corner)
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_0c
     - Bench
   * - unit capacitor sigma
     - 0.46 to 0.52 %
     - 0.46 to 0.52 %
     - 256 cap_cmim units, AC current
   * - array on one top plate
     - 3,235 to 3,237 fF
     - 3,542 to 3,543 fF
     - cdac measured by AC
   * - Cp on one top plate
     - 62.3 to 64.5 fF
     - 64.9 to 67.2 fF
     - window step of the core with the extracted comparator
   * - comparator noise
     - 0.153 to 0.158 mV rms
     - 0.145 to 0.148 mV rms
     - .noise of the extracted comparator
   * - DAC settling time constant
     - 0.144 to 0.148 ns
     - 0.175 to 0.181 ns
     - window step of 256 units through the drivers
   * - sampler alone, SNDR at 4.9 MHz
     - 96.7 to 98.2 dB
     - 86.6 to 87.9 dB
     - both samplers on the core, 32 coherent samples
   * - worst SNDR over 200 instances
     - 60.46 to 60.57 dB
     - 60.54 to 60.64 dB
     - model
   * - worst DNL over 200 instances
     - 0.348 to 0.372 LSB
     - 0.349 to 0.414 LSB
     - model

The ss_1v08_0c DNL is printed by the same runs but not held, because the dnl row draws its
samples at the typical corner. The dc16 bench runs the same model without array mismatch or noise
on the sixteen DC inputs with the corner's Cp, settling, held trim code and flip points, and it
reads within 1 LSB of the trimmed transistors on both draws at every corner (whole run). The
flip points are those of the comparator that converts, because the comparator is the first
device read in the trim deck and in the converter deck, so one seed draws one die in both. A planted sampler fault, its boost capacitor drawn
4 µm square, takes the model's SNDR at ss_1v08_0c to 15.0 to 15.7 dB (whole run).

Late decisions
~~~~~~~~~~~~~~

An input too small to regenerate within the 3.125 ns high phase leaves the comparator's set-reset
latch holding the previous decision. benches/regeneration.sp measures the decision time at 1, 0.1
and 0.01 mV beyond the comparator's own flip point at both common modes, with the macro's clock
gate and load, and fits the regeneration time constant from the delay against the logarithm of the
input. The input below which a decision is not resolved within the high phase follows from it. The
model holds the previous decision of the same conversion (for the polarity decision, the last one
of the conversion before) wherever the input beyond the flip point is smaller than that level, and
the model bench runs the regeneration deck at its corner and sample.

.. list-table:: Regeneration and held decisions (whole run at 3d17fd5, model bench, extracted comparator)
   :header-rows: 1

   * - Figure
     - tt_1v20_27c, three draws
     - ss_1v08_0c, three draws
   * - regeneration time constant
     - 43.2 to 44.0 ps
     - 123.8 to 131.9 ps
   * - input not resolved within the high phase
     - below 1e-18 µV
     - below 0.0015 to 0.0057 µV
   * - decisions held in the SNDR record
     - none
     - 0.00001 to 0.00009 %
   * - worst SNDR over 200 instances
     - 60.46 to 60.57 dB
     - 60.54 to 60.64 dB

At typical every input is resolved. At ss_1v08_0c inputs within about 0.006 µV of the flip point
are left unresolved, and at most about one decision in a million is then held, which the SNDR does
not show. The regeneration deck clocks the comparator in every cycle, so it does not time the
polarity decision after the idle cycles, which the decision bench finds 0.12 ns slower than the
later decisions at ss_1v08_0c.

Start and reset
---------------

RST_N holds the samplers as well as the controller. While it is low the first stage of each
sampler's clock buffer, a NAND of CLKS and RST_N, keeps the switch off, the boost capacitor
charges to VDD, and a 0.15 by 2 µm PMOS holds the top plate at VREF. Every node of the converter
then has one DC state, and a simulation started with RST_N low found its operating point
directly at every corner for each input tried from -0.9 to +0.9 V (Design failures, section
Operating point at time zero). The controller sets DOUT to 0, DRDY low and the drivers to the track
state, and stops the comparator clock. After RST_N rises, the samplers track while CLKS is high,
and the controller starts a conversion at the first rising edge of CLKB with CLKS high. A reset
during a conversion abandons it without a DRDY pulse.

The controller has no reset synchroniser, so RST_N must be released on a falling edge of CLKB, as
the reset test does, and never near a rising edge, where the bit counter could leave reset in
part. The flow bounds only the spread of the release to 3.0 ns. The controller's Icarus bench
shows that the conversion after a reset in any decision cycle gives its code, and no bench
converts across a reset on transistors. The converter benches hold RST_N low for the first 2 ns.

The start bench starts the converter at time zero with RST_N low and the inputs at +0.9 V and
then at -0.9 V, and converts three times. A start fails when ngspice finds its operating point
only through its transient fallback or not at all, or when any code, the first included, lies more
than 2 LSB from the settled code, and a row of the project's own allows no failed start. The row
therefore holds the first conversion after a reset at +0.9 and -0.9 V only. The power_up bench
ramps VDD, VREF and the bench supply from 0 V in 20 ns with RST_N low and the
inputs held at +0.84 V, converts three times, cuts the supplies, and ramps them again with the
inputs at -0.84 V. A row of the project's own holds the codes from the second conversion after
each ramp within 2 LSB of the settled code.

A boost capacitor that has not been charged leaves the switch gate unboosted (about 0.8 V), and
the top plates do not follow the inputs. Before the samplers took RST_N, the first conversion
after power-up read code 0 for its first input (Design failures, section First conversion after
power-up), because the capacitor charged only while CLKS was low. RST_N must be low while the
supplies come up, as in the power_up bench, which holds it for 10 ns after the ramp. The first
conversion after power-up and after every release of RST_N must be discarded. In reset the top
plates sit at VREF, and the input pair's tail settles on its keeper at 0.48 to 0.55 V (extracted,
ss_1v08_0c and tt_1v20_27c, a transient by hand), above its level in a running conversion, so the
first decision after a reset can miss its bit cycle for a small input. One mismatch draw at trim
code 4 and ss_1v08_0c, released with -58 mV at its inputs, read 512 and then 478 before the keepers
were added, when the tail stood at about 0.86 V, and no bench converts a small input across a
reset. Every converter bench runs one conversion before those that it reads and discards it.

Results
-------

The table and this section's figures come from one whole run of ``.ci/run``, both configurations,
in a clean clone with an empty HOME at the commit that made the comparator's fault patches again
after its foot keepers were added (commit 6291469). The whole run at 3d17fd5, which added the
keepers, gave the same figure on every row and stopped at the planted faults, because the patch of
short_trim_foot no longer applied. The trim, offset, gain error and model block figures in the
sections above come from those runs where they name them. The other figures
in the sections above come from the runs that they name, or from the whole run at commit aa28c48,
before the samplers took RST_N and before the tiles, where they name no other run. Figures
of the comparator and its trim come from its extracted layout, the converter figures from the
schematic with the extracted comparator in it, and the model's from the model with block figures
that the model bench simulated at the same corner. A limit is the specification's unless the row
says it is the project's own. A blank cell is a corner at which the row is not held, and a row with
mismatch draws gives the range over them.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Row
     - Limit
     - tt_1v20_27c
     - ss_1v08_0c
     - ff_1v32_85c
     - Source
   * - conversion_tt, sixteen DC inputs untrimmed, distance from the best-fit line
     - at most 2 LSB
     - 0 LSB
     - 
     - 
     - schematic, extracted comparator
   * - dc_linearity, the same after the production trim, two draws a corner
     - at most 2 LSB
     - 0 LSB
     - 0.497 LSB
     - 0.506 to 0.507 LSB
     - schematic, extracted comparator
   * - gain_error, gain error, two draws a corner
     - reported
     - 2.016 %
     - 1.905 to 1.926 %
     - 2.154 to 2.171 %
     - schematic, extracted comparator
   * - model_agreement, sixteen DC codes, model against transistors, two draws a corner
     - at most 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model and schematic
   * - channel_offset, input at which the fit crosses code 511.5, two draws a corner (own row)
     - within ±1.5 mV
     - 0.000 and 0.000 mV
     - -0.431 and -0.323 mV
     - -0.645 and -0.108 mV
     - schematic, extracted comparator
   * - gate_level_tt, kit-cell controller against RTL, three DC inputs
     - at most 1 LSB
     - 0 LSB
     - 
     - 
     - schematic, extracted comparator
   * - power, VDD with the controller
     - at most 300 µW
     - 204.0 µW
     - 
     - 
     - schematic, extracted comparator
   * - residual_offset, held code, worst of 20 seeds
     - at most 1.5 mV
     - 0.036 to 0.645 mV
     - 0.076 to 1.000 mV
     - 0.046 to 0.929 mV
     - extracted
   * - residual_offset_stretch, the same
     - at most 0.75 mV
     - 0.036 to 0.645 mV
     - 0.076 to 1.000 mV
     - 0.046 to 0.929 mV
     - extracted
   * - offset_before_trim, 20 seeds
     - reported
     - -4.279 to 6.212 mV
     - -3.103 to 5.433 mV
     - -5.170 to 7.581 mV
     - extracted
   * - trim_range, smaller span at either place
     - at least 30 mV
     - 34.01 mV
     - 32.30 mV
     - 35.43 mV
     - extracted
   * - trim_range_polarity, smaller span at the polarity decision (own row)
     - at least 30 mV
     - 34.01 mV
     - 32.30 mV
     - 35.43 mV
     - extracted
   * - worst_residual, half the largest gap plus the held code's drift (own row)
     - at most 1.5 mV
     - 1.268 mV
     - 1.336 mV
     - 2.082 mV
     - extracted
   * - decision_time, at 1 mV, the controller's gated clock and load, polarity decision after the
       idle cycles included
     - at most 2 ns
     - 1.072 ns
     - 1.686 ns
     - 0.806 ns
     - extracted
   * - dnl, worst of 200 DAC instances
     - at most 0.8 LSB
     - 0.348 to 0.372 LSB
     - 
     - 
     - model
   * - missing_codes, the same instances
     - 0
     - 0
     - 
     - 
     - model
   * - sndr, at 4.9 MHz, worst of 200 instances
     - at least 57 dB
     - 
     - 60.54 to 60.64 dB
     - 
     - model
   * - sndr_stretch, the same
     - at least 59 dB
     - 
     - 60.54 to 60.64 dB
     - 
     - model
   * - logic_bench, failed cases
     - 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - logic_reset, unknown output bits after 25 resets
     - 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - flow_violations, routing and DRC markers
     - 0
     - 0
     - 
     - 
     - routed controller
   * - flow_setup_slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.193 ns
     - 
     - 
     - routed controller
   * - flow_hold_slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.113 ns
     - 
     - 
     - routed controller
   * - sampler_stress, largest gate voltage lasting 0.2 ns (own row)
     - at most 1.32 V
     - 1.2240 V
     - 1.1612 V
     - 1.3235 V
     - schematic
   * - power_up, codes from the second conversion after a ramp (own row)
     - at most 2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - schematic, extracted comparator
   * - start, failed starts at time zero at +0.9 and -0.9 V (own row)
     - none
     - 0
     - 0
     - 0
     - schematic, extracted comparator

The gates bench draws 204.0 µW from VDD at tt_1v20_27c with the kit-cell controller, and 32.0 µW
from VREF, which feeds the drivers' last stage, the trim divider and the comparator's tail bias
(schematic with the extracted comparator, whole run), against 183.2 µW from VDD before the
comparator's foot keepers were added (whole run at f44cb9f). With the worst model SNDR at
ss_1v08_0c, 60.54 dB or 9.76 effective bits, the Walden figure of merit P/(2^ENOB x fs) is 23.5 fJ
a conversion step on VDD alone and 27.1 fJ with VREF. worst_residual and sampler_stress are rows of
the project's own that are missed (section What is not met).

The flow rows stand at tt_1v20_27c in the sign-off, because the flow script times its own slow
and fast corners. The drawn comparator passes the kit's DRC with no error and matches its
schematic in LVS. The kit's DRC deck alone judges the wide-metal spacing rules, and the
project's own script measures the latch-up rule LU.b on every point of each N+ shape.

.. figure:: comparator_layout.png

   The comparator and its trim pair as drawn by hand, 6,359 µm² (122.5 x 51.9 µm). Generated by
   layout/picture.py (``klayout -zz -r layout/picture.py``) from the GDS that ``make layout``
   writes, at the commit of the whole run.

.. figure:: spectrum.png

   Model spectrum of a −0.5 dBFS tone at 4.9 MHz, ss_1v08_0c. Generated by
   doc/plots/spectrum.py (seed 4900) from the blocks.json of the model bench at ss_1v08_0c,
   sample 1, of the whole run at commit 3d17fd5.

.. figure:: linearity.png

   DNL and INL of one DAC instance (model, seed 1). Generated by doc/plots/linearity.py from the
   same blocks.json of that run.

What is not met
---------------

The sign-off's pending list names every open item with its figure. At the whole run these were
the following.

* worst_residual, a row of the project's own, reads 1.27, 1.34 and 2.08 mV at tt_1v20_27c,
  ss_1v08_0c and ff_1v32_85c against 1.5 mV (section Trim characteristic), so it is missed at
  ff_1v32_85c. There full trim held at 0.573 V lies 1.21 mV from its production flip point, and
  the 15 to 16 carry is 1.74 mV. At full trim the polarity decision flips 0.59 to 0.96 mV from the
  nine later decisions, and a flip point read at it carries that error.
* The drawn comparator misses its wiring budgets on dip and din (16.9 and 17.1 fF against 10 fF),
  on outp and outn (12.2 and 12.1 fF against 5 fF) and on the tail (38.7 fF against 15 fF), and
  its area budget (6,359 µm² against 3,000 µm²). dip and din are balanced within 0.21 fF, which is
  what the decision time depends on most.
* sampler_stress, a row of the project's own, reads 1.3235 V at ff_1v32_85c against 1.32 V after
  the attempts recorded in Design failures, and 1.3386 V at ss_1v32_0c and 1.3222 V at ff_1v32_0c among the
  crossings (Design failures, section Sampler stress after three more attempts).
* residual_offset_stretch is a stretch row and gates nothing. 5 of the 60 residuals lie above
  0.75 mV (Results).

residual_offset is met on all 60 draws, at most 1.000 mV. In the whole run at 3c3bfed, with the
input pair in fingers of 0.675 µm, one die read 1.772 mV.
