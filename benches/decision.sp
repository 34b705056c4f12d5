decision time of the comparator at 1 mV

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreference reference_source 0 {vref}
xreference reference_source vref 0 rppd w=4u l=0.5u

* clock at the converter's bit rate
* The comparator's clock comes from the controller's clock gate and its wire, as in the macro. The
* gate is open for ten cycles of every 100 ns, so that each polarity decision follows the six idle
* cycles that it follows in the converter.
vclock_source clock_source 0 pulse(0 {vdd} 2.825n 100p 100p 3.025n 6.25n)
xclock_buffer clkb clock_source bench 0 sg13g2_buf_4
venable_source enable_source 0 pulse(0 {vdd} 0 100p 100p 62.3n 100n)
xenable_buffer enable enable_source bench 0 sg13g2_buf_1
xclock_gate clk clkb enable bench 0 sg13g2_lgcp_1
xclock_wire clk 0 cparasitic c=15f

* trim at code 0
vtrim_code trim_code 0 0
xtrim_buffer5 trim5 trim_code bench 0 sg13g2_buf_1
xtrim_buffer4 trim4 trim_code bench 0 sg13g2_buf_1
xtrim_buffer3 trim3 trim_code bench 0 sg13g2_buf_1
xtrim_buffer2 trim2 trim_code bench 0 sg13g2_buf_1
xtrim_buffer1 trim1 trim_code bench 0 sg13g2_buf_1
xtrim_buffer0 trim0 trim_code bench 0 sg13g2_buf_1

* inputs
* In the first conversion they alternate between +1 mV and -1 mV each decision, five decisions at
* each common mode. The second conversion starts from a 0 with +1 mV and holds it, and the third
* starts from that 1 with -1 mV, both at 0.600 V. Each value is applied 0.2 ns after a falling
* clock edge, as the DAC moves in the low phase.
vsource_p source_p 0 pwl(0 0.6005
+ 6.45n 0.6005 6.55n 0.5995 12.7n 0.5995 12.8n 0.6005 18.95n 0.6005 19.05n 0.5995
+ 25.2n 0.5995 25.3n 0.6005 31.45n 0.6005 31.55n 0.5725 37.7n 0.5725 37.8n 0.5735
+ 43.95n 0.5735 44.05n 0.5725 50.2n 0.5725 50.3n 0.5735 56.45n 0.5735 56.55n 0.5725
+ 62.7n 0.5725 62.8n 0.6005 193.7n 0.6005 193.8n 0.5995)
vsource_n source_n 0 pwl(0 0.5995
+ 6.45n 0.5995 6.55n 0.6005 12.7n 0.6005 12.8n 0.5995 18.95n 0.5995 19.05n 0.6005
+ 25.2n 0.6005 25.3n 0.5995 31.45n 0.5995 31.55n 0.5735 37.7n 0.5735 37.8n 0.5725
+ 43.95n 0.5725 44.05n 0.5735 50.2n 0.5735 50.3n 0.5725 56.45n 0.5725 56.55n 0.5735
+ 62.7n 0.5735 62.8n 0.5995 193.7n 0.5995 193.8n 0.6005)
xsource_resistor_p source_p inp 0 rppd w=2e-6 l=0.5e-6
xsource_resistor_n source_n inn 0 rppd w=2e-6 l=0.5e-6
* 46 um square: 3.2 pF, the DAC top plate
xtop_plate_p inp 0 cap_cmim w=46e-6 l=46e-6
xtop_plate_n inn 0 cap_cmim w=46e-6 l=46e-6

xcomparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd 0 comparator

* load of dec
* the four kit-cell inputs that dec drives in the synthesised controller, and its wire
vlow low 0 0
xdec_xor xor_out low dec bench 0 sg13g2_xor2_1
xdec_xnor xnor_out low dec bench 0 sg13g2_xnor2_1
xdec_nand nand_out bench dec bench 0 sg13g2_nand2_1
xdec_nor nor_out dec bench bench 0 sg13g2_nor2b_1
xdec_wire dec 0 cparasitic c=8f

.options klu reltol=1e-4
.save v(clk) v(dec) v(vdd) i(vdd) v(inp) v(inn)
.tran 5p 210n 0 5p

.control
run
let clk_level = v(clk)/v(vdd)
let dec_level = v(dec)/v(vdd)
let dec_low = dec_level lt 0.5
let dec_high = dec_level gt 0.5

* A case that decides the wrong way, or starts from the state that it should reach, counts as
* the whole high phase, so that the delay fails.
* Rises 11 and 21 are the polarity decisions of the second and third conversions.
let delays = vector(6)
let rises = vector(6)
let highs = vector(6)
let rises[0] = 4
let rises[1] = 5
let rises[2] = 9
let rises[3] = 10
let rises[4] = 11
let rises[5] = 21
let highs[0] = 0
let highs[1] = 1
let highs[2] = 1
let highs[3] = 0
let highs[4] = 1
let highs[5] = 0
let index = 0
while index < 6
  let edge = rises[index]
  meas tran start when clk_level=0.5 rise=$&edge
  meas tran stop when clk_level=0.5 fall=$&edge
  meas tran level_before find dec_level at=$&start
  if highs[index] = 1
    meas tran wrong integ dec_low from=$&start to=$&stop
    let started_right = level_before lt 0.5
  else
    meas tran wrong integ dec_high from=$&start to=$&stop
    let started_right = level_before gt 0.5
  end
  let delays[index] = started_right*wrong + (1 - started_right)*(stop - start)
  let index = index + 1
end
let delay_600_pos = delays[1]*1e9
let delay_600_neg = delays[0]*1e9
let delay_573_pos = delays[2]*1e9
let delay_573_neg = delays[3]*1e9
let delay_polarity_pos = delays[4]*1e9
let delay_polarity_neg = delays[5]*1e9
let worst = vecmax(delays)*1e9

* Power counts the bias current all the time and ten decisions in each 100 ns conversion.
meas tran supply_current avg i(vdd) from=5.75n to=55.75n
meas tran static_current avg i(vdd) from=58.5n to=59.0n
let vsupply = v(vdd)[0]
let static_power = -static_current*vsupply
let clocked_power = -supply_current*vsupply
let power = (static_power + 0.625*(clocked_power - static_power))*1e6

echo "delay_ns = $&worst"
echo "delay_600_pos_ns = $&delay_600_pos"
echo "delay_600_neg_ns = $&delay_600_neg"
echo "delay_573_pos_ns = $&delay_573_pos"
echo "delay_573_neg_ns = $&delay_573_neg"
echo "delay_polarity_pos_ns = $&delay_polarity_pos"
echo "delay_polarity_neg_ns = $&delay_polarity_neg"
echo "power_uw = $&power"
.endc
.end
