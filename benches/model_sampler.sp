model sampler: both samplers of the converter's front end on a sine, held values at each sampling instant
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/chows_core.spice
.options klu reltol=1e-4

* The command bench sets frequency, amplitude (differential peak), period and count. Its period
* lets count samples fall at evenly spaced phases of the sine, coherent equivalent-time sampling,
* so that a short run gives the phases of a whole cycle.
.param first_fall=25n read_after=20n
.csparam period={period}
.csparam count={count}
.csparam first_fall={first_fall}
.csparam read_after={read_after}
.csparam stop={first_fall + count*period + read_after + 1n}

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreference reference_source 0 {vref}
xreference reference_source vref 0 rppd w=4u l=0.5u

* inputs through 100 ohm
vinp input_p 0 sin({vcm} {amplitude/2} {frequency} 0 0 0)
vinn input_n 0 sin({vcm} {amplitude/2} {frequency} 0 0 180)
xinput_p input_p vinp 0 rppd w=2u l=0.5u
xinput_n input_n vinn 0 rppd w=2u l=0.5u

* sample clock and reset
* CLKS is high for 25 ns a period, as in the converter. RST_N is low for the first 2 ns, as in
* the converter benches, so the run starts from the samplers' hold state. The first sample, at
* first_fall, is not read, as the converter benches read none of their first conversion.
vclks clks_source 0 pulse({vdd} 0 {first_fall - 0.05n} 100p 100p {period - 25.1n} {period})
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

* driver inputs in the reset state, as while the converter tracks
vhigh high_source 0 {vdd}
xhigh high high_source bench 0 sg13g2_buf_4
xlow low low_source bench 0 sg13g2_buf_4

xcore vdd 0 vref vinp vinn clks rst_n comp_clk dec
+ high high high high low low low low high high high high high
+ high high high high low low low low high high high high high
+ trim5 trim4 trim3 trim2 trim1 trim0 chows_core

.control
save v(xcore.top_p) v(xcore.top_n)
* The largest step is 1 ns, because the hold phases carry no signal and the clock edges set their
* own short steps. Against 0.1 ns at ss_1v08_0c, the second harmonic moved 0.6 dB and the third 0.01 dB.
tran 100p $&stop 0 1n
let top = v(xcore.top_p) - v(xcore.top_n)
let index = 1
while index <= count
  let at = first_fall + index*period + read_after
  meas tran held find top at=$&at
  set k = "$&index"
  echo "held_$k = $&held"
  let index = index + 1
end
.endc
.end
