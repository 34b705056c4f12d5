.subckt comparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd vss

* tail bias
* 102 kohm of rppd from VREF, not VDD, so that the tail currents do not follow the supply: a
* code trimmed at 1.2 V then held at 1.08 V moved 0.4 mV with the resistor on VDD. rppd drifts
* far less than rhigh. 4.5 uA at typical, drawn from VREF.
xbias_resistor vref bias vss rppd w=0.5e-6 l=192e-6
* one 2 um finger like each finger of the tails, so that each tail finger carries 4.5 uA
xbias_diode bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 pF holds bias against the tails' kick
xbias_decouple vdd bias vdd vdd sg13_lv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* input pair
* 252 uA for the pair's 72 squares, at half the first cut's density in the tail for saturation
* margin. Twice the first cut's pair current, because the drawn block's 100 fF of wiring on dip and
* din slowed the decision at ss_1v08_0c past 3 ns on the first cut's current.
xtail tail bias foot vss sg13_lv_nmos w=112u l=0.5u ng=56 as=22.5p ad=21.3p ps=142.5u pd=133.3u
* 18 uA a micron, under 10 mV drop at ss
xfoot foot clk vss vss sg13_lv_nmos w=14u l=0.13u ng=14 as=2.96p ad=2.96p ps=21.9u pd=21.9u
* 72 fingers of 0.15 x 0.3 um, near the first cut's 73, which keep Cp and the power down; 72
* splits into the four equal parts of the common centroid
xinput_p dip inp tail vss sg13_lv_nmos w=10.8u l=0.3u ng=72 as=2.074p ad=2.074p ps=38.6u pd=38.6u
xinput_n din inn tail vss sg13_lv_nmos w=10.8u l=0.3u ng=72 as=2.074p ad=2.074p ps=38.6u pd=38.6u
* twice the first cut's precharge, which recharges the wired dip well within the low phase
xprecharge_p dip clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.54p ad=0.38p ps=4.72u pd=2.76u
xprecharge_n din clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.54p ad=0.38p ps=4.72u pd=2.76u

* trim pair
* 24 fingers to the input tail's 56: 108 uA for 31 squares, the input pair's current density
xtrim_tail trim_tail bias trim_foot vss sg13_lv_nmos w=48u l=0.5u ng=24 as=10.3p ad=9.1p ps=66.3u pd=57.1u
xtrim_foot trim_foot clk vss vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.44p ps=10.9u pd=10.9u
* Units of 0.3 x 0.6 um keep the input fingers' W/L of 0.5 at four times their area (9 mV of Vt
* sigma), so a unit is a seventy-second of the input pair. A larger unit matches better, but its
* source node, which floats up in reset, then carries so much gate capacitance that the trim
* pair starts late in each decision and loses strength.
xtrim_p0 dip gate_p0 trim_tail vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrim_n0 din gate_n0 trim_tail vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrim_p1 dip gate_p1 trim_tail vss sg13_lv_nmos w=0.6u l=0.6u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xtrim_n1 din gate_n1 trim_tail vss sg13_lv_nmos w=0.6u l=0.6u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xtrim_p2 dip gate_p2 trim_tail vss sg13_lv_nmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xtrim_n2 din gate_n2 trim_tail vss sg13_lv_nmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xtrim_p3 dip gate_p3 trim_tail vss sg13_lv_nmos w=2.4u l=0.6u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xtrim_n3 din gate_n3 trim_tail vss sg13_lv_nmos w=2.4u l=0.6u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xtrim_p4 dip gate_p4 trim_tail vss sg13_lv_nmos w=4.8u l=0.6u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xtrim_n4 din gate_n4 trim_tail vss sg13_lv_nmos w=4.8u l=0.6u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u

* trim levels
* 78.3, 21.7, 21.7 and 178.3 kohm put the taps at 0.665, 0.600 and 0.535 V, so dV is 130 mV;
* 3 uA from VREF. The trim pair's late start costs about a third of its static strength, so dV
* is well above the 76 mV that a static count of dV/72 a step would give.
xlevel_top vref level_high vss rppd w=0.5e-6 l=152.2e-6
xlevel_upper level_high level_middle vss rppd w=0.5e-6 l=41.9e-6
xlevel_lower level_middle level_low vss rppd w=0.5e-6 l=41.9e-6
xlevel_bottom level_low vss vss rppd w=0.5e-6 l=346.8e-6
* 1 pF a tap. The trim tail kicks every tap alike, by up to 60 mV at typical, which the trim
* pair's own tail takes out as common mode.
xdecouple_high level_high vss cap_cmim w=25.8e-6 l=25.8e-6
xdecouple_middle level_middle vss cap_cmim w=25.8e-6 l=25.8e-6
xdecouple_low level_low vss cap_cmim w=25.8e-6 l=25.8e-6

* sign
* With TRIM5 high the p gates of a set segment take the low level, so that dip falls more slowly
* and the threshold rises.
xsign_n sign_bar trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsign_p sign_bar trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 8 um: wider gates on the shift lines changed no step.
xswap_p_low_n shift_p trim5 level_low vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswap_p_low_p shift_p sign_bar level_low vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswap_p_high_n shift_p sign_bar level_high vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswap_p_high_p shift_p trim5 level_high vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswap_n_high_n shift_n trim5 level_high vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswap_n_high_p shift_n sign_bar level_high vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswap_n_low_n shift_n sign_bar level_low vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswap_n_low_p shift_n trim5 level_low vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* segment 0 gates
* Each gate is as wide as the unit gates it holds against the kick of the trim tail, so that
* every segment's gates settle alike and the steps stay binary.
xbit0_n bit0_bar trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit0_p bit0_bar trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold_p0_n gate_p0 bit0_bar level_middle vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_p0_p gate_p0 trim0 level_middle vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshift_p0_n gate_p0 trim0 shift_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshift_p0_p gate_p0 bit0_bar shift_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n0_n gate_n0 bit0_bar level_middle vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n0_p gate_n0 trim0 level_middle vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshift_n0_n gate_n0 trim0 shift_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshift_n0_p gate_n0 bit0_bar shift_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* segment 1 gates
xbit1_n bit1_bar trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit1_p bit1_bar trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold_p1_n gate_p1 bit1_bar level_middle vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xhold_p1_p gate_p1 trim1 level_middle vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xshift_p1_n gate_p1 trim1 shift_p vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xshift_p1_p gate_p1 bit1_bar shift_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xhold_n1_n gate_n1 bit1_bar level_middle vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xhold_n1_p gate_n1 trim1 level_middle vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xshift_n1_n gate_n1 trim1 shift_n vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xshift_n1_p gate_n1 bit1_bar shift_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* segment 2 gates
xbit2_n bit2_bar trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit2_p bit2_bar trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold_p2_n gate_p2 bit2_bar level_middle vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xhold_p2_p gate_p2 trim2 level_middle vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xshift_p2_n gate_p2 trim2 shift_p vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xshift_p2_p gate_p2 bit2_bar shift_p vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xhold_n2_n gate_n2 bit2_bar level_middle vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xhold_n2_p gate_n2 trim2 level_middle vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xshift_n2_n gate_n2 trim2 shift_n vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xshift_n2_p gate_n2 bit2_bar shift_n vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* segment 3 gates
xbit3_n bit3_bar trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit3_p bit3_bar trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold_p3_n gate_p3 bit3_bar level_middle vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xhold_p3_p gate_p3 trim3 level_middle vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xshift_p3_n gate_p3 trim3 shift_p vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xshift_p3_p gate_p3 bit3_bar shift_p vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xhold_n3_n gate_n3 bit3_bar level_middle vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xhold_n3_p gate_n3 trim3 level_middle vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xshift_n3_n gate_n3 trim3 shift_n vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xshift_n3_p gate_n3 bit3_bar shift_n vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* segment 4 gates
xbit4_n bit4_bar trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbit4_p bit4_bar trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold_p4_n gate_p4 bit4_bar level_middle vss sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xhold_p4_p gate_p4 trim4 level_middle vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xshift_p4_n gate_p4 trim4 shift_p vss sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xshift_p4_p gate_p4 bit4_bar shift_p vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xhold_n4_n gate_n4 bit4_bar level_middle vss sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xhold_n4_p gate_n4 trim4 level_middle vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xshift_n4_n gate_n4 trim4 shift_n vss sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xshift_n4_p gate_n4 bit4_bar shift_n vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* second stage
* Each output is an inverter on its first-stage node, with a cross-coupled pair on top, so that no
* current flows from vdd to vss while the first stage discharges.
* The drive devices take dip and din as the second stage's input, so their Vt mismatch counts
* whole against the first stage's gain: twice the first cut's width.
xdrive_p latch_p dip vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xdrive_n latch_n din vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* as wide as the drive device, four times the first cut's, against the drawn block's 25 fF of
* wiring on each output
xlatch_pp outp outn latch_p vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xlatch_pn outn outp latch_n vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* half the latch PMOS: the pull-down regenerates, the drive devices set the start
xlatch_np outp outn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatch_nn outn outp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* holds outp low through reset; four times the first cut's area, since its Vt mismatch sets
* when outp is let go
xrelease_p outp dip vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrelease_n outn din vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* set-reset latch
* The p path sets hold_bar low in one stage, the n path raises it through two stacked PMOS,
* so the stack is twice the pull-down's width.
xset_np hold_bar outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_nq hold_bar hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_pp set_mid outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xset_pq hold_bar hold set_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset_nn hold outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_nq hold hold_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_pn reset_mid outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset_pq hold hold_bar reset_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.74 and 1.12 um: drives the capture flip-flop and 8 fF of line well inside the bit cycle
xdec_n dec hold_bar vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xdec_p dec hold_bar vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

.ends
