Design review
=============

The plan was reviewed before design work by reading the specification and the plan; nothing was
simulated in the review. A second reading of the plan added three cases, listed after the first
twelve, and a review of the revised trim pair added five more (16 to 20). After the comparator was
first drawn, a review of the drawn block and of the converter's evidence added eight more (21 to
28). A review of the hand-drawn comparator and of the plan's revision for it added eight more (29
to 36), and ran a few short ngspice checks of its own (the draw order, an operating point over
mirrored trim tiles, one flip-point run). Each finding below names the failing case, its severity,
the fix, and the test or run that covers it. A fix that belongs to the trim's redrawing is not in
the design yet, and its row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sign-only search stops at the largest code that does not flip the comparator, so the
       residual reaches a whole step. A 1.49 mV step leaves 1.48 mV against the 1.5 mV row.
     - serious
     - The largest step is held near 1.3 mV and the smallest span at 30 mV, so the trim strength
       may vary 1.34 times. The trim is made of copies of the input fingers. trim_range prints
       the largest step.
     - trim bench (residual_offset, 20 seeds at every corner), trim_range, and
       tests/test_trim.py against a stand-in of known offset and step, with a step off by a
       factor of 2 and a swapped sign.
   * - 2
     - The common mode falls 27 mV in the monotonic cycles, and a trim acting through I/gm moves
       with it, so codes at each 32-code boundary go missing.
     - serious
     - The first stage's tail is a current source held in saturation, biased from a resistor and
       a diode, in series with the clocked foot switch.
     - trim bench (residual at 0.600 and 0.573 V), decision bench at both common modes,
       tests/test_trim.py (worse common mode picked), and the model's offset difference between the two common modes in dnl and missing_codes.
   * - 3
     - The gain error was written as Ctot/(Ctot + Cp) where it is (Ctot + Cp)/Ctot.
     - serious
     - The gain from input to code is taken as (Ctot + Cp)/Ctot, with Cp budgeted below 3 % of Ctot.
       The model bench's block runs measured 3.2 to 3.5 % in the whole run, over the budget, and
       the gain error is reported.
     - dc16 prints gain_error_pct; the model takes Cp from its block run, with model_agreement and tests/test_model.py (known Cp).
   * - 4
     - DOUT and DRDY changed on the same edge.
     - serious
     - DOUT loads on a rising CLKB edge and DRDY rises on the next falling edge for one cycle.
     - tb/chows_ctrl_tb.sv reads DOUT at each DRDY rise; convert reads DOUT 0.5 ns after DRDY.
   * - 5
     - CI did not fit its time, because the trim bench alone costs over 100 CPU minutes.
     - serious
     - One ngspice process a sample, driven through alterparam and reset, at most about 1 us of
       comparator transient, residual bisection from one step to 0.02 mV.
     - the wall time of .ci/run.
   * - 6
     - An encoder that inverts only the monotonic bits gives 181 for -0.300 V instead of 341.
     - minor
     - DOUT is the ten decisions in order.
     - tb/chows_ctrl_tb.sv (worked examples and a sweep), convert and dc16 codes.
   * - 7
     - 0.8 ns of the low phase is short for the controller at the slow Liberty.
     - minor
     - 1.0 ns budgeted; both next states are formed while CLKB is high, and decision and DAC
       latches open at the falling edge with their data ready.
     - flow_setup_slack and flow_hold_slack.
   * - 8
     - The drivers' last pull-up has only VREF of gate drive and slews.
     - minor
     - The pull-up is 0.25 um a unit, giving 0.56 ns at ss_1v08_0c on the dac_step bench (schematic).
     - dc_linearity at ss_1v08_0c.
   * - 9
     - The power rule left out clock gates and the clock net.
     - minor
     - At most twelve flip-flops, clock gates and latch enables see every CLKB edge. The
       controller has seven: four counter flip-flops, DRDY and two hand-placed clock gates.
     - power row (gates bench).
   * - 10
     - A majority of sixteen ties 8 to 8 about one time in five at zero residual.
     - minor
     - A tie counts as a flip and clears the bit.
     - tests/test_trim.py (tie).
   * - 11
     - 0.35 mV of comparator noise is 0.0396 LSB squared, not 0.038.
     - minor
     - The design value is 0.30 mV.
     - sndr.
   * - 12
     - The specification asks for an own script measuring LU.b and the wide-metal spacing.
     - minor
     - layout/latchup.py measures the farthest point of every N+ active in PWell from a
       pSD-PWell tie on the drawn comparator and holds it to 20 um, because the kit's LU.b asks
       it of only one part of each shape. The wide-metal rules are in the kit's deck as the
       specification states them, so they are not written again.
     - latchup row in signoff/comparator.toml, tests/test_latchup.py, and the drc check.
   * - 13
     - A code set at 27 C and held drifts with temperature, because the first cut's trim shift
       follows n kT/q, and the residual row searched again at each corner.
     - serious
     - The trim is an auxiliary pair whose shift is a fixed level difference from a divider on
       VREF times a ratio of like devices. The trim bench searches once at 1.2 V and 27 C and
       holds that code at the corner's supply and temperature.
     - trim bench (residual_offset with the held code, 20 seeds at every corner), and
       tests/test_trim.py (a held code whose offset or step drifts with temperature).
   * - 14
     - At the slow corner the RTL controller has no cell delay, so the DAC gets time that the
       kit-cell controller does not leave it.
     - serious
     - The analog benches delay every DAC output, DOUT and DRDY of the RTL controller by 1.0 ns,
       the clock-to-output limit of the flow at the slow corner.
     - convert and dc16 (benches/controller.inc).
   * - 15
     - Trim units that only add width give a first step about twice the last.
     - serious
     - Each magnitude bit adds a half-size unit on one side and turns off one on the other.
     - trim_range (span and largest step), trim bench.
   * - 16
     - The second stage's offset reaches the input divided by the first stage's gain, which falls
       with temperature, so a held code drifts by 0.3 to 0.7 mV.
     - serious
     - Larger drive, latch and release devices, paid from the decision-time margin.
       benches/comparator_stage2.sp measured 0.35 to 0.39 mV rms (schematic, typical, before the
       tail currents were doubled for the drawn block) against 0.45 mV.
     - residual_offset with the held code, comparator_stage2.
   * - 17
     - Separate tails turn the 27 mV fall of the common mode into a trim error, because only the
       input pair's tail sees it.
     - serious
     - The input tail runs at half the first cut's current density for saturation margin. The
       tail current still changes 3.0 % at ss_1v08_0c (comparator_tail, schematic, before the tail
       currents were doubled) against the 1.5 % target, which is not met. On the drawn block with
       the tiles, the input tail changed 4.65 % relative to the trim foot (comparator_tail at
       ss_1v08_0c, by hand at 1f2ff01, extracted), and the held code drifted up to 1.76 mV there
       (trim_range, whole run at 3c3bfed, extracted). The pair's fingers are now 1 µm in place of
       0.675 µm, with dV at 128 mV. By hand on the extracted block, the input tail then changes
       3.21 % relative to the trim foot at ss_1v08_0c, still above the target, and the held code
       drifts up to 0.95 mV there (Design failures, section Held code drifting with the common
       mode).
     - residual_offset at 0.600 and 0.573 V, trim_range (full-trim shift at both common modes).
   * - 18
     - The auxiliary pair's noise can cost the SNDR row where dV is small and the pair is wide.
     - serious
     - dV is 128 mV, so the auxiliary pair is 31 units against the input pair's 107. The .noise
       estimate gave 0.18 to 0.22 mV rms over the corners (comparator_noise, schematic, before the
       tail currents were doubled).
     - sndr (model, with the comparator's .noise estimate).
   * - 19
     - A second search for the held code would double the trim bench's CPU time.
     - serious
     - One search a run, at production conditions. The bench's transient runs on between
       decisions and is reset only for a new code or new conditions.
     - the measured CPU of the trim bench.
   * - 20
     - Unit mismatch makes the carry steps uneven, so a step above 1.5 mV is likely over 20
       seeds.
     - serious
     - Units of 0.3 x 0.6 um, four times an input finger's area at its W/L, and the procedure
       keeps the nearer of the code found and the next one up, which holds the residual near
       half a step.
     - residual_offset over 20 seeds, trim_range under make mismatch, tests/test_trim.py
       (nearer code both ways, an uneven carry step).
   * - 21
     - The first layout gave every net a track in each row and a spine over the rows, which put
       about 100 fF of wiring on dip and din and made the block 20,911 um2. The decision at 1 mV
       took 2.73 ns at ss_1v08_0c (extracted).
     - serious
     - The block is drawn again as a hand floorplan with written coordinates, a symmetric
       two-by-two pair in 16 fingers a side, and budgets on the critical nets and the area,
       which the wiring bench prints as rows of the project's own.
     - decision_time (extracted, both configurations, every corner and the crossings), the
       wiring rows of signoff/comparator.toml.
   * - 22
     - The bench clocked the comparator from sg13g2_buf_4 and loaded dec with one flip-flop,
       while the macro drives its clock from sg13g2_lgcp_1 and dec fans out into the controller.
     - serious
     - An inverter pair inside the comparator buffers its clock. The decision, regeneration and
       trim benches clock it through sg13g2_lgcp_1 and 15 fF, and load dec with the four kit-cell
       inputs that it drives in the synthesised controller plus 8 fF. The flow's constraints take
       24 fF on comp_clk and dec valid 1.9 ns after the gate.
     - decision_time, flow_setup_slack.
   * - 23
     - The trim's 7 to 8 and 15 to 16 carries were 3.5 mV at ss_1v08_0c, so an offset between
       their flip points kept up to 2.2 mV after the nearer-code step.
     - serious
     - A one-segment bench found the shared trim tail's compression. Each segment has a tail of
       its own and the shift-line switches are 32 um. trim_range prints worst_residual_mv, half
       the largest gap between adjacent codes plus the held code's drift, as a row of the
       project's own.
     - worst_residual (trim_range at every corner), benches/trim_segments.py.
   * - 24
     - dc16 ran without mismatch, where the procedure sets code 0, so no converter bench had
       converted with a nonzero trim code.
     - serious
     - dc_linearity, gain_error and model_agreement run on two mismatch draws a corner, with the
       code that the procedure sets.
     - dc_linearity, model_agreement (dc16, six runs).
   * - 25
     - The model decided by threshold alone, while an input too small to regenerate within the
       high phase leaves the set-reset latch holding the previous decision.
     - serious
     - benches/regeneration.sp measures the decision time at 1, 0.1 and 0.01 mV beyond the flip
       point and prints the regeneration time constant and the unresolved level, and the model
       holds the previous decision below that level.
     - sndr (model bench at ss_1v08_0c, which runs the regeneration deck), tests/test_model.py.
   * - 26
     - The tail bias node was held by a capacitor to vdd, which the controller switches, and the
       tail current is weakest at slow and cold.
     - serious
     - The bias is decoupled by 0.5 pF of cap_cmim to vss, and the input pair's tail carries three
       times the first cut's current, which costs no energy in an integrating first stage.
     - decision_time at ss_1v08_0c and the crossings.
   * - 27
     - The trim bench restarted from an operating point for each code and read after one
       decision, and clocked the comparator in every cycle, and the procedure's bisection was
       never tested under noise.
     - serious
     - The bench changes codes without a reset and gives each new code 60 ns of settling, and 200
       ns after a reset. It clocks the comparator ten cycles in sixteen through sg13g2_lgcp_1.
       The bisection is tested with the noisy stand-in.
     - residual_offset, tests/test_trim.py.
   * - 28
     - make tt failed on a clean clone, because the convert bench simulates the extracted
       comparator, which make tt did not build.
     - minor
     - make tt builds the layout and its extraction first.
     - make tt on a clean clone.
   * - 29
     - dc16 trimmed one comparator and converted with another. ngspice draws each device's
       mismatch in the order in which it reads the netlist, and the comparator was read after a
       few bench parts in the trim deck and after both samplers, arrays and drivers in the
       converter deck. At seed 1 with the kit's tt mismatch models one cap_cmim read before a
       10.8/0.3 um device moved its delvto from -1.78 to +1.53 mV, and model_agreement read 2 to
       4 LSB at every corner.
     - serious
     - The comparator is the first device read in the trim deck and in the converter's decks, so
       one seed draws one die in both. A unit test reads every drawn parameter of the
       comparator's kit devices in both decks with ngspice's show and fails on any difference.
     - model_agreement and channel_offset on two draws a corner, tests/test_one_die.py.
   * - 30
     - The small trim segments are weaker a unit on the drawn block, because each segment's tail
       node carries wiring that does not scale with the segment. At ss_1v08_0c (extracted) a unit
       of segment 0 moved the flip point 0.62 mV and one of segment 4 1.21 mV, so the carries into
       magnitudes 8 and 16 were 2.97 and 4.09 mV.
     - serious
     - The trim is to be drawn as 31 identical unit tiles, each with its own tail finger and short
       tail node, grouped into segments by metal alone.
     - Drawn as 31 like tiles at a788fd6. In that whole run the largest step fell to 1.67 to
       1.74 mV, but segment 0's tile, which ends the left row, still moved the flip point by only
       0.62 to 0.76 mV at ss_1v08_0c, so worst_residual stays in signoff/pending (Design
       failures, section End tiles of the trim rows).
   * - 31
     - A full-trim code set at 1.2 V and 27 C moved 1.85 mV when held at ss_1v08_0c, which alone
       exceeds the residual limit. Most of it is the trim pair's late start in each decision.
     - serious
     - Like units with small tail nodes that start with the input pair.
     - The tiles are drawn, and the held code's drift still read 1.79 mV at ss_1v08_0c in the whole
       run at a788fd6. Halving the tile nodes' capacitance by hand did not reduce the change of the
       full-trim shift between common modes, so the input pair's tail is the next place to look;
       worst_residual stays in signoff/pending.
   * - 32
     - The drift budget left out the common-mode term. The full-trim shift changes 1.16 mV
       between common modes of 0.600 and 0.573 V at ss_1v08_0c, because the input pair's gm
       falls with the common mode while the trim pair's levels and tails stay put. Perfectly
       binary units would still leave worst_residual at 0.56 + 1.16 = 1.72 mV.
     - serious
     - The input pair's tail is to hold its current within 1.5 % over the common-mode fall at
       ss_1v08_0c, and trim_range's full-trim shift change gets a design target of 0.5 mV.
     - The trim's redrawing, not built yet: worst_residual and residual_offset at both common
       modes.
   * - 33
     - An acceptance of 10 % on the shift a unit was far too loose. Segment 4's unit 10 % stronger
       than the rest makes the 15 to 16 carry about 2.9 mV.
     - serious
     - Acceptance is on the carries themselves, no step of trim_range above 1.3 mV at any corner.
     - The trim's redrawing, not built yet: trim_range's largest step.
   * - 34
     - Mismatch, not wiring, sets the carries of small tiles. With 2.4/0.5 um tile tails and
       0.3/0.6 um units the tail current has about 6 % sigma and the strength 4.5 %, which puts
       the 15 to 16 carry near 1.9 mV at three sigma.
     - serious
     - Tile tails sized for about 1 % matching with their headroom checked at ss_1v08_0c and
       0.573 V, trim_range over 20 seeds at ss_1v08_0c under make mismatch, and sub-binary
       magnitude weights (1, 2, 4, 7, 14) if the three-sigma carry stays above 1.3 mV.
     - The trim's redrawing, not built yet: the recorded three-sigma carry of make mismatch.
   * - 35
     - Tiles threaten the decision time, which kept 50 ps of margin at ss_1v08_0c. Unshared tile
       drains would add 7 to 10 fF to each of dip and din.
     - serious
     - Mirrored tiles share drains, the p and n units lie in separate rows, dip and din keep at or
       below 17 fF, and every drawing is gated on the decision bench at ss_1v08_0c and the
       crossings.
     - The trim's redrawing, not built yet: decision_time extracted at every corner and crossing.
   * - 36
     - Tiles grow every comparator bench, from about 105 to 183 transistors, and the trim bench
       from about 264 to 370 CPU minutes, with no CPU line in the revision.
     - serious
     - A majority of sixteen is decided once nine decisions agree, which is exact on noise-free
       transistors and takes a search from 96 decisions to 48 to 54.
     - tests/test_trim.py (the code of sixteen decisions, and the decisions counted), and the
       CPU of each bench in the whole run.
   * - 37
     - After six idle cycles every tail node had floated up, and the polarity decision spanned
       25.91 mV at ss_1v08_85c.
     - serious
     - A keeper on the tail bias across each foot.
     - trim_range_polarity, three corners and ss_1v08_85c.
