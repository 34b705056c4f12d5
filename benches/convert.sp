Chows conversion of sixteen DC inputs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/chows_core.spice
.include $ROOT/benches/controller.inc
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
* Decks of the whole converter keep Gear's method and ngspice's default solver, because with KLU
* a dc16 conversion and a start stopped on too small a time step at the bench supply.
.options method=gear reltol=1e-4

* converter core
* Read before every other device, so that its comparator draws the mismatch that the trim bench
* found its code on.
xcore vdd 0 vref vinp vinn clks rst_n comp_clk dec
+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_l4 p_l3 p_l2 p_l1 p_l0
+ n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0 n_l4 n_l3 n_l2 n_l1 n_l0
+ trim5 trim4 trim3 trim2 trim1 trim0 chows_core

.include $ROOT/benches/sources.inc

* inputs through 100 ohm
* The first conversion, at zero input, lets the samplers' boost capacitors charge from power-up and is not
* read. Then one DC level for each conversion, -0.84 V to +0.84 V in 0.112 V steps, changed in the
* spare cycles before its track phase.
vinp input_p 0 pwl(0 {vcm} 90n {vcm} 90.1n {vcm-0.42}
+ 190n {vcm-0.42} 190.1n {vcm-0.364} 290n {vcm-0.364} 290.1n {vcm-0.308} 390n {vcm-0.308} 390.1n {vcm-0.252}
+ 490n {vcm-0.252} 490.1n {vcm-0.196} 590n {vcm-0.196} 590.1n {vcm-0.14} 690n {vcm-0.14} 690.1n {vcm-0.084}
+ 790n {vcm-0.084} 790.1n {vcm-0.028} 890n {vcm-0.028} 890.1n {vcm+0.028} 990n {vcm+0.028} 990.1n {vcm+0.084}
+ 1090n {vcm+0.084} 1090.1n {vcm+0.14} 1190n {vcm+0.14} 1190.1n {vcm+0.196} 1290n {vcm+0.196} 1290.1n {vcm+0.252}
+ 1390n {vcm+0.252} 1390.1n {vcm+0.308} 1490n {vcm+0.308} 1490.1n {vcm+0.364} 1590n {vcm+0.364} 1590.1n {vcm+0.42})
vinn input_n 0 pwl(0 {vcm} 90n {vcm} 90.1n {vcm+0.42}
+ 190n {vcm+0.42} 190.1n {vcm+0.364} 290n {vcm+0.364} 290.1n {vcm+0.308} 390n {vcm+0.308} 390.1n {vcm+0.252}
+ 490n {vcm+0.252} 490.1n {vcm+0.196} 590n {vcm+0.196} 590.1n {vcm+0.14} 690n {vcm+0.14} 690.1n {vcm+0.084}
+ 790n {vcm+0.084} 790.1n {vcm+0.028} 890n {vcm+0.028} 890.1n {vcm-0.028} 990n {vcm-0.028} 990.1n {vcm-0.084}
+ 1090n {vcm-0.084} 1090.1n {vcm-0.14} 1190n {vcm-0.14} 1190.1n {vcm-0.196} 1290n {vcm-0.196} 1290.1n {vcm-0.252}
+ 1390n {vcm-0.252} 1390.1n {vcm-0.308} 1490n {vcm-0.308} 1490.1n {vcm-0.364} 1590n {vcm-0.364} 1590.1n {vcm-0.42})
xinput_p input_p vinp 0 rppd w=2u l=0.5u
xinput_n input_n vinn 0 rppd w=2u l=0.5u

.control
save v(vdd) v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vdd)
tran 50p 1697n
linearize v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata codes.txt v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
setplot tran1
meas tran vdd_charge integ i(vdd) from=200n to=1600n
let power_uw = -vdd_charge * v(vdd)[0] / 1400n * 1e6
echo "vdd_power_uw = $&power_uw"
.endc
.end
