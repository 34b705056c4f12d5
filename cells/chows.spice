.include chows_core.spice
* The controller netlist is made from rtl/chows_ctrl.sv by make syn, and is not committed.
.include ../build/syn/chows_ctrl.spice

.subckt chows VDD VSS VREF VINP VINN CLKB CLKS RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

xcore VDD VSS VREF VINP VINN CLKS RST_N comp_clk dec
+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 p_l4 p_l3 p_l2 p_l1 p_l0
+ n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0 n_l4 n_l3 n_l2 n_l1 n_l0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 chows_core

xcontroller CLKB CLKS RST_N dec comp_clk
+ p_a3 p_a2 p_a1 p_a0 p_b3 p_b2 p_b1 p_b0 n_a3 n_a2 n_a1 n_a0 n_b3 n_b2 n_b1 n_b0
+ p_l4 p_l3 p_l2 p_l1 p_l0 n_l4 n_l3 n_l2 n_l1 n_l0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDD VSS chows_ctrl

.ends chows
