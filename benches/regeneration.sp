regeneration of the comparator beyond its own flip point

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The comparator is clocked on through the whole run, as in a conversion, and the inputs are
* moved in the low phase between decisions. Each trial is two decisions: the first 2 mV to the
* other side of the input under test, so that dec starts from the other side, and the second
* at the input under test, whose time to move dec is read.

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreference reference_source 0 {vref}
xreference reference_source vref 0 rppd w=4u l=0.5u

* clock through the controller's clock gate and its wire, as in the decision bench
vclock_source clock_source 0 pulse(0 {vdd} 0.2n 100p 100p 3.025n 6.25n)
xclock_buffer clkb clock_source bench 0 sg13g2_buf_4
venable_source enable_source 0 {vdd}
xenable_buffer enable enable_source bench 0 sg13g2_buf_1
xclock_gate clk clkb enable bench 0 sg13g2_lgcp_1
xclock_wire clk 0 cparasitic c=15f

* trim at code 0
vtrim_code trim_code 0 0
xtrim_buffer5 trim5 trim_code bench 0 sg13g2_buf_1
xtrim_buffer4 trim4 trim_code bench 0 sg13g2_buf_1
xtrim_buffer3 trim3 trim_code bench 0 sg13g2_buf_1
xtrim_buffer2 trim2 trim_code bench 0 sg13g2_buf_1
xtrim_buffer1 trim1 trim_code bench 0 sg13g2_buf_1
xtrim_buffer0 trim0 trim_code bench 0 sg13g2_buf_1

* inputs
* Each value is applied 0.3 ns after the clock falls and settles for nine time constants of the
* source before the next decision. What is left of the 2 mV step, about 0.3 uV, is the same in
* every trial above the flip point, so the bisection takes it into the flip point.
vsource_p source_p 0 0.6
vsource_n source_n 0 0.6
xsource_resistor_p source_p inp 0 rppd w=2e-6 l=0.5e-6
xsource_resistor_n source_n inn 0 rppd w=2e-6 l=0.5e-6
xtop_plate_p inp 0 cap_cmim w=46e-6 l=46e-6
xtop_plate_n inn 0 cap_cmim w=46e-6 l=46e-6

xcomparator inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd 0 comparator

* load of dec, as in the decision bench
vlow low 0 0
xdec_xor xor_out low dec bench 0 sg13g2_xor2_1
xdec_xnor xnor_out low dec bench 0 sg13g2_xnor2_1
xdec_nand nand_out bench dec bench 0 sg13g2_nand2_1
xdec_nor nor_out dec bench bench 0 sg13g2_nor2b_1
xdec_wire dec 0 cparasitic c=8f

.options klu reltol=1e-4
.save v(clk) v(dec) v(vdd)

.control
set bit_high_ns = 3.125
let period = 6.25e-9
let next_stop = 4.0e-9
let commons = vector(2)
let commons[0] = 0.600
let commons[1] = 0.573
let inputs = vector(3)
let inputs[0] = 1e-3
let inputs[1] = 1e-4
let inputs[2] = 1e-5
let delays = vector(6)
let slowest_1mv = vector(2)
let flips = vector(2)

* four decisions of 10 mV either way bring the bias and the taps to their clocked state
stop when time > $&next_stop
tran 10p 2u 0 10p
let warm = 0
while warm < 4
  let differential = 10e-3*(1 - 2*(warm % 2))
  let vp = 0.6 + differential/2
  let vn = 0.6 - differential/2
  alter vsource_p dc = $&vp
  alter vsource_n dc = $&vn
  let next_stop = next_stop + period
  delete all
  stop when time > $&next_stop
  resume
  let warm = warm + 1
end
let half = v(vdd)[0]/2

* Trials run in one loop. Stage 0 brackets the flip point, stage 1 halves the bracket
* to 0.5 uV, stage 2 reads the three inputs above the flip point and stage 3 reads 1 mV
* below it, where dec falls through the set-reset latch's slower side.
let corner_index = 0
while corner_index < 2
  let common = commons[corner_index]
  let low = -0.25e-3
  let high = 0.25e-3
  let stage = 0
  let probe = 0
  let count = 0
  while stage < 4
    if stage = 0
      if probe = 0
        let second = low
      else
        let second = high
      end
      let first = second - 2e-3
    end
    if stage = 1
      let second = (low + high)/2
      let first = second - 2e-3
    end
    if stage = 2
      let flip = (low + high)/2
      let second = flip + inputs[count]
      let first = flip - 2e-3
    end
    if stage = 3
      let second = flip - 1e-3
      let first = flip + 2e-3
    end

    let vp = common + first/2
    let vn = common - first/2
    alter vsource_p dc = $&vp
    alter vsource_n dc = $&vn
    let next_stop = next_stop + period
    delete all
    stop when time > $&next_stop
    resume
    let window = next_stop
    let vp = common + second/2
    let vn = common - second/2
    alter vsource_p dc = $&vp
    alter vsource_n dc = $&vn
    let next_stop = next_stop + period
    delete all
    stop when time > $&next_stop
    resume

    let dec_level = v(dec)/v(vdd)
    let dec_low = dec_level lt 0.5
    let dec_high = dec_level gt 0.5
    meas tran rise_time when v(clk)=half rise=1 from=$&window
    meas tran fall_time when v(clk)=half fall=1 from=$&window
    meas tran level_after find dec_level at=$&fall_time
    if second gt first
      meas tran wrong integ dec_low from=$&rise_time to=$&fall_time
    else
      meas tran wrong integ dec_high from=$&rise_time to=$&fall_time
    end
    let decided_high = level_after gt 0.5

    if stage = 0
      if probe = 0
        if decided_high
          let low = low - 4*(high - low)
        else
          let probe = 1
        end
      else
        if decided_high
          let stage = 1
        else
          let high = high + 4*(high - low)
        end
      end
      if high - low gt 0.1
        echo "no flip point within 50 mV at $&common V"
        quit 1
      end
    else
      if stage = 1
        if decided_high
          let high = second
        else
          let low = second
        end
        if high - low lt 0.5e-6
          let stage = 2
        end
      else
        if stage = 2
          let delays[3*corner_index + count] = wrong
          let count = count + 1
          if count = 3
            let stage = 3
          end
        else
          let slowest_1mv[corner_index] = wrong
          if delays[3*corner_index] gt wrong
            let slowest_1mv[corner_index] = delays[3*corner_index]
          end
          let flips[corner_index] = flip
          let stage = 4
        end
      end
    end
  end
  let corner_index = corner_index + 1
end
* regeneration time constant from the slope against ln(input), least squares over the
* three inputs at each common mode, the larger of the two kept
let logs = ln(inputs)
let log_mean = mean(logs)
let taus = vector(2)
let unresolved = vector(2)
let index = 0
while index < 2
  let d0 = delays[3*index]
  let d1 = delays[3*index + 1]
  let d2 = delays[3*index + 2]
  let delay_mean = (d0 + d1 + d2)/3
  let slope = ((logs[0] - log_mean)*(d0 - delay_mean) + (logs[1] - log_mean)*(d1 - delay_mean) + (logs[2] - log_mean)*(d2 - delay_mean))/((logs[0] - log_mean)^2 + (logs[1] - log_mean)^2 + (logs[2] - log_mean)^2)
  let taus[index] = -slope
  let unresolved[index] = 1e-3*exp(-($bit_high_ns*1e-9 - slowest_1mv[index])/taus[index])
  let index = index + 1
end

let tau_ps = vecmax(taus)*1e12
let unresolved_uv = vecmax(unresolved)*1e6
let flip_600_uv = flips[0]*1e6
let flip_573_uv = flips[1]*1e6
let delay_600_1mv_ns = slowest_1mv[0]*1e9
let delay_573_1mv_ns = slowest_1mv[1]*1e9
let delay_600_10uv_ns = delays[2]*1e9
let delay_573_10uv_ns = delays[5]*1e9
echo "tau_ps = $&tau_ps"
echo "unresolved_uv = $&unresolved_uv"
echo "flip_600_uv = $&flip_600_uv"
echo "flip_573_uv = $&flip_573_uv"
echo "delay_600_1mv_ns = $&delay_600_1mv_ns"
echo "delay_573_1mv_ns = $&delay_573_1mv_ns"
echo "delay_600_10uv_ns = $&delay_600_10uv_ns"
echo "delay_573_10uv_ns = $&delay_573_10uv_ns"
.endc
.end
