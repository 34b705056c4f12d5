Chows power-up with the inputs held near full scale
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/chows_core.spice
.include $ROOT/benches/controller.inc
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.options method=gear reltol=1e-4

* supplies ramped from zero twice
* The analysis starts with every supply at 0 V. VDD, VREF and the bench supply rise in 20 ns, are
* cut at 405 ns while the inputs change sides, and rise again from 430 ns.
vdd vdd 0 pwl(0 0 20n {vdd} 405n {vdd} 415n 0 430n 0 450n {vdd})
vbench bench 0 pwl(0 0 20n {vdd} 405n {vdd} 415n 0 430n 0 450n {vdd})
vreference reference_source 0 pwl(0 0 20n {vref} 405n {vref} 415n 0 430n 0 450n {vref})
xreference reference_source vref 0 rppd w=4u l=0.5u

* clocks, reset and trim pins from kit buffers
* RST_N is held low through each ramp and released 10 ns after it.
vclkb clkb_source 0 pulse(0 {vdd} 3.075n 100p 100p 3.025n 6.25n)
vclks clks_source 0 pulse({vdd} 0 24.95n 100p 100p 74.9n 100n)
vreset reset_source 0 pwl(0 0 30n 0 30.1n {vdd} 405n {vdd} 405.1n 0 460n 0 460.1n {vdd})
xclkb clkb clkb_source bench 0 sg13g2_buf_4
xclks clks clks_source bench 0 sg13g2_buf_4
xreset rst_n reset_source bench 0 sg13g2_buf_1
vtrim5 trim_source5 0 {t5}
vtrim4 trim_source4 0 {t4}
vtrim3 trim_source3 0 {t3}
vtrim2 trim_source2 0 {t2}
vtrim1 trim_source1 0 {t1}
vtrim0 trim_source0 0 {t0}
xtrim5 trim5 trim_source5 bench 0 sg13g2_buf_1
xtrim4 trim4 trim_source4 bench 0 sg13g2_buf_1
xtrim3 trim3 trim_source3 bench 0 sg13g2_buf_1
xtrim2 trim2 trim_source2 bench 0 sg13g2_buf_1
xtrim1 trim1 trim_source1 bench 0 sg13g2_buf_1
xtrim0 trim0 trim_source0 bench 0 sg13g2_buf_1

* inputs through 100 ohm
* +0.84 V differential from the start, -0.84 V from 420 ns, while the supplies are off
vinp input_p 0 pwl(0 {vcm+0.42} 420n {vcm+0.42} 420.1n {vcm-0.42})
vinn input_n 0 pwl(0 {vcm-0.42} 420n {vcm-0.42} 420.1n {vcm+0.42})
xinput_p input_p vinp 0 rppd w=2u l=0.5u
xinput_n input_n vinn 0 rppd w=2u l=0.5u

xcore vdd 0 vref vinp vinn clks rst_n comp_clk dec
+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_l4 p_l3 p_l2 p_l1 p_l0
+ n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0 n_l4 n_l3 n_l2 n_l1 n_l0
+ trim5 trim4 trim3 trim2 trim1 trim0 chows_core

.control
save v(vdd) v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 50p 797n
linearize v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata codes.txt v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
