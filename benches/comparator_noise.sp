input-referred noise of the comparator's input and trim pairs, from .noise

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreference reference_source 0 {vref}
xreference reference_source vref 0 rppd w=4u l=0.5u

* trim at code 0
vtrim_code trim_code 0 0
xtrim_buffer5 trim5 trim_code bench 0 sg13g2_buf_1
xtrim_buffer4 trim4 trim_code bench 0 sg13g2_buf_1
xtrim_buffer3 trim3 trim_code bench 0 sg13g2_buf_1
xtrim_buffer2 trim2 trim_code bench 0 sg13g2_buf_1
xtrim_buffer1 trim1 trim_code bench 0 sg13g2_buf_1
xtrim_buffer0 trim0 trim_code bench 0 sg13g2_buf_1

* integration time
* A clocked comparator at +1 mV gives the time from the rising clock to the point where the
* second stage's outputs leave the ground rail, in its fifth decision, once the tail bias has
* settled.
vclock_source clock_source 0 pulse(0 {vdd} 3.125n 100p 100p 3.025n 6.25n)
xclock_buffer clk clock_source bench 0 sg13g2_buf_4
vsource_p source_p 0 {vcm + 0.0005}
vsource_n source_n 0 {vcm - 0.0005}
xsource_resistor_p source_p inp 0 rppd w=2e-6 l=0.5e-6
xsource_resistor_n source_n inn 0 rppd w=2e-6 l=0.5e-6
xtop_plate_p inp 0 cap_cmim w=46e-6 l=46e-6
xtop_plate_n inn 0 cap_cmim w=46e-6 l=46e-6
xcomparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd 0 comparator

* operating point of the integration
* A second comparator holds its clock high, and its first-stage nodes sit at 0.3 V below the
* supply, half way to where the second stage takes over. The difference of the two drain currents
* is the output. Its inputs come straight from sources, so that only the comparator's own devices
* are counted.
vhigh high_source 0 {vdd}
xhigh_buffer clock_high high_source bench 0 sg13g2_buf_1
vnoise_p noise_p 0 dc {vcm} ac 1
vnoise_n noise_n 0 {vcm}
vforce_p xnoise.dip 0 {vdd - 0.3}
vforce_n xnoise.din 0 {vdd - 0.3}
xnoise noise_p noise_n clock_high trim5 trim4 trim3 trim2 trim1 trim0 noise_dec vref vdd 0 comparator
hcurrent_p current_p 0 vforce_p 1
hcurrent_n current current_p vforce_n -1

* ngspice's .noise does not run with KLU, so this deck keeps the sparse solver
.options reltol=1e-4
.save v(clk) v(vdd) v(xcomparator.outp) v(xcomparator.outn) v(current)
.tran 5p 32n 0 5p

.control
run
let supply = v(vdd)[0]
let clk_level = v(clk)/supply
let outputs = v(xcomparator.outp) + v(xcomparator.outn)
meas tran rise when clk_level=0.5 rise=5
meas tran take when outputs=0.1 rise=1 from=rise
let integration = take - rise
set integration = "$&integration"

* An integration over a time T weights the input noise density by sinc^2(pi f T). The flicker
* noise is counted from 1 kHz, the band of a record of a millisecond.
save all
noise v(current) vnoise_p dec 20 1e3 1e11
setplot noise1
let density = inoise_spectrum
let f = frequency
let points = length(f)
let total = 0
let k = 1
while k < points
  let x = pi*f[k]*$integration
  let weight = (sin(x)/x)^2
  let total = total + density[k]^2*weight*(f[k] - f[k - 1])
  let k = k + 1
end
let noise = sqrt(total)*1e3
let time_ns = $integration*1e9
let white = density[80]*1e9
echo "noise_mv = $&noise"
echo "integration_ns = $&time_ns"
echo "  input noise density $&white nV/rtHz at 10 MHz"
.endc
.end
