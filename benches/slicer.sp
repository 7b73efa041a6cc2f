Slicer resolution, latch swing, smallest input, memory and peak-fT density
vsupply vdd 0 {vdd}
vrail vddq 0 {vddq}

* defaults, replaced by the control section at each corner
.param one_level={vddq} zero_level={0.4*vddq} pad_low={0.7*vddq-0.01} pad_high={0.7*vddq+0.01}
.param load_common=0.9 fall_at=2.5n zero_at=3.5n rise_at=4.5n
.param ramp_span=0 ramp_start=1n ramp_turn=2n ramp_end=3n

* bias block, 50 uA reference
* The nodeset keeps the operating point off a false solution with iref far below ground,
* which some alter sequences otherwise reach.
iref vdd iref 50u
xbias iref vbn vbp vdd 0 bias
.nodeset v(iref)=0.45 v(vbn)=0.45 v(vbp)=0.7

* pad, a long one, a small zero, a long zero, then a small one
* 25 ohm is the 60 ohm termination against the line, with the channel's 200 fF end load.
vpad_source pad_level 0 dc {0.7*vddq}
+ pwl(0 {one_level} {fall_at} {one_level} {fall_at+100p} {pad_low} {zero_at} {pad_low}
+ {zero_at+100p} {zero_level} {rise_at} {zero_level} {rise_at+100p} {pad_high} 10n {pad_high})

* slow triangle on the pad for the memory case, zero elsewhere
vpad_ramp pad_source pad_level pwl(0 0 {ramp_start} 0 {ramp_turn} {ramp_span} {ramp_end} 0)
rpad pad_source pad 25
cpad pad 0 200f

* threshold through the DAC's output resistance and filter
vthreshold threshold_source 0 {0.7*vddq}
rthreshold threshold_source threshold 100k
cthreshold threshold 0 3p

* preamp into the slicer under test
xpre pad threshold vbn vbp pre_p pre_n vdd 0 preamp

* read clock, CMOS edges through 100 ohm
* Each input's high time stays under a half period, as clk_buf needs. dckb starts high, so
* the operating point has the master tracking.
vdck_source dck_source 0 pulse(0 {vdd} 0.88n 40p 40p 360p 1n)
vdckb_source dckb_source 0 pulse({vdd} 0 0.78n 40p 40p 560p 1n)
rdck dck_source dck 100
rdckb dckb_source dckb 100
xbuf dck dckb rck rckb vdd 0 clk_buf

* slicer under test, its converter and one flop input
xslc pre_p pre_n rck rckb outp outn vdd 0 slicer
xconv outp outn vbn q vdd 0 cml2cmos

* wire to the converter, not yet drawn
* About 20 um of Metal3 a side at 0.1 fF/um, for a converter placed beside the slicer.
cw_outp outp 0 2f
cw_outn outn 0 2f
cflop q 0 3f

* the pin's other three slicers on the read clock
* Their inputs sit 50 mV apart about the preamp's common mode, so they decide cleanly.
vload_p load_p_source 0 {load_common+0.025}
vload_n load_n_source 0 {load_common-0.025}
rload_p load_p_source load_p 2.9k
rload_n load_n_source load_n 2.9k
xslc1 load_p load_n rck rckb slc1p slc1n vdd 0 slicer
xslc2 load_p load_n rckb rck slc2p slc2n vdd 0 slicer
xslc3 load_p load_n rckb rck slc3p slc3n vdd 0 slicer

* flop clock inputs on the read clock, ten a phase
xflop_np 0 rck 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xflop_pp vdd rck vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 as=3.3p ad=2.85p ps=22.4u pd=18.8u
xflop_nn 0 rckb 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xflop_pn vdd rckb vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 as=3.3p ad=2.85p ps=22.4u pd=18.8u

* load resistor copy, to turn the master's drop into current
vload_copy load_top 0 0.25
xload_copy load_top 0 0 rppd w=1u l=9u b=0

* single device for the fT sweep
vft_drain ft_drain 0 0.6
vft_gate ft_gate 0 0.6
xmft ft_drain ft_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1

* read the rails with the pad at its threshold
op
let supply = v(vdd)
let rail = v(vddq)
let vref = v(threshold)
let load_ohm = 0.25/(-i(vload_copy))
let sweep_low = vref - 0.03
let sweep_high = vref + 0.03
set supply = "$&supply"
set rail = "$&rail"
set vref = "$&vref"
set load_ohm = "$&load_ohm"
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
destroy all

* sweep the pad about its threshold with the master tracking
dc vpad_source $sweep_low $sweep_high 0.25m
let pre_diff = v(pre_p) - v(pre_n)
let pre_common = (v(pre_p) + v(pre_n))/2
let pair_drop = 2*$supply - v(xslc.mp) - v(xslc.mn)
let track = v(rck)
let pad_balance = -1e3
let pad_low = -1e3
let pad_high = -1e3
let common_mode = -1e3
let pair_volts = -1e3
let clock_level = -1e3
meas dc pad_balance when pre_diff=0
meas dc pad_low when pre_diff=-0.02
meas dc pad_high when pre_diff=0.02
meas dc common_mode find pre_common at=$&pad_balance
meas dc pair_volts find pair_drop at=$&pad_balance
meas dc clock_level find track at=$&pad_balance
foreach name pad_balance pad_low pad_high common_mode pair_volts clock_level
  if $name eq -1e3
    echo "Error: the preamp sweep found no $name"
  end
end
if clock_level gt 0.1*$supply
  echo "Error: the read clock is high at the operating point, so the master is not tracking"
end
* width of xmm_data_p
let data_width_um = 2
let data_density = pair_volts/$load_ohm*1e3/data_width_um
let gain = 0.04/(pad_high - pad_low)
set common_mode = "$&common_mode"
set data_density = "$&data_density"
set pad_low = "$&pad_low"
set pad_high = "$&pad_high"
set gain = "$&gain"
set pad_balance = "$&pad_balance"
echo "progress: preamp gain $&gain, common mode $common_mode V"
echo "progress: data pair $&data_density mA per um of one data device"
destroy all

* time the clock, the preamp and the pad on 100 mV steps about the threshold
let step_high = $vref + 0.1
let step_low = $vref - 0.1
alterparam one_level = $&step_high
alterparam pad_low = $&step_low
alterparam zero_level = $&step_low
alterparam pad_high = $&step_high
alterparam load_common = $common_mode
alterparam fall_at = 1.2n
alterparam zero_at = 1.45n
alterparam rise_at = 1.7n
rusage time
reset
tran 5p 2.2n
let pre_diff = v(pre_p) - v(pre_n)
let pad_diff = v(pad) - v(threshold)
let half = $supply/2
let edge_first = -1e3
let edge_second = -1e3
let pad_a = -1e3
let pad_b = -1e3
let pre_a = -1e3
let pre_b = -1e3
meas tran edge_first when v(rck)=half rise=1
meas tran edge_second when v(rck)=half rise=2
meas tran pad_a when pad_diff=0 fall=1
meas tran pad_b when pad_diff=0 rise=1
meas tran pre_a when pre_diff=0 fall=1
meas tran pre_b when pre_diff=0 rise=1
foreach name edge_first edge_second pad_a pad_b pre_a pre_b
  if $name eq -1e3
    echo "Error: the step run found no $name"
  end
end
let period = edge_second - edge_first
let edge_a = edge_first + 2*period
let edge_b = edge_first + 4*period
let delay_a = pre_a - pad_a
let delay_b = pre_b - pad_b
set edge_a = "$&edge_a"
set edge_b = "$&edge_b"
set delay_a = "$&delay_a"
set delay_b = "$&delay_b"
let delay_a_ps = delay_a*1e12
let delay_b_ps = delay_b*1e12
echo "progress: preamp delay $&delay_a_ps ps falling and $&delay_b_ps ps rising"

* take the pad's time constant from the lag at mid-ramp
let tau_a = pad_a - 1.2n - 50p
let tau_b = pad_b - 1.7n - 50p
if tau_a lt 1p or tau_a gt 30p or tau_b lt 1p or tau_b gt 30p
  echo "Error: the pad lagged its ramps by $&tau_a and $&tau_b s in the step run"
  let tau_a = 6p
  let tau_b = 6p
end
set tau_a = "$&tau_a"
set tau_b = "$&tau_b"
let tau_a_ps = tau_a*1e12
let tau_b_ps = tau_b*1e12
echo "progress: pad lag $&tau_a_ps ps falling and $&tau_b_ps ps rising at mid-ramp"
destroy all

* set each level's pad levels and ramps by a short search
* Each side is searched on its own. The pad level follows the secant through the side's last two
* runs, carried from level to level. The ramp start follows a model of the pad's RC lag, because a
* step that ends a millivolt or two past the threshold crosses it on the RC tail, well after the
* ramp ends, where a small change of level moves the crossing by several ps. The model's miss in
* the last run is carried as a residual. A level is placed within 3 ps of the 250 ps lead and
* within 5% plus 0.5 mV of its input, the rule that the decision timing below checks.
let zero_level = 0.4*$rail
set zero_level = "$&zero_level"
set low = "$pad_low"
set high = "$pad_high"
let slope = 1/$gain
set slope_a = "$&slope"
set slope_b = "$&slope"
let slope_least = slope/3
let slope_most = 3*slope
set slope_least = "$&slope_least"
set slope_most = "$&slope_most"
set residual_a = 0
set residual_b = 0
set points = 0
set smallest = 0
set searching = 1
foreach level 20 10 5 2
  if $level eq 20
    set tries = 4
  else
    set tries = 3
  end
  set attempt = 0
  alterparam one_level = $rail
  alterparam zero_level = $zero_level

  * start from the last run along the secant
  if $points gt 0
    let low_next = $low_last + (-$level*1e-3 - ($input_a_last))*($slope_a)
    let high_next = $high_last + ($level*1e-3 - ($input_b_last))*($slope_b)
    set low = "$&low_next"
    set high = "$&high_next"
  end

  repeat 4
    * keep both levels on their own side of the threshold
    let near_a = max($vref - $low, 0.25m)
    let near_b = max($high - $vref, 0.25m)
    let level_low = $vref - near_a
    let level_high = $vref + near_b
    set low = "$&level_low"
    set high = "$&level_high"

    * place each ramp so the pad crosses the threshold 250 ps plus the preamp's delay before the edge
    let rate_a = ($rail - $low)/100p
    let rate_b = ($high - $zero_level)/100p
    if near_a gt rate_a*$tau_a
      let ramp_a = 100p - near_a/rate_a + $tau_a
    else
      let ramp_a = 100p + $tau_a*ln(rate_a*$tau_a/near_a)
    end
    if near_b gt rate_b*$tau_b
      let ramp_b = 100p - near_b/rate_b + $tau_b
    else
      let ramp_b = 100p + $tau_b*ln(rate_b*$tau_b/near_b)
    end
    let fall_at = $edge_a - 250p - $delay_a - ramp_a - ($residual_a)
    let zero_at = $edge_a + 500p
    let rise_at = $edge_b - 250p - $delay_b - ramp_b - ($residual_b)
    set ramp_a = "$&ramp_a"
    set ramp_b = "$&ramp_b"
    set fall_at = "$&fall_at"
    set rise_at = "$&rise_at"
    alterparam pad_low = $low
    alterparam pad_high = $high
    alterparam fall_at = $&fall_at
    alterparam zero_at = $&zero_at
    alterparam rise_at = $&rise_at
    rusage time
    reset
    tran 5p 6.3n

    * read the crossings and the inputs
    let pad_diff = v(pad) - v(threshold)
    let pre_diff = v(pre_p) - v(pre_n)
    let half = $supply/2
    let edge_a = -1e3
    let edge_b = -1e3
    let pad_a = -1e3
    let pad_b = -1e3
    let input_a = -1e3
    let input_b = -1e3
    meas tran edge_a when v(rck)=half rise=3
    meas tran edge_b when v(rck)=half rise=5
    meas tran pad_a when pad_diff=0 fall=1 td=2n
    meas tran pad_b when pad_diff=0 rise=1 td=4n
    if edge_a eq -1e3 or edge_b eq -1e3 or pad_a eq -1e3 or pad_b eq -1e3
      break
    end
    let sample_a = edge_a - 20p
    let sample_b = edge_b - 20p
    meas tran input_a find pre_diff at=$&sample_a
    meas tran input_b find pre_diff at=$&sample_b
    if input_a eq -1e3 or input_b eq -1e3
      break
    end
    set edge_a = "$&edge_a"
    set edge_b = "$&edge_b"
    let lead_a = (edge_a - pad_a - $delay_a)*1e12
    let lead_b = (edge_b - pad_b - $delay_b)*1e12
    let input_a_mv = input_a*1e3
    let input_b_mv = input_b*1e3
    let pad_low_mv = ($low - $vref)*1e3
    let pad_high_mv = ($high - $vref)*1e3
    echo "progress: $level mV try $attempt, pad at $&pad_low_mv and $&pad_high_mv mV gives $&input_a_mv and $&input_b_mv mV with leads of $&lead_a and $&lead_b ps"
    if $level eq 20 and $attempt eq 0
      let dc_level_input_mv = min(-input_a, input_b)*1e3
      set dc_level_input_mv = "$&dc_level_input_mv"
    end

    * refine the secant slopes where the inputs moved enough to read one
    if $points gt 0
      if abs(input_a - ($input_a_last)) gt 0.2m
        let slope = ($low - $low_last)/(input_a - ($input_a_last))
        let slope = min(max(slope, $slope_least), $slope_most)
        set slope_a = "$&slope"
      end
      if abs(input_b - ($input_b_last)) gt 0.2m
        let slope = ($high - $high_last)/(input_b - ($input_b_last))
        let slope = min(max(slope, $slope_least), $slope_most)
        set slope_b = "$&slope"
      end
    end
    set low_last = "$low"
    set high_last = "$high"
    set input_a_last = "$&input_a"
    set input_b_last = "$&input_b"
    set points = 1

    * carry the model's miss and stop once the level is placed
    let residual = pad_a - $fall_at - $ramp_a
    set residual_a = "$&residual"
    let residual = pad_b - $rise_at - $ramp_b
    set residual_b = "$&residual"
    let tolerance_mv = 0.05*$level + 0.5
    if abs(lead_a - 250) le 3 and abs(lead_b - 250) le 3 and abs(input_a_mv + $level) le tolerance_mv and abs(input_b_mv - $level) le tolerance_mv
      break
    end
    let next_attempt = $attempt + 1
    if next_attempt ge $tries
      break
    end
    set attempt = "$&next_attempt"

    * move both levels along the secant
    let low_next = $low + (-$level*1e-3 - input_a)*($slope_a)
    let high_next = $high + ($level*1e-3 - input_b)*($slope_b)
    set low = "$&low_next"
    set high = "$&high_next"
    destroy all
  end

  * decision timing, begin
  * A is the small zero after a long one and B the small one after a long zero, each $level mV
  * at the slicer 20 ps before its clock edge. The held levels are read midway through the
  * slave's hold while the master still tracks the long bit, because the slave's hold drops as
  * the master nears balance. The tracked levels are read 50 ps before the slave closes. Each
  * decision is timed to 90% of the held level of its own sign, searched up to 50 ps before the
  * next sampling edge, ahead of that edge's own disturbance, so a slow decision gives no figure.
  * A failed meas keeps its old value, so every result starts at -1e3 and is tested.
  let half = v(vdd)[0]/2
  let pad_diff = v(pad) - v(threshold)
  let pre_diff = v(pre_p) - v(pre_n)
  let out_diff = v(outp) - v(outn)
  let timed = 1
  foreach name edge_long open_long edge_a edge_next open_next edge_b edge_after pad_a pad_b
    let $name = -1e3
  end
  meas tran edge_long when v(rck)=half rise=2
  meas tran open_long when v(rck)=half fall=2
  meas tran edge_a when v(rck)=half rise=3
  meas tran edge_next when v(rck)=half rise=4
  meas tran open_next when v(rck)=half fall=4
  meas tran edge_b when v(rck)=half rise=5
  meas tran edge_after when v(rck)=half rise=6
  meas tran pad_a when pad_diff=0 fall=1 td=2n
  meas tran pad_b when pad_diff=0 rise=1 td=4n
  foreach name edge_long open_long edge_a edge_next open_next edge_b edge_after pad_a pad_b
    if $name eq -1e3
      echo "Error: no $name in the $level mV run"
      let timed = 0
    end
  end

  * read the long bits held and tracked, and the inputs and outputs just before the edges
  foreach name hold_one hold_zero track_one track_zero input_a input_b end_a end_b
    let $name = -1e3
  end
  if timed
    let moment = open_long + 250p
    meas tran hold_one find out_diff at=$&moment
    let moment = open_next + 250p
    meas tran hold_zero find out_diff at=$&moment
    let moment = open_long - 50p
    meas tran track_one find out_diff at=$&moment
    let moment = open_next - 50p
    meas tran track_zero find out_diff at=$&moment
    let moment = edge_a - 20p
    meas tran input_a find pre_diff at=$&moment
    let moment = edge_b - 20p
    meas tran input_b find pre_diff at=$&moment
    let close_a = edge_next - 50p
    let close_b = edge_after - 50p
    meas tran end_a find out_diff at=$&close_a
    meas tran end_b find out_diff at=$&close_b
    foreach name hold_one hold_zero track_one track_zero input_a input_b end_a end_b
      if $name eq -1e3
        echo "Error: no $name in the $level mV run"
        let timed = 0
      end
    end
  end

  * check the stimulus and the long bits
  if timed
    let lead_a = (edge_a - pad_a - $delay_a)*1e12
    let lead_b = (edge_b - pad_b - $delay_b)*1e12
    let input_a_mv = input_a*1e3
    let input_b_mv = input_b*1e3
    let tolerance_mv = 0.05*$level + 0.5
    echo "progress: $&input_a_mv and $&input_b_mv mV into the slicer before the clock edges, which came $&lead_a and $&lead_b ps after the inputs arrived"
    let placed = 1
    if abs(lead_a - 250) gt 3 or abs(lead_b - 250) gt 3
      let placed = 0
      if $level eq 20
        echo "Error: the small inputs arrived $&lead_a and $&lead_b ps before the clock edges, not 250 ps"
      end
    end
    if abs(input_a_mv + $level) gt tolerance_mv or abs(input_b_mv - $level) gt tolerance_mv
      let placed = 0
      if $level eq 20
        echo "Error: the slicer inputs are $&input_a_mv and $&input_b_mv mV before the clock edges, not -$level and $level mV"
      end
    end

    * end the search at a smaller level that could not be placed
    * Such a level is reported and left out of min_input_mv rather than voiding the run, because its
    * stimulus, not the slicer, missed. The 20 mV level has no such exception.
    if placed eq 0
      let timed = 0
      if $level ne 20
        echo "progress: the $level mV stimulus stayed outside 3 ps and $&tolerance_mv mV of its target, so min_input_mv stays at $smallest mV"
      end
    end
    echo "progress: the long bits gave $&hold_one and $&hold_zero V held, $&track_one and $&track_zero V tracked"
    if hold_one lt 0.1 or hold_zero gt -0.1 or track_one lt 0.1 or track_zero gt -0.1
      echo "Error: the long bits were not held or tracked"
      let timed = 0
    end
  end

  * find both decisions at 90% of the held level by the next sampling edge
  * Each output starts from the other sign, so a crossing exists wherever the output ends beyond its
  * target, and the crossing is only searched there, because a failed meas prints an error.
  let decided = 0
  let t90_a = -1e3
  let t90_b = -1e3
  if timed
    let target_a = 0.9*hold_zero
    let target_b = 0.9*hold_one
    if end_a lt target_a and end_b gt target_b
      meas tran t90_a when out_diff=$&target_a cross=last from=$&edge_a to=$&close_a
      meas tran t90_b when out_diff=$&target_b cross=last from=$&edge_b to=$&close_b
      if t90_a ne -1e3 and t90_b ne -1e3
        let decided = 1
      end
    end
    if decided
      echo "progress: $level mV decided after both long bits"
    else
      echo "progress: $level mV not decided by the next sampling edge, outputs $&end_a and $&end_b V there"
    end
  end
  if timed eq 0
    set searching = 0
  end
  if decided eq 0
    set searching = 0
  end

  * time the 20 mV decisions
  if $level eq 20
    if timed
      if decided eq 0
        echo "Error: the 20 mV decisions did not reach 90% of the held level before the next sampling edge"
      end
    end
    let zero_a = -1e3
    let zero_b = -1e3
    let q_a = -1e3
    let q_b = -1e3
    if decided
      meas tran zero_a when out_diff=0 cross=last from=$&edge_a to=$&t90_a
      meas tran zero_b when out_diff=0 cross=last from=$&edge_b to=$&t90_b
      meas tran q_a when v(q)=half fall=last from=$&edge_a to=$&edge_next
      meas tran q_b when v(q)=half rise=last from=$&edge_b to=$&edge_after
      foreach name zero_a zero_b q_a q_b
        if $name eq -1e3
          echo "Error: no $name in the 20 mV run"
          let decided = 0
          set searching = 0
        end
      end
    end
    if decided
      let settle_90_ps = max(t90_a - edge_a, t90_b - edge_b)*1e12
      let clk_to_q_20mv_ps = max(zero_a - edge_a, zero_b - edge_b)*1e12
      let cml2cmos_delay_ps = max(q_a - zero_a, q_b - zero_b)*1e12
      let hold_swing_v = min(hold_one, -hold_zero)
      let track_swing_v = min(track_one, -track_zero)
      let track_hold_ratio = min(track_one/hold_one, track_zero/hold_zero)
      echo "settle_90_ps = $&settle_90_ps"
      echo "clk_to_q_20mv_ps = $&clk_to_q_20mv_ps"
      echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
      echo "hold_swing_v = $&hold_swing_v"
      echo "track_swing_v = $&track_swing_v"
      echo "track_hold_ratio = $&track_hold_ratio"
    end
  end

  * keep the smallest level decided
  if decided
    let smallest_mv = max(-input_a, input_b)*1e3
    set smallest = "$&smallest_mv"
  end
  * decision timing, end

  destroy all
  if $searching eq 0
    break
  end
end
if $smallest gt 0
  echo "min_input_mv = $smallest"
end

* hold the pad at a slowly moving small input, up and back down
* The pad starts 10 mV (at the slicer) below its balance point and moves 0.4 mV a bit, so every
* decision follows one of nearly the same input and only the slicer's own last decision differs.
let span_low = $pad_balance - 0.01/$gain
let span = 0.02/$gain
alterparam one_level = $&span_low
alterparam pad_low = $&span_low
alterparam zero_level = $&span_low
alterparam pad_high = $&span_low
alterparam ramp_span = $&span
alterparam ramp_start = 3n
alterparam ramp_turn = 53n
alterparam ramp_end = 103n
set memory_from = 2.5n
set memory_to = 103n
rusage time
reset
tran 5p 104.5n

* memory thresholds, begin
* Each decision is read 50 ps before the next edge and its input 20 ps before its own edge, and
* it is sorted by the decision before it. After each bit the threshold lies midway between the
* largest input decided as a zero and the smallest decided as a one. memory_mv is the threshold
* after a one less that after a zero, positive when the slicer leans against its last decision.
let half = v(vdd)[0]/2
let pre_diff = v(pre_p) - v(pre_n)
let out_diff = v(outp) - v(outn)
let zero_after_one = -1e3
let one_after_one = 1e3
let zero_after_zero = -1e3
let one_after_zero = 1e3
let decisions = 0
let unresolved = 0
let last = 0
let memory_edge = -1e3
let moment = $memory_from
meas tran memory_edge when v(rck)=half rise=1 from=$&moment
if memory_edge eq -1e3
  echo "Error: no clock edge in the memory run"
end

* sort each decision by the one before it
* The loop ends an edge short of the run's end, where a search for the next edge would fail.
while memory_edge gt 0 and memory_edge lt $memory_to - 1.5n
  let memory_next = -1e3
  let moment = memory_edge + 100p
  meas tran memory_next when v(rck)=half rise=1 from=$&moment
  if memory_next eq -1e3
    echo "Error: the memory run lost its clock after $&memory_edge s"
    break
  end
  let memory_input = -1e3
  let memory_output = -1e3
  let moment = memory_edge - 20p
  meas tran memory_input find pre_diff at=$&moment
  let moment = memory_next - 50p
  meas tran memory_output find out_diff at=$&moment
  if abs(memory_output) lt 0.2
    let unresolved = unresolved + 1
    let last = 0
  else
    let decisions = decisions + 1
    if memory_output gt 0
      if last eq 1
        let one_after_one = min(one_after_one, memory_input)
      end
      if last eq -1
        let one_after_zero = min(one_after_zero, memory_input)
      end
      let last = 1
    else
      if last eq 1
        let zero_after_one = max(zero_after_one, memory_input)
      end
      if last eq -1
        let zero_after_zero = max(zero_after_zero, memory_input)
      end
      let last = -1
    end
  end
  let memory_edge = memory_next
end

* place both thresholds between their brackets
echo "progress: memory run of $&decisions decisions, $&unresolved held under 0.2 V"
let bracketed = 1
if unresolved gt 0
  echo "Error: $&unresolved decisions of the memory run were held under 0.2 V"
  let bracketed = 0
end
if zero_after_one eq -1e3 or one_after_one eq 1e3
  echo "Error: the memory run found no input that both repeats and reverses a one"
  let bracketed = 0
end
if zero_after_zero eq -1e3 or one_after_zero eq 1e3
  echo "Error: the memory run found no input that both repeats and reverses a zero"
  let bracketed = 0
end
if bracketed
  let zero_after_one_mv = zero_after_one*1e3
  let one_after_one_mv = one_after_one*1e3
  let zero_after_zero_mv = zero_after_zero*1e3
  let one_after_zero_mv = one_after_zero*1e3
  echo "progress: after a one, zeros up to $&zero_after_one_mv mV and ones from $&one_after_one_mv mV"
  echo "progress: after a zero, zeros up to $&zero_after_zero_mv mV and ones from $&one_after_zero_mv mV"
  let threshold_after_one_mv = (zero_after_one + one_after_one)/2*1e3
  let threshold_after_zero_mv = (zero_after_zero + one_after_zero)/2*1e3
  let memory_mv = threshold_after_one_mv - threshold_after_zero_mv
  echo "threshold_after_one_mv = $&threshold_after_one_mv"
  echo "threshold_after_zero_mv = $&threshold_after_zero_mv"
  echo "memory_mv = $&memory_mv"
end
* memory thresholds, end
destroy all

* fT sweep, begin
* The device's own unity-gain frequency (gm over the whole gate capacitance) stands in for an
* ac run at each point, because every ac run re-solves the slicers and costs 0.4 s.
save @n.xmft.nsg13_lv_nmos[fug] i(vft_drain)
dc vft_gate 0.42 1.3 0.02
let ft = @n.xmft.nsg13_lv_nmos[fug]
let density = -i(vft_drain)*1e3
let ft_max = vecmax(ft)
let peak_density = -1e3
let peak_gate = -1e3
let k = 0
while k < length(ft)
  if ft[k] >= ft_max
    let peak_density = density[k]
    let peak_gate = 0.42 + k*0.02
  end
  let k = k + 1
end
if peak_density eq -1e3
  echo "Error: the fT sweep found no peak"
end
let ft_peak_ghz = ft_max/1e9
echo "progress: peak fT $&ft_peak_ghz GHz at $&peak_density mA/um, Vgs $&peak_gate V"
* fT sweep, end

* report
* dc_level_input_mv is the slicer input 20 ps before the edge after a long bit with the pad at
* its dc level for 20 mV, the smaller polarity, negative when of the wrong sign. Densities follow
* the decision-circuit reference: each side of the data pair sits at half the peak-fT density
* when balanced, so the fully switched device runs at the peak. data_density_ma_per_um is
* therefore the pair's whole current over one data device's width, read against the peak.
echo "dc_level_input_mv = $dc_level_input_mv"
echo "preamp_common_mode_v = $common_mode"
echo "peak_ft_ghz = $&ft_peak_ghz"
echo "peak_ft_density_ma_per_um = $&peak_density"
echo "data_density_ma_per_um = $data_density"

* report the analysis time
rusage time
.endc
.end
