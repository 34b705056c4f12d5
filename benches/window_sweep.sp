Chows conversions in half-LSB steps across the 767 to 768 boundary
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/chows_core.spice
.include $ROOT/benches/controller.inc
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.options method=gear reltol=1e-4

.include $ROOT/benches/sources.inc

* inputs through 100 ohm
* A warm-up conversion at zero input, then twelve differential inputs from 441.0 mV in steps of
* half an LSB, each changed in the spare cycles before its track phase.
vinp input_p 0 pwl(0 {vcm} 90n {vcm} 90.1n {vcm+0.220500} 190n {vcm+0.220500} 190.1n {vcm+0.220939}
+ 290n {vcm+0.220939} 290.1n {vcm+0.221379} 390n {vcm+0.221379} 390.1n {vcm+0.221818}
+ 490n {vcm+0.221818} 490.1n {vcm+0.222258} 590n {vcm+0.222258} 590.1n {vcm+0.222697}
+ 690n {vcm+0.222697} 690.1n {vcm+0.223137} 790n {vcm+0.223137} 790.1n {vcm+0.223576}
+ 890n {vcm+0.223576} 890.1n {vcm+0.224016} 990n {vcm+0.224016} 990.1n {vcm+0.224455}
+ 1090n {vcm+0.224455} 1090.1n {vcm+0.224895} 1190n {vcm+0.224895} 1190.1n {vcm+0.225334})
vinn input_n 0 pwl(0 {vcm} 90n {vcm} 90.1n {vcm-0.220500} 190n {vcm-0.220500} 190.1n {vcm-0.220939}
+ 290n {vcm-0.220939} 290.1n {vcm-0.221379} 390n {vcm-0.221379} 390.1n {vcm-0.221818}
+ 490n {vcm-0.221818} 490.1n {vcm-0.222258} 590n {vcm-0.222258} 590.1n {vcm-0.222697}
+ 690n {vcm-0.222697} 690.1n {vcm-0.223137} 790n {vcm-0.223137} 790.1n {vcm-0.223576}
+ 890n {vcm-0.223576} 890.1n {vcm-0.224016} 990n {vcm-0.224016} 990.1n {vcm-0.224455}
+ 1090n {vcm-0.224455} 1090.1n {vcm-0.224895} 1190n {vcm-0.224895} 1190.1n {vcm-0.225334})
xinput_p input_p vinp 0 rppd w=2u l=0.5u
xinput_n input_n vinn 0 rppd w=2u l=0.5u

xcore vdd 0 vref vinp vinn clks rst_n comp_clk dec
+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_l4 p_l3 p_l2 p_l1 p_l0
+ n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0 n_l4 n_l3 n_l2 n_l1 n_l0
+ trim5 trim4 trim3 trim2 trim1 trim0 chows_core

.control
save v(vdd) v(comp_clk) v(dec) v(drdy) v(xcore.top_p) v(xcore.top_n) v(vinp) v(vinn)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 50p 1297n
let half = v(vdd)[0]/2
let lsb = 0.9/512
let difference = v(xcore.top_p) - v(xcore.top_n)

* top plates at each comparator edge, and the decision taken there
* The difference 0.5 ns before the edge shows whether the DAC was still moving.
let conversion = 1
while conversion <= 12
  let decision = 1
  while decision <= 10
    let edge = 10*conversion + decision
    meas tran edge_time when v(comp_clk)=half rise=$&edge
    let early_time = edge_time - 0.5e-9
    let late_time = edge_time + 2.5e-9
    meas tran at_edge find difference at=$&edge_time
    meas tran before_edge find difference at=$&early_time
    meas tran common find v(xcore.top_p) at=$&edge_time
    meas tran decided find v(dec) at=$&late_time
    let at_edge_lsb = at_edge/lsb
    let moving_lsb = (at_edge - before_edge)/lsb
    let common_mode = (2*common - at_edge)/2
    let output = decided gt half
    echo "conversion $&conversion decision $&decision: $&at_edge_lsb LSB at the edge, moved $&moving_lsb LSB in 0.5 ns, common mode $&common_mode V, dec $&output"
    let decision = decision + 1
  end
  let conversion = conversion + 1
end

* codes, read at each rise of DRDY
let conversion = 1
while conversion <= 13
  meas tran ready when v(drdy)=half rise=$&conversion
  let code = 0
  foreach bit dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
    meas tran level find v($bit) at=$&ready
    let code = 2*code + (level gt half)
  end
  echo "ready $&conversion: code $&code"
  let conversion = conversion + 1
end
.endc
.end
