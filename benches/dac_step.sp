dac step: one side of sampler, capacitor DAC and drivers
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options klu reltol=1e-4

* supplies
vsampler vdd_sampler 0 {vdd}
vdrivers vdd_drivers 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0

* reference through 50 ohm
vreference vref_source 0 {vref}
xrreference vref_source vref vss rppd w=4u l=0.5u

* input through 100 ohm
* 0.15 V is sampled first and 1.05 V in the second track phase, a full-scale step on the top plate
vinput vin_source 0 pwl(0 0.15 30n 0.15 30.1n 1.05)
xrinput vin_source vin vss rppd w=2u l=0.5u

* sample clock and reset
* RST_N is low for the first 2 ns, as in the converter benches.
vclks clks_source 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0)
xbuffer_clks clks clks_source vdd_bench vss sg13g2_buf_4
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
xbuffer_reset reset_n reset_source vdd_bench vss sg13g2_buf_1

* driver inputs
* b256 steps up at 35 ns and a256 down at 43 ns, and every other driver cycles once, so that the drivers' power covers about the switching of one conversion of both sides
vsource_a256 source_a256 0 pwl(0 {vdd} 43n {vdd} 43.1n 0 51n 0 51.1n {vdd})
vsource_b256 source_b256 0 pwl(0 0 35n 0 35.1n {vdd} 51n {vdd} 51.1n 0)
vsource_a128 source_a128 0 pwl(0 {vdd} 62n {vdd} 62.1n 0 70n 0 70.1n {vdd})
vsource_b128 source_b128 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0)
vsource_a64 source_a64 0 pwl(0 {vdd} 62n {vdd} 62.1n 0 70n 0 70.1n {vdd})
vsource_b64 source_b64 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0)
vsource_a32 source_a32 0 pwl(0 {vdd} 62n {vdd} 62.1n 0 70n 0 70.1n {vdd})
vsource_b32 source_b32 0 pwl(0 0 55n 0 55.1n {vdd} 70n {vdd} 70.1n 0)
vsource_l16 source_l16 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 70n 0 70.1n {vdd})
vsource_l8 source_l8 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 70n 0 70.1n {vdd})
vsource_l4 source_l4 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 70n 0 70.1n {vdd})
vsource_l2 source_l2 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 70n 0 70.1n {vdd})
vsource_l1 source_l1 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 70n 0 70.1n {vdd})
xbuffer_a256 in_a256 source_a256 vdd_bench vss sg13g2_buf_1
xbuffer_b256 in_b256 source_b256 vdd_bench vss sg13g2_buf_1
xbuffer_a128 in_a128 source_a128 vdd_bench vss sg13g2_buf_1
xbuffer_b128 in_b128 source_b128 vdd_bench vss sg13g2_buf_1
xbuffer_a64 in_a64 source_a64 vdd_bench vss sg13g2_buf_1
xbuffer_b64 in_b64 source_b64 vdd_bench vss sg13g2_buf_1
xbuffer_a32 in_a32 source_a32 vdd_bench vss sg13g2_buf_1
xbuffer_b32 in_b32 source_b32 vdd_bench vss sg13g2_buf_1
xbuffer_l16 in_l16 source_l16 vdd_bench vss sg13g2_buf_1
xbuffer_l8 in_l8 source_l8 vdd_bench vss sg13g2_buf_1
xbuffer_l4 in_l4 source_l4 vdd_bench vss sg13g2_buf_1
xbuffer_l2 in_l2 source_l2 vdd_bench vss sg13g2_buf_1
xbuffer_l1 in_l1 source_l1 vdd_bench vss sg13g2_buf_1

* drivers
xdriver_a256 in_a256 a256 vdd_drivers vref vss driver units=128
xdriver_b256 in_b256 b256 vdd_drivers vref vss driver units=128
xdriver_a128 in_a128 a128 vdd_drivers vref vss driver units=64
xdriver_b128 in_b128 b128 vdd_drivers vref vss driver units=64
xdriver_a64 in_a64 a64 vdd_drivers vref vss driver units=32
xdriver_b64 in_b64 b64 vdd_drivers vref vss driver units=32
xdriver_a32 in_a32 a32 vdd_drivers vref vss driver units=16
xdriver_b32 in_b32 b32 vdd_drivers vref vss driver units=16
xdriver_l16 in_l16 l16 vdd_drivers vref vss driver units=16
xdriver_l8 in_l8 l8 vdd_drivers vref vss driver units=8
xdriver_l4 in_l4 l4 vdd_drivers vref vss driver units=4
xdriver_l2 in_l2 l2 vdd_drivers vref vss driver units=2
xdriver_l1 in_l1 l1 vdd_drivers vref vss driver units=1

* sampler and array
xsampler vin top clks reset_n vref vdd_sampler vss sampler
xcdac top a256 b256 a128 b128 a64 b64 a32 b32 l16 l8 l4 l2 l1 vss cdac
* estimate of the comparator's input gates until its cell is drawn
xcomparator_load top vss cparasitic c=20f

.control
save v(top) v(vin_source) v(clks) v(in_a256) v(in_b256) v(a256) v(b256) v(vref) v(vdd_bench) i(vsampler) i(vdrivers)
tran 10p 200n 0 20p
let lsb = 0.9/512
let supply = v(vdd_bench)[0]
let half = supply/2

* track settling of the full-scale step at the sampling instant
meas tran top_sample find v(top) when v(clks)=half fall=2
meas tran input_sample find v(vin_source) when v(clks)=half fall=2
let track_error = (top_sample - input_sample)/lsb
meas tran top_held find v(top) at=127.5n
let held_error = (top_held - input_sample)/lsb

* window step up of b256
meas tran up_edge when v(in_b256)=half rise=1
meas tran up_driven when v(b256)=0.45 rise=1
let driver_up = (up_driven - up_edge)*1e9
meas tran up_before find v(top) at=34.9n
meas tran up_final find v(top) at=42.9n
let up_deviation = abs(v(top) - up_final)/lsb
meas tran up_settled when up_deviation=0.25 cross=last from=35n to=42.9n
let window_up = (up_settled - up_edge)*1e9

* window step down of a256
meas tran down_edge when v(in_a256)=half fall=1
meas tran down_driven when v(a256)=0.45 fall=1
let driver_down = (down_driven - down_edge)*1e9
meas tran down_final find v(top) at=50.9n
let down_deviation = abs(v(top) - down_final)/lsb
meas tran down_settled when down_deviation=0.25 cross=last from=43n to=50.9n
let window_down = (down_settled - down_edge)*1e9

* top-plate parasitic from the step size
* The settled step is vref times 128 units over the 513 units plus Cp, so Cp comes out as a fraction of the array.
let cp = 100*(128*0.9/(513*(up_final - up_before)) - 1)

* power over one 100 ns conversion
* The boost capacitor is empty at power-up and charges in the first hold, so the sampler's power is
* taken over the second conversion, which starts with the full-scale step.
meas tran sampler_current avg i(vsampler) from=100n to=200n
meas tran drivers_current avg i(vdrivers) from=20n to=120n
let sampler_power = -sampler_current*supply*1e6
let drivers_power = -drivers_current*supply*1e6

echo "track_error_lsb = $&track_error"
echo "held_error_lsb = $&held_error"
echo "driver_up_ns = $&driver_up"
echo "driver_down_ns = $&driver_down"
echo "window_up_ns = $&window_up"
echo "window_down_ns = $&window_down"
echo "cp_pct = $&cp"
echo "sampler_uw = $&sampler_power"
echo "drivers_uw = $&drivers_power"
.endc
.end
