first-stage tail current of the comparator at common modes of 0.600 and 0.573 V

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* +1 mV about 0.600 V for five decisions, then about 0.573 V for five
* The tail bias settles over the first few decisions of a clocked run, so the fifth of each is
* measured.
vsource_p source_p 0 pwl(0 0.6005 31.45n 0.6005 31.55n 0.5735)
vsource_n source_n 0 pwl(0 0.5995 31.45n 0.5995 31.55n 0.5725)
xsource_resistor_p source_p inp 0 rppd w=2e-6 l=0.5e-6
xsource_resistor_n source_n inn 0 rppd w=2e-6 l=0.5e-6
xtop_plate_p inp 0 cap_cmim w=46e-6 l=46e-6
xtop_plate_n inn 0 cap_cmim w=46e-6 l=46e-6
xcomparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd 0 comparator

.options klu reltol=1e-4
.save v(clk) v(vdd) v(xcomparator.outp) v(xcomparator.outn)
+ @n.xcomparator.xtail.nsg13_lv_nmos[ids] @n.xcomparator.xtrim_foot.nsg13_lv_nmos[ids]
.tran 5p 63n 0 5p

.control
run
let supply = v(vdd)[0]
let clk_level = v(clk)/supply
let outputs = v(xcomparator.outp) + v(xcomparator.outn)
let input_tail = @n.xcomparator.xtail.nsg13_lv_nmos[ids]
let trim_tail = @n.xcomparator.xtrim_foot.nsg13_lv_nmos[ids]

* The current is averaged over the integration, from the rising clock to the point where the
* second stage's outputs leave the ground rail.
meas tran rise_600 when clk_level=0.5 rise=5
meas tran rise_573 when clk_level=0.5 rise=10
meas tran take_600 when outputs=0.1 rise=1 from=rise_600
meas tran take_573 when outputs=0.1 rise=1 from=rise_573
meas tran input_600 avg input_tail from=rise_600 to=take_600
meas tran input_573 avg input_tail from=rise_573 to=take_573
meas tran trim_600 avg trim_tail from=rise_600 to=take_600
meas tran trim_573 avg trim_tail from=rise_573 to=take_573
let tail_600 = input_600*1e6
let tail_573 = input_573*1e6
* The trim tiles do not see the common mode, so the input tail is taken relative to them, which
* takes out the drift of the bias while the clocked run settles.
let change = abs((input_573/trim_573)/(input_600/trim_600) - 1)*100
let trim_change = abs(trim_573 - trim_600)/trim_600*100
let integration_600 = (take_600 - rise_600)*1e9
let integration_573 = (take_573 - rise_573)*1e9
echo "tail_600_ua = $&tail_600"
echo "tail_573_ua = $&tail_573"
echo "tail_change_pct = $&change"
echo "  magnitudes of the change from 0.600 to 0.573 V, the input tail relative to the trim tail"
echo "trim_tail_change_pct = $&trim_change"
echo "integration_600_ns = $&integration_600"
echo "integration_573_ns = $&integration_573"
.endc
.end
