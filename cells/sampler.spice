.subckt sampler vin top clks reset_n vref vdd vss

* clock buffer
* 1 and 2 um: each stage turns over in about 0.1 ns into the next and into xoff
* clock_bar turns the switch off one gate after the falling clks edge, clock_late releases the boost bottom only after the gate has been pulled down
* The first stage is a NAND of clks and reset_n, so the switch holds while RST_N is low. Both
* series devices are 2 um, the pull-down of the 1 um inverter that it replaces, and the falling
* clks edge still turns the switch off through one 2 um PMOS.
xn_bar clock_bar clks reset_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_reset reset_stack reset_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_bar clock_bar clks vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 um: only holds clock_bar high in reset, and adds little load to the sampling edge
xp_reset clock_bar reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1 and 4 um: xkick couples the boost bottom's rise at track start into clock, and a 1 um pull-up
* let clock sit 3 mV above vdd for 0.3 ns across the gates that it drives
xn_clock clock clock_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_clock clock clock_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.88p ad=0.76p ps=6.76u pd=4.76u

* boost bottom release
* At track start the boost bottom must stay on vss until xfollow conducts. Released one inverter
* after clock, it floated for 0.3 ns while the gate drew charge from the boost capacitor, and went
* 0.15 V below vss at ss, 1.32 V and 0 C, which put 1.43 V across xkick.
* 0.15 and 0.3 um into 25 fF: about 0.3 ns at ss, long enough for the gate to pass xfollow's threshold
xn_wait_bar clock_wait_bar clock vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_wait_bar clock_wait_bar clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwait clock_wait_bar vss cap_cmim w=4u l=4u
* 0.5 and 1 um: squares the slow edge up for the last stage
xn_wait clock_wait clock_wait_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_wait clock_wait clock_wait_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_late clock_late clock_wait vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_late clock_late clock_wait vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost capacitor charged to vdd in hold
* 13 um square, 256 fF: about 7 times the gate node, so the gate rises to about 0.88 vdd above vin
xboost boost_top boost_bottom cap_cmim w=13u l=13u
* 1 um: restores the charge lost to the gate node within the 75 ns hold
xcharge boost_top gate vdd boost_top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 um: empties the boost bottom in about 2 ns, and injects half the charge of 2 um when it turns off
xbottom boost_bottom clock_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate boost in track
* 0.3 um: the gate takes 0.5 to 1 ns to rise, so the top plate follows it from the old sample. At
* 2 um the gate reached vin plus the boost before the 3.2 pF top plate had moved, and a full-scale
* step put 1.44 V from gate to top plate at ff_1v32_85c.
xlift gate lift_gate boost_top boost_top sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2 um: moves the boost bottom to vin within 1 ns
xfollow boost_bottom gate vin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 um: pulls lift_gate down to the boost bottom within the first 0.2 ns of track, and couples
* little of the boost bottom's rise back into clock
xkick lift_gate clock boost_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds lift_gate at vin where vin is too close to vdd for xkick to conduct
xhold lift_gate gate boost_bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.15 by 0.5 um: only lifts lift_gate to boost_top in hold, where nothing is in a hurry. It must
* lose to xkick even with the boost bottom at vin: at 0.5 um it held lift_gate high against xkick in
* the operating point, a second stable state with the gate unboosted and the boost bottom floating,
* where the converter's operating point failed at three of the nine corners.
xrelease lift_gate gate boost_top boost_top sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate discharge in hold
* xprotect keeps the drain of xoff below vdd while the gate is boosted
xprotect gate vdd stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: discharges the 35 fF gate node in about 0.2 ns, so the sampling instant stays sharp
xoff stack clock_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sampling switch
* 10 um in 4 fingers: about 250 ohm at 1.05 V input at ss, and a shared drain of 1.9 um2 on the top plate
xswitch top gate vin vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* top plate held at vref in reset
* In hold the top plate has no DC path, and in track at DC the unboosted switch is off for inputs
* near vdd, so the converter had no settled operating point at time zero. While RST_N is low this
* device holds the top plate at vref and the switch holds, so every node has one DC state. Held at
* vdd instead, the top plates left the comparator's tail at 1.18 V, and its first decision after
* reset was not made within the high phase at ss, 1.32 V and 0 C.
* 0.15 by 2 um: in conversion its gate sits at vdd, above both ends (0.27 V above a 1.05 V plate at
* ff_1v32_85c), so it leaks less than the 27 pA that it would with its gate at its source
xclear top reset_n vref vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends sampler
