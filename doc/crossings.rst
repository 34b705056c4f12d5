Crossings
=========

The sign-off corners pair slow devices with the low supply and cold, and fast devices with the high
supply and heat, with the passives following the devices. The crossings combine the ranges the
other way, and pit the passives against the transistors. Each block's shortest bench runs once at
every crossing, outside CI, through ``make crossings``.

Corners
-------

crossings/crossings.toml holds the corners, the benches and the rows that they are held to. It lies
outside signoff/ because CI runs every configuration there. It includes no locked limits file, which
``signoff sim`` accepts: such a configuration needs the kind, the kit, its corners, the library
cells and the benches, and its rows are its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v32_0c
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ss_1v08_85c
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_1v08_85c
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_1v32_0c
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ff_wcs_1v20_27c
     - ff
     - 1.2 V
     - 27 C
     - wcs
   * - ss_bcs_1v20_27c
     - ss
     - 1.2 V
     - 27 C
     - bcs

The passive crossings run at the nominal supply and temperature, because the passives set the
input, reference and trim-divider networks, which do not depend on either.

Benches and rows
----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Row
     - Limit
   * - sampler_stress
     - sampler
     - largest gate to source or gate to drain voltage lasting 0.2 ns, full-scale steps at track
       start (stress_v)
     - 1.32 V
   * - dac_step
     - sampler, DAC, drivers
     - 256 window step up and down, driver input to top plate within 1/4 LSB (window_up_ns,
       window_down_ns)
     - 2.0 ns, the driver chain's 0.6 ns and the DAC's 1.4 ns of the timing budget
   * - dac_step
     - sampler
     - top plate against the input at the sampling instant after a full-scale step (track_error_lsb)
     - ±0.25 LSB
   * - decision
     - comparator and trim
     - decision time at 1 mV, the specification's row (delay_ns)
     - 2 ns
   * - trim_range, at ss_1v08_85c only
     - comparator and trim
     - smaller trim span at the polarity decision (polarity_range_mv), and at either place
       (range_mv)
     - at least 30 mV
   * - convert
     - whole circuit with the RTL controller
     - sixteen DC inputs, untrimmed, worst distance from the best-fit line (inl_lsb)
     - 2 LSB
   * - start
     - whole circuit with the RTL controller
     - starts at time zero at +0.9 and -0.9 V without a direct operating point or with a code more
       than 2 LSB from the settled one (failed_starts)
     - none

Results
-------

The sampler_stress and dac_step figures below come from the first run of ``make crossings``
(``signoff sim -j 3``) on schematics. The sampler_stress bench was run again at each crossing
(``signoff sim -j 3 crossings/crossings.toml sampler_stress``) once the sampler took RST_N and
the bench started in reset, which gives it a true operating point, and read the same figures
within 0.3 mV (ss_1v32_0c 1.3386 V, ss_1v08_85c 1.1730 V, ff_1v08_85c 1.1177 V, ff_1v32_0c
1.3222 V, ff_wcs_1v20_27c 1.2347 V, ss_bcs_1v20_27c 1.2168 V). The decision and trim_range
figures come from runs on the comparator as it is now drawn and extracted, and the convert and
start figures from runs before its foot keepers were added.

.. list-table:: sampler_stress
   :header-rows: 1

   * - Corner
     - stress_v (V)
     - Device
     - peak_v (V)
     - Row
   * - ss_1v32_0c
     - 1.3387
     - xbottom, gate to boost bottom
     - 1.437
     - missed by 19 mV
   * - ss_1v08_85c
     - 1.1726
     - xswitch, gate to top plate
     - 1.181
     - met
   * - ff_1v08_85c
     - 1.1175
     - xswitch, gate to top plate
     - 1.176
     - met
   * - ff_1v32_0c
     - 1.3222
     - xlift, gate to drain (switch gate)
     - 1.438
     - missed by 2 mV
   * - ff_wcs_1v20_27c
     - 1.2346
     - xswitch, gate to top plate
     - 1.312
     - met
   * - ss_bcs_1v20_27c
     - 1.2159
     - xswitch, gate to top plate
     - 1.313
     - met

.. list-table:: dac_step
   :header-rows: 1

   * - Corner
     - track_error_lsb
     - held_error_lsb
     - driver_up_ns
     - driver_down_ns
     - window_up_ns
     - window_down_ns
     - cp_pct
     - sampler_uw
     - drivers_uw
   * - ss_1v32_0c
     - -0.001
     - -2.13
     - 0.45
     - 0.30
     - 1.17
     - 1.15
     - 1.54
     - 1.83
     - 4.05
   * - ss_1v08_85c
     - -0.001
     - -1.66
     - 0.55
     - 0.53
     - 1.35
     - 1.44
     - 1.54
     - 1.21
     - 2.87
   * - ff_1v08_85c
     - -0.001
     - -2.17
     - 0.32
     - 0.32
     - 0.86
     - 0.88
     - 1.56
     - 1.28
     - 3.18
   * - ff_1v32_0c
     - -0.001
     - -2.77
     - 0.27
     - 0.20
     - 0.75
     - 0.73
     - 1.56
     - 1.89
     - 4.43
   * - ff_wcs_1v20_27c
     - -0.001
     - -2.13
     - 0.31
     - 0.26
     - 0.94
     - 0.96
     - 1.54
     - 1.64
     - 3.78
   * - ss_bcs_1v20_27c
     - -0.001
     - -2.19
     - 0.45
     - 0.37
     - 1.06
     - 1.06
     - 1.56
     - 1.42
     - 3.43

Every dac_step row is met. The held error is the switch's charge injection at the end of the track
phase, which is common to both sides of the converter.

.. list-table:: decision, extracted comparator, hand floorplan with the tiled trim
   :header-rows: 1

   * - Corner
     - delay_ns
     - Row
   * - ss_1v32_0c
     - 1.231
     - met
   * - ss_1v08_85c
     - 1.513
     - met
   * - ff_1v08_85c
     - 0.937
     - met
   * - ff_1v32_0c
     - 0.836
     - met
   * - ff_wcs_1v20_27c
     - 0.915
     - met
   * - ss_bcs_1v20_27c
     - 1.282
     - met

The decision figures come from ``signoff sim -j 6 crossings/crossings.toml decision`` at the six
crossings, on the extracted comparator with its foot keepers, clocked through sg13g2_lgcp_1 and 15
fF with the gate open for ten cycles in sixteen, and with dec loaded by the controller's four gate
inputs and 8 fF. At every crossing the slowest decision is a polarity decision after the idle
cycles. Before the keepers were added, and with the gate open in every cycle, the bench read 0.892
to 1.669 ns. The first
drawing, routed on tracks and spines, missed the 2 ns row at ss_1v32_0c (2.176 ns), ss_1v08_85c
(2.311 ns) and ss_bcs_1v20_27c (2.029 ns) with a kinder clock and load.

make crossings runs trim_range at ss_1v08_85c alone (``signoff sim crossings/crossings.toml
trim_range --corner ss_1v08_85c``), the crossing where the polarity decision's span was smallest,
25.91 mV, before the keepers were added. The other five crossings were run once by hand (``signoff
sim -j 5 crossings/crossings.toml trim_range``). On the extracted comparator with the keepers, no
mismatch, every crossing meets both rows.

.. list-table:: trim_range, extracted comparator with its foot keepers
   :header-rows: 1

   * - Corner
     - polarity_range_mv
     - range_mv
     - full trim, polarity decision against the later ones
     - worst_residual_mv
   * - ss_1v32_0c
     - 34.10
     - 34.10
     - 0.49 mV
     - 3.10
   * - ss_1v08_85c
     - 32.23
     - 32.23
     - 0.96 mV
     - 1.54
   * - ff_1v08_85c
     - 32.84
     - 32.84
     - 1.20 mV
     - 2.40
   * - ff_1v32_0c
     - 36.19
     - 36.19
     - 0.68 mV
     - 2.80
   * - ff_wcs_1v20_27c
     - 34.55
     - 34.55
     - 0.49 mV
     - 1.16
   * - ss_bcs_1v20_27c
     - 33.01
     - 33.01
     - 0.96 mV
     - 1.68

worst_residual is held at the three sign-off corners only, and is printed here for the record. At
the cold 1.32 V crossings the code set at 1.2 V and 27 C drifts 2.32 mV (ss_1v32_0c) and 1.96 mV
(ff_1v32_0c) when held, most of the 3.10 and 2.80 mV.

.. list-table:: convert, extracted comparator, hand floorplan
   :header-rows: 1

   * - Corner
     - inl_lsb
     - gain_error_pct
     - vdd_power_uw
     - Row
   * - ss_1v32_0c
     - 0.456
     - 1.716
     - 87.7
     - met
   * - ss_1v08_85c
     - 0.437
     - 1.695
     - 65.1
     - met
   * - ff_1v08_85c
     - 0.507
     - 1.854
     - 76.2
     - met
   * - ff_1v32_0c
     - 0.497
     - 1.905
     - 103.0
     - met
   * - ff_wcs_1v20_27c
     - 0.478
     - 1.767
     - 87.1
     - met
   * - ss_bcs_1v20_27c
     - 0.493
     - 1.824
     - 75.0
     - met

The convert figures come from ``signoff sim -j 6 crossings/crossings.toml convert`` at the six
crossings, untrimmed and without mismatch, on the comparator as drawn before its foot keepers were
added, and were not run again with them. Every conversion reads codes 25 to 998 for the sixteen
inputs from -0.84 to +0.84 V. The power is that of the macro's VDD with the RTL controller, so it
leaves out the controller's kit cells.

The start bench was run at the six crossings by hand (``signoff sim -j 4 crossings/crossings.toml
start``, extracted comparator before its foot keepers) once the samplers held their top plates at
VREF in reset, and was not run there again with the keepers. Every
start found its operating point directly and read 1023 at +0.9 V and 0 at -0.9 V from the first
conversion on, so no start failed at any crossing. With the top plates held at VDD the same bench
had failed the start at -0.9 V at ss_1v32_0c, whose first decision was not made (Design failures,
section First decision after reset with the top plates at VDD).

Misses and what was not run
---------------------------

The sampler misses its row at the two 1.32 V crossings, by 19 mV at ss_1v32_0c and by 2 mV at
ff_1v32_0c, and at the sign-off corner ff_1v32_85c by 3.5 mV (1.3235 V). At the start of each hold
phase xcharge pulls the boost top back to vdd before xbottom holds the boost bottom, which falls as
far as 0.19 V below vss at ss_1v32_0c, and xbottom then sees it from a gate at vdd. At the start of
each track phase the switch gate dips 0.07 to 0.09 V below vss as xoff turns off, and xlift sees it
from a drain at vdd. The bootstrapped switch itself now stays below the limit at every corner.
Before the mend the same bench read 1.3701 V at ff_1v32_85c and 1.4165 V at ss_1v32_0c, both on the
switch from gate to top plate.

The dac_step figures stand for the comparator and the sampler as they were during the first run,
and were not run again on the drawn block or with the sampler's reset. No crossing was run with
mismatch. worst_residual, which only the sign-off corners hold, exceeds 1.5 mV at five crossings
(table above), the held code's drift at 1.32 V and 0 C being the largest part. The attempts on the
sampler's excess are recorded in Design failures, section Sampler
stress after three more attempts.
