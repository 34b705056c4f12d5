Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix made. The
runs named are schematic simulations.

Driver chain too slow at the slow corner
----------------------------------------

The first driver (4 nm of NMOS a unit in the first stage, 0.2 um a unit in the last pull-up) took
0.71 ns from the b256 input to the 50 % point of its bottom plate at ss_1v08_0c in the dac_step
bench, against 0.6 ns in the timing budget. The first-stage NMOS was raised to 6 nm a unit with a
PMOS twice as wide, and the last pull-up to 0.25 um a unit. The same bench then gave 0.56 ns up
and 0.53 ns down, and the 256 window step settled to 1/4 LSB in 1.43 ns.

Sampling switch above the supply at track start
-----------------------------------------------

With a full-scale step at the start of a track phase the boosted gate follows the input before the
top plate does, so the switch's gate to top-plate voltage and the gate to drain voltage of the
boost device reach 1.40 V for 0.1 to 0.4 ns at ff_1v32_85c, where the supply is 1.32 V. Widening
the holding device from 0.5 to 1 um did not help. No fix is made yet, and the case is listed in
signoff/pending.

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
