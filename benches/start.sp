Chows started at time zero with the inputs at either end of the range
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/chows_core.spice
.include $ROOT/benches/controller.inc
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param side=1
.options method=gear reltol=1e-4

xcore vdd 0 vref vinp vinn clks rst_n comp_clk dec
+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_l4 p_l3 p_l2 p_l1 p_l0
+ n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0 n_l4 n_l3 n_l2 n_l1 n_l0
+ trim5 trim4 trim3 trim2 trim1 trim0 chows_core

.include $ROOT/benches/sources.inc

* inputs through 100 ohm
* The analysis starts from the operating point with the supplies up, RST_N low and the inputs
* side times 0.45 V from the common mode. The start bench runs it at +0.9 V and at -0.9 V.
vinp input_p 0 {vcm + side*0.45}
vinn input_n 0 {vcm - side*0.45}
xinput_p input_p vinp 0 rppd w=2u l=0.5u
xinput_n input_n vinn 0 rppd w=2u l=0.5u

.control
save v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 50p 330n
linearize v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata codes.txt v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
