second stage offset of the comparator referred to its input, and the first stage's gain

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param imbalance=0 start=3.3n ramp=0.5n

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreference reference_source 0 {vref}
xreference reference_source vref 0 rppd w=4u l=0.5u

* clock at the converter's bit rate
vclock_source clock_source 0 pulse(0 {vdd} 3.125n 100p 100p 3.025n 6.25n)
xclock_buffer clk clock_source bench 0 sg13g2_buf_4

* trim at code 0
vtrim_code trim_code 0 0
xtrim_buffer5 trim5 trim_code bench 0 sg13g2_buf_1
xtrim_buffer4 trim4 trim_code bench 0 sg13g2_buf_1
xtrim_buffer3 trim3 trim_code bench 0 sg13g2_buf_1
xtrim_buffer2 trim2 trim_code bench 0 sg13g2_buf_1
xtrim_buffer1 trim1 trim_code bench 0 sg13g2_buf_1
xtrim_buffer0 trim0 trim_code bench 0 sg13g2_buf_1

* inputs at +1 mV in the first decision and -1 mV in the second
vsource_p source_p 0 pwl(0 {vcm + 0.0005} 6.45n {vcm + 0.0005} 6.55n {vcm - 0.0005})
vsource_n source_n 0 pwl(0 {vcm - 0.0005} 6.45n {vcm - 0.0005} 6.55n {vcm + 0.0005})
xsource_resistor_p source_p inp 0 rppd w=2e-6 l=0.5e-6
xsource_resistor_n source_n inn 0 rppd w=2e-6 l=0.5e-6
xtop_plate_p inp 0 cap_cmim w=46e-6 l=46e-6
xtop_plate_n inn 0 cap_cmim w=46e-6 l=46e-6
xcomparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd 0 comparator

* A second comparator has its first-stage nodes driven by ramps that fall at the measured rate,
* din slower than dip by the relative imbalance, as a first stage with an input of
* imbalance/(gm/I) would drive them. The flip point of the imbalance is the second stage's offset.
vforce_p xforced.dip 0 pwl(0 {vdd} {start} {vdd} {start + ramp} {vdd - 0.9*vdd*(1 + imbalance/2)})
vforce_n xforced.din 0 pwl(0 {vdd} {start} {vdd} {start + ramp} {vdd - 0.9*vdd*(1 - imbalance/2)})
xforced inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 forced_dec vref vdd 0 comparator

.options klu reltol=1e-4
.save v(clk) v(vdd) v(xcomparator.dip) v(xcomparator.din) v(xcomparator.outp) v(xcomparator.outn)
+ v(xforced.outp) v(xforced.outn)
.tran 5p 14n 0 5p

.control
run
let supply = v(vdd)[0]
let clk_level = v(clk)/supply
let common = (v(xcomparator.dip) + v(xcomparator.din))/2
let difference = v(xcomparator.din) - v(xcomparator.dip)
let outputs = v(xcomparator.outp) + v(xcomparator.outn)

* The second stage takes over when its outputs leave the ground rail. The gain is taken there,
* from the difference of dip and din at +1 and -1 mV.
meas tran rise_1 when clk_level=0.5 rise=1
meas tran rise_2 when clk_level=0.5 rise=2
meas tran fall_1 when clk_level=0.5 fall=1
meas tran fall_2 when clk_level=0.5 fall=2
meas tran take_1 when outputs=0.1 rise=1 from=rise_1 to=fall_1
meas tran take_2 when outputs=0.1 rise=1 from=rise_2 to=fall_2
meas tran difference_1 find difference at=take_1
meas tran difference_2 find difference at=take_2
meas tran common_1 find common at=take_1
meas tran common_2 find common at=take_2
meas tran fall_start when common=0.9 fall=1 from=rise_1
meas tran fall_stop when common=0.5 fall=1 from=rise_1
let gain = (difference_1 - difference_2)/2e-3
let drop = supply - (common_1 + common_2)/2
let gain_per_volt = gain/drop
let slope = 0.4/(fall_stop - fall_start)
let ramp_time = 0.9*supply/slope
let start_time = fall_start - (supply - 0.9)/slope
echo "first_stage_gain = $&gain"
echo "  the second stage takes over after a fall of $&drop V"

* flip point of the imbalance, by bisection
* Vectors belong to the plot of one transient, so the bracket is kept in shell variables.
set per_volt = "$&gain_per_volt"
alterparam ramp = $&ramp_time
alterparam start = $&start_time
set low = -0.2
set high = 0.2
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam imbalance = $middle
  reset
  tran 5p 6n 0 5p
  meas tran forced_p find v(xforced.outp) at=5.9n
  meas tran forced_n find v(xforced.outn) at=5.9n
  if forced_p > forced_n
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let offset = ($low + $high)/2/$per_volt*1e3
echo "stage2_offset_mv = $&offset"
.endc
.end
