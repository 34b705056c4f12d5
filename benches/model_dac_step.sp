model dac step: window step of the 256 capacitors in the converter's front end, sampler in hold
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/chows_core.spice
.options klu reltol=1e-4

* step timing
* CLKS falls at 45 ns. The driver inputs move 6.6 ns later, as in the converter, where they follow
* the falling CLKB edge 6.25 ns after the sampling instant by the controller's clock-to-output of
* 0.4 ns. The run ends 10 ns later with the step settled to below 1e-6 of its size.
.param step_start=51.6n
.param settled=61.6n
.csparam step_start={step_start}
.csparam settled={settled}
.csparam stop={settled + 0.1n}

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreference reference_source 0 {vref}
xreference reference_source vref 0 rppd w=4u l=0.5u

* inputs through 100 ohm
* The operating point is found in track at the common mode, where it converges without stepping.
* The first hold, from 5 to 20 ns, charges the boost capacitors, and the inputs then move apart
* to +0.45 V differential for the track phase that is sampled. The step brings both top plates
* back near the common mode, where the comparator decides and its gate capacitance counts.
vinp input_p 0 pwl(0 {vcm} 10n {vcm} 11n {vcm + 0.225})
vinn input_n 0 pwl(0 {vcm} 10n {vcm} 11n {vcm - 0.225})
xinput_p input_p vinp 0 rppd w=2u l=0.5u
xinput_n input_n vinn 0 rppd w=2u l=0.5u

* sample clock and reset
* RST_N is low for the first 2 ns, as in the converter benches.
vclks clks_source 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0 19.95n 0 20.05n {vdd} 44.95n {vdd} 45.05n 0)
xclks clks clks_source bench 0 sg13g2_buf_4
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
xreset rst_n reset_source bench 0 sg13g2_buf_1

* comparator in reset, trim at zero
vlow low_source 0 0
xcomp_clk comp_clk low_source bench 0 sg13g2_buf_4
xtrim5 trim5 low_source bench 0 sg13g2_buf_1
xtrim4 trim4 low_source bench 0 sg13g2_buf_1
xtrim3 trim3 low_source bench 0 sg13g2_buf_1
xtrim2 trim2 low_source bench 0 sg13g2_buf_1
xtrim1 trim1 low_source bench 0 sg13g2_buf_1
xtrim0 trim0 low_source bench 0 sg13g2_buf_1

* driver inputs in the reset state
* Halves a and the LSB capacitors sit at VREF and halves b at VSS. The inputs that stay put
* share one buffer a level, because their nets carry no signal.
vhigh high_source 0 {vdd}
xhigh high high_source bench 0 sg13g2_buf_4
xlow low low_source bench 0 sg13g2_buf_4

* window step
* As for a positive input, half a of the p array steps down and half b of the n array steps up.
vstep_down step_down_source 0 pwl(0 {vdd} {step_start} {vdd} {step_start + 0.1n} 0)
vstep_up step_up_source 0 pwl(0 0 {step_start} 0 {step_start + 0.1n} {vdd})
xstep_down p_a3 step_down_source bench 0 sg13g2_buf_1
xstep_up n_b3 step_up_source bench 0 sg13g2_buf_1

xcore vdd 0 vref vinp vinn clks rst_n comp_clk dec
+ p_a3 high high high low low low low high high high high high
+ high high high high n_b3 low low low high high high high high
+ trim5 trim4 trim3 trim2 trim1 trim0 chows_core

* reference array
* A cdac of its own gives the array's capacitance by AC current through its bottom plates. Its
* dummy unit sits on vss with the top wiring, out of that current.
varray_drive array_top 0 dc 0 ac 1
xarray array_top bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
vbottom bottom 0 0

.control
save v(xcore.top_p) v(xcore.top_n) v(p_a3) v(bench) v(xcore.p_plate_a256) v(xcore.n_plate_b256) i(vbottom)

* array capacitance at 1 MHz
ac lin 1 1meg 1meg
let bottom_ff = imag(i(vbottom))/(2*pi*1e6)*1e15
echo "bottom_ff = $&bottom_ff"

* A largest step of 25 ps kept the fitted time constant within 1 % of a run at 10 ps at tt_1v20_27c.
tran 10p $&stop 0 25p
let half = v(bench)[0]/2
let top = v(xcore.top_p) - v(xcore.top_n)
meas tran edge_time when v(p_a3)=half fall=1
meas tran top_before find top at=$&step_start
meas tran top_final find top at=$&settled
meas tran plate_a_before find v(xcore.p_plate_a256) at=$&step_start
meas tran plate_a_final find v(xcore.p_plate_a256) at=$&settled
meas tran plate_b_before find v(xcore.n_plate_b256) at=$&step_start
meas tran plate_b_final find v(xcore.n_plate_b256) at=$&settled
wrdata step.txt top
.endc
.end
