sampler stress: gate oxide voltages of one sampler under full-scale steps at track start
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options klu reltol=1e-4

* supplies
vsampler vdd_sampler 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
vreference vref 0 {vref}

* input through 100 ohm
* The input moves in the hold phases, so each track phase starts with the top plate a full scale away:
* up from 0.15 to 1.05 V at 100 ns, down again at 200 ns.
vinput vin_source 0 pwl(0 0.15 30n 0.15 30.1n 1.05 130n 1.05 130.1n 0.15)
xrinput vin_source vin vss rppd w=2u l=0.5u

* sample clock and reset
* The run starts in reset, as the macro does, where the sampler holds and every node of it is
* driven. RST_N rises at 2 ns, and the first track phase, from 5 ns, is only a start-up.
vclks clks_source 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0
+ 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0)
xbuffer_clks clks clks_source vdd_bench vss sg13g2_buf_4
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
xbuffer_reset reset_n reset_source vdd_bench vss sg13g2_buf_1

* sampler and its load
xsampler vin top clks reset_n vref vdd_sampler vss sampler
* 46 um square, 3.18 pF, stands in for the capacitor DAC
xarray top vss cap_cmim w=46u l=46u
* top-plate wiring and the comparator's input gates
xwire_top top vss cparasitic c=50f

.control
save v(vin) v(top) v(clks) v(vdd_sampler) v(vref)
+ v(xsampler.clock_bar) v(xsampler.clock) v(xsampler.clock_wait_bar) v(xsampler.clock_wait) v(xsampler.clock_late) v(xsampler.gate) v(xsampler.lift_gate)
+ v(xsampler.boost_top) v(xsampler.boost_bottom) v(xsampler.stack) v(reset_n) v(xsampler.reset_stack)
tran 10p 250n 0 10p
linearize

* gate to source and gate to drain of every device
* The kit's transistors are symmetric, so both channel ends are taken and the larger counts.
let vdd_s = v(vdd_sampler)
let clks_n = v(clks)
let clock_bar = v(xsampler.clock_bar)
let clock = v(xsampler.clock)
let clock_wait_bar = v(xsampler.clock_wait_bar)
let clock_wait = v(xsampler.clock_wait)
let clock_late = v(xsampler.clock_late)
let gate = v(xsampler.gate)
let lift_gate = v(xsampler.lift_gate)
let boost_top = v(xsampler.boost_top)
let boost_bottom = v(xsampler.boost_bottom)
let stack = v(xsampler.stack)
let input = v(vin)
let plate = v(top)
let reset = v(reset_n)
let reset_stack = v(xsampler.reset_stack)

let xn_bar_d = clks_n - clock_bar
let xn_bar_s = clks_n - reset_stack
let xn_reset_d = reset - reset_stack
let xn_reset_s = reset
let xp_bar_d = clks_n - clock_bar
let xp_bar_s = clks_n - vdd_s
let xp_reset_d = reset - clock_bar
let xp_reset_s = reset - vdd_s
let xn_clock_d = clock_bar - clock
let xn_clock_s = clock_bar
let xp_clock_d = clock_bar - clock
let xp_clock_s = clock_bar - vdd_s
let xn_wait_bar_d = clock - clock_wait_bar
let xn_wait_bar_s = clock
let xp_wait_bar_d = clock - clock_wait_bar
let xp_wait_bar_s = clock - vdd_s
let xn_wait_d = clock_wait_bar - clock_wait
let xn_wait_s = clock_wait_bar
let xp_wait_d = clock_wait_bar - clock_wait
let xp_wait_s = clock_wait_bar - vdd_s
let xn_late_d = clock_wait - clock_late
let xn_late_s = clock_wait
let xp_late_d = clock_wait - clock_late
let xp_late_s = clock_wait - vdd_s
let xcharge_d = gate - boost_top
let xcharge_s = gate - vdd_s
let xbottom_d = clock_late - boost_bottom
let xbottom_s = clock_late
let xlift_d = lift_gate - gate
let xlift_s = lift_gate - boost_top
let xfollow_d = gate - boost_bottom
let xfollow_s = gate - input
let xkick_d = clock - lift_gate
let xkick_s = clock - boost_bottom
let xhold_d = gate - lift_gate
let xhold_s = gate - boost_bottom
let xrelease_d = gate - lift_gate
let xrelease_s = gate - boost_top
let xprotect_d = vdd_s - gate
let xprotect_s = vdd_s - stack
let xoff_d = clock_bar - stack
let xoff_s = clock_bar
let xswitch_d = gate - plate
let xswitch_s = gate - input
let xclear_d = reset - plate
let xclear_s = reset - v(vref)

* worst over the run after the start-up track phase
* A level counts only where it lasts 0.2 ns. Every inverter's output overshoots its rail by 30 to
* 90 mV for up to 0.1 ns as its input edge couples through the gate to drain overlap, and such
* spikes are left out of stress_v but kept in peak_v.
let window = time gt 30n
let samples = length(window)
let span = 20
let worst = 0
let peak = 0
set worst_name = none
set peak_name = none
foreach name xn_bar_d xn_bar_s xn_reset_d xn_reset_s xp_bar_d xp_bar_s xp_reset_d xp_reset_s xn_clock_d xn_clock_s xp_clock_d xp_clock_s xn_wait_bar_d xn_wait_bar_s xp_wait_bar_d xp_wait_bar_s xn_wait_d xn_wait_s xp_wait_d xp_wait_s xn_late_d xn_late_s xp_late_d xp_late_s xcharge_d xcharge_s xbottom_d xbottom_s xlift_d xlift_s xfollow_d xfollow_s xkick_d xkick_s xhold_d xhold_s xrelease_d xrelease_s xprotect_d xprotect_s xoff_d xoff_s xswitch_d xswitch_s xclear_d xclear_s
  let level = abs($name)*window
  let held = level[0,samples-span-1]
  let shift = 1
  while shift <= span
    let later = level[shift,samples-span-1+shift]
    let held = (held lt later)*held + (held ge later)*later
    let shift = shift + 1
  end
  let value = vecmax(held)
  if value > worst
    let worst = value
    set worst_name = $name
  end
  let value = vecmax(level)
  if value > peak
    let peak = value
    set peak_name = $name
  end
end

echo "stress_v = $&worst"
echo "stress across $worst_name"
echo "peak_v = $&peak"
echo "peak across $peak_name"
echo "(gate to drain _d and gate to source _s, as the cell names its terminals)"
.endc
.end
