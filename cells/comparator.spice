.subckt comparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd vss

* tail bias
* 102 kohm of rppd from VREF, not VDD, so that the tail currents do not follow the supply: a
* code trimmed at 1.2 V then held at 1.08 V moved 0.4 mV with the resistor on VDD. rppd drifts
* far less than rhigh. 4.5 uA at typical, drawn from VREF.
xbias_resistor vref bias vss rppd w=0.5e-6 l=192e-6
* one 2 um finger like each finger of the input pair's tail, so that each of those carries 4.5 uA
xbias_diode bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 pF to vss, the tails' own source, holds bias against the tails' kick; a capacitor to vdd
* would couple the controller's supply bounce into both tails
xbias_decouple bias vss cap_cmim w=18.3e-6 l=18.3e-6

* clock buffer
* The comparator buffers its clock pin, so that the edge on both feet and the precharge devices
* does not depend on the controller's clock gate.
* a quarter of the output stage, for a fanout near 4 and about 8 fF on the pin
xclock_in_n clock_bar clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xclock_in_p clock_bar clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
* 30 um of feet and 4 um of precharge gates, about 60 fF with wiring: clock follows the pin by
* about 0.2 ns at ss
xclock_out_n clock clock_bar vss vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xclock_out_p clock clock_bar vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u

* input pair
* 378 uA, three times the first cut's pair current. The first stage spends C*VDD^2 a decision
* whatever its current, so the current buys decision time at ss_1v08_0c at no cost in energy.
xtail tail bias foot vss sg13_lv_nmos w=168u l=0.5u ng=84 as=32.52p ad=31.92p ps=204.5u pd=199.9u
* 18 uA a micron, under 10 mV drop at ss
xfoot foot clock vss vss sg13_lv_nmos w=21u l=0.13u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u
* Four bias fingers across the foot hold about 20 uA through the pair in the low phase, so that
* the tail settles within each low phase. Without them it floats up for as long as the clock is
* stopped, and the polarity decision after the six idle cycles started late and took a trim
* 10 to 17 % weaker than the nine decisions after it.
xfoot_keeper foot bias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.52p ad=2.72p ps=9.52u pd=18.72u
* 16 fingers of 1 um, four to each quarter of the common centroid, so that dip and din stay a few
* microns long. At 0.675 um a finger the full-trim shift grew 5.6 % when the common mode fell from
* 0.600 to 0.573 V at ss_1v08_0c (schematic), and a held code drifted with it, against under 3 % here.
xinput_p dip inp tail vss sg13_lv_nmos w=16u l=0.3u ng=16 as=2.61p ad=2.32p ps=21.3u pd=18.7u
xinput_n din inn tail vss sg13_lv_nmos w=16u l=0.3u ng=16 as=2.61p ad=2.32p ps=21.3u pd=18.7u
* twice the first cut's precharge, which recharges the wired dip well within the low phase
xprecharge_p dip clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.54p ad=0.38p ps=4.72u pd=2.76u
xprecharge_n din clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.54p ad=0.38p ps=4.72u pd=2.76u

* trim pair
* each tile's tail shares one foot, 18 uA a micron
xtrim_foot trim_foot clock vss vss sg13_lv_nmos w=9u l=0.13u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
* Half the pair's keeper, about 0.3 uA a tile in the low phase, for the same reason. With no
* keeper here the polarity decision's trim was 39 % weaker, and with one as wide as the pair's
* 6 % weaker: the tiles must settle as fast as the pair, relative to their current.
xtrim_foot_keeper trim_foot bias vss vss sg13_lv_nmos w=4u l=0.5u ng=4 as=0.76p ad=1.06p ps=5.52u pd=8.12u

* The trim is 31 like tiles, and segment k is 2^k of them joined by its gate lines. A tile is a
* 2.4 um tail finger at the input pair's current density, 5.4 uA, with a p unit and an n unit of
* 0.3 x 0.6 um on a tail node of its own. Drawn as segments, each with one tail, the small segments'
* tail nodes carried several times the wiring a unit of the large ones, started later in each
* decision and were weaker a unit, which made the 7 to 8 and 15 to 16 carries the largest steps.
* Units of W/L 0.5 are a 107th of the input pair's W/L, with 9 mV of Vt sigma. A larger
* unit matches better, but its tail node, which floats up in reset, then carries so much gate
* capacitance that the tile starts late in each decision and loses strength.

* segment 0 tiles
xtile_tail0 tile_tail0 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p0 dip gate_p0 tile_tail0 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n0 din gate_n0 tile_tail0 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 1 tiles
xtile_tail1 tile_tail1 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p1 dip gate_p1 tile_tail1 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n1 din gate_n1 tile_tail1 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail2 tile_tail2 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p2 dip gate_p1 tile_tail2 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n2 din gate_n1 tile_tail2 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 2 tiles
xtile_tail3 tile_tail3 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p3 dip gate_p2 tile_tail3 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n3 din gate_n2 tile_tail3 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail4 tile_tail4 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p4 dip gate_p2 tile_tail4 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n4 din gate_n2 tile_tail4 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail5 tile_tail5 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p5 dip gate_p2 tile_tail5 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n5 din gate_n2 tile_tail5 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail6 tile_tail6 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p6 dip gate_p2 tile_tail6 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n6 din gate_n2 tile_tail6 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 3 tiles
xtile_tail7 tile_tail7 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p7 dip gate_p3 tile_tail7 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n7 din gate_n3 tile_tail7 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail8 tile_tail8 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p8 dip gate_p3 tile_tail8 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n8 din gate_n3 tile_tail8 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail9 tile_tail9 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p9 dip gate_p3 tile_tail9 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n9 din gate_n3 tile_tail9 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail10 tile_tail10 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p10 dip gate_p3 tile_tail10 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n10 din gate_n3 tile_tail10 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail11 tile_tail11 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p11 dip gate_p3 tile_tail11 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n11 din gate_n3 tile_tail11 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail12 tile_tail12 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p12 dip gate_p3 tile_tail12 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n12 din gate_n3 tile_tail12 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail13 tile_tail13 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p13 dip gate_p3 tile_tail13 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n13 din gate_n3 tile_tail13 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail14 tile_tail14 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p14 dip gate_p3 tile_tail14 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n14 din gate_n3 tile_tail14 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* segment 4 tiles
xtile_tail15 tile_tail15 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p15 dip gate_p4 tile_tail15 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n15 din gate_n4 tile_tail15 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail16 tile_tail16 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p16 dip gate_p4 tile_tail16 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n16 din gate_n4 tile_tail16 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail17 tile_tail17 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p17 dip gate_p4 tile_tail17 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n17 din gate_n4 tile_tail17 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail18 tile_tail18 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p18 dip gate_p4 tile_tail18 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n18 din gate_n4 tile_tail18 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail19 tile_tail19 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p19 dip gate_p4 tile_tail19 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n19 din gate_n4 tile_tail19 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail20 tile_tail20 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p20 dip gate_p4 tile_tail20 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n20 din gate_n4 tile_tail20 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail21 tile_tail21 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p21 dip gate_p4 tile_tail21 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n21 din gate_n4 tile_tail21 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail22 tile_tail22 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p22 dip gate_p4 tile_tail22 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n22 din gate_n4 tile_tail22 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail23 tile_tail23 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p23 dip gate_p4 tile_tail23 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n23 din gate_n4 tile_tail23 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail24 tile_tail24 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p24 dip gate_p4 tile_tail24 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n24 din gate_n4 tile_tail24 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail25 tile_tail25 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p25 dip gate_p4 tile_tail25 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n25 din gate_n4 tile_tail25 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail26 tile_tail26 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p26 dip gate_p4 tile_tail26 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n26 din gate_n4 tile_tail26 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail27 tile_tail27 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p27 dip gate_p4 tile_tail27 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n27 din gate_n4 tile_tail27 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail28 tile_tail28 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p28 dip gate_p4 tile_tail28 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n28 din gate_n4 tile_tail28 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail29 tile_tail29 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p29 dip gate_p4 tile_tail29 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n29 din gate_n4 tile_tail29 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_tail30 tile_tail30 bias trim_foot vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xtile_p30 dip gate_p4 tile_tail30 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtile_n30 din gate_n4 tile_tail30 vss sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim levels
* About 79, 21, 21 and 179 kohm put the taps near 0.664, 0.600 and 0.536 V, so dV is 128 mV; 3 uA
* from VREF. The span grows about half as fast as dV here, because each tile's units already take
* most of its tail on one side. 105 mV, right for the pair of 0.675 um fingers, left the span near
* 27 mV at ss_1v08_0c with the wider pair, and 121 mV left it within 0.4 mV of the trim_range row.
xlevel_top vref level_high vss rppd w=0.5e-6 l=152.8e-6
xlevel_upper level_high level_middle vss rppd w=0.5e-6 l=41.17e-6
xlevel_lower level_middle level_low vss rppd w=0.5e-6 l=41.17e-6
xlevel_bottom level_low vss vss rppd w=0.5e-6 l=347.6e-6
* 0.6 pF a tap. The trim tail kicks every tap alike, which the trim pair takes out as common
* mode. Twice the capacitance left the shrinking of the steps toward full trim about as it was.
xdecouple_high level_high vss cap_cmim w=20e-6 l=20e-6
xdecouple_middle level_middle vss cap_cmim w=20e-6 l=20e-6
xdecouple_low level_low vss cap_cmim w=20e-6 l=20e-6

* sign
* With TRIM5 high the p gates of a set segment take the low level, so that dip falls more slowly
* and the threshold rises.
xsign_n sign_bar trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsign_p sign_bar trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 32 um: the gate charge of every set unit flows through these switches as the segment tails
* start, and at 8 um their drop took 6 % off full trim, enough to make the carries the largest steps.
xswap_p_low_n shift_p trim5 level_low vss sg13_lv_nmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xswap_p_low_p shift_p sign_bar level_low vdd sg13_lv_pmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xswap_p_high_n shift_p sign_bar level_high vss sg13_lv_nmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xswap_p_high_p shift_p trim5 level_high vdd sg13_lv_pmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xswap_n_high_n shift_n trim5 level_high vss sg13_lv_nmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xswap_n_high_p shift_n sign_bar level_high vdd sg13_lv_pmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xswap_n_low_n shift_n sign_bar level_low vss sg13_lv_nmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xswap_n_low_p shift_n trim5 level_low vdd sg13_lv_pmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u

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
* as wide as the drive device, four times the first cut's, against the wiring on each output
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
* so the stack is twice the pull-down's width. The latch outputs rise slowly at ss, so the
* inputs are 2 um and the stack 4 um, which switch while the outputs are still low.
xset_np hold_bar outp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xset_nq hold_bar hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_pp set_mid outp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xset_pq hold_bar hold set_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreset_nn hold outn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xreset_nq hold hold_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_pn reset_mid outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreset_pq hold hold_bar reset_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* twice a kit inverter: drives the controller's four gate inputs on dec and 8 fF of line in
* about 0.1 ns at ss
xdec_n dec hold_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdec_p dec hold_bar vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u

.ends
