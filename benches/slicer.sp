Slicer resolution after a full-swing bit, clock to output and peak-fT density
vsupply vdd 0 {vdd}
vrail vddq 0 {vddq}

* defaults, replaced by the control section at each corner
.param one_level={vddq} zero_level={0.4*vddq} pad_low={0.7*vddq-0.01} pad_high={0.7*vddq+0.01}
.param load_common=0.9 fall_at=2.5n zero_at=3.5n rise_at=4.5n

* bias block, 50 uA reference
* The nodeset keeps the operating point off a false solution with iref far below ground,
* which some alter sequences otherwise reach.
iref vdd iref 50u
xbias iref vbn vbp vdd 0 bias
.nodeset v(iref)=0.45 v(vbn)=0.45 v(vbp)=0.7

* pad, a long one, a small zero, a long zero, then a small one
* 25 ohm is the 60 ohm termination against the line, with the channel's 200 fF end load.
vpad_source pad_source 0 dc {0.7*vddq}
+ pwl(0 {one_level} {fall_at} {one_level} {fall_at+100p} {pad_low} {zero_at} {pad_low}
+ {zero_at+100p} {zero_level} {rise_at} {zero_level} {rise_at+100p} {pad_high} 10n {pad_high})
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
let data_width_um = 1
let data_density = pair_volts/$load_ohm*1e3/data_width_um
let gain = 0.04/(pad_high - pad_low)
set common_mode = "$&common_mode"
set data_density = "$&data_density"
set pad_low = "$&pad_low"
set pad_high = "$&pad_high"
set gain = "$&gain"
echo "progress: preamp gain $&gain, common mode $common_mode V"
echo "progress: data pair $&data_density mA per um of one data device"
destroy all

* time the clock and the preamp on 100 mV steps about the threshold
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
destroy all

* find the pad levels for 20 mV just before the clock edges after the long bits
* The first run keeps the dc levels and the second moves them by the dc gain. The final levels
* come from the secant through both runs, because the preamp's loss after a long bit changes
* with the level. The inputs are read 20 ps before the edges, ahead of the edges' own kick,
* and each ramp crosses the threshold at its fraction of 100 ps, plus the pad's RC lag.
let zero_level = 0.4*$rail
set zero_level = "$&zero_level"
set low = "$pad_low"
set high = "$pad_high"
set lag_a = 8p
set lag_b = 8p
set round = 0
repeat 3
  let cross_a = ($rail - $vref)/($rail - $low)
  let cross_b = ($vref - $zero_level)/($high - $zero_level)
  let fall_at = $edge_a - 250p - $delay_a - cross_a*100p - $lag_a
  let zero_at = $edge_a + 500p
  let rise_at = $edge_b - 250p - $delay_b - cross_b*100p - $lag_b
  alterparam one_level = $rail
  alterparam zero_level = $zero_level
  alterparam pad_low = $low
  alterparam pad_high = $high
  alterparam fall_at = $&fall_at
  alterparam zero_at = $&zero_at
  alterparam rise_at = $&rise_at
  rusage time
  reset
  if $round eq 2
    let low_mv = ($low - $vref)*1e3
    let high_mv = ($high - $vref)*1e3
    echo "progress: final pad levels $&low_mv and $&high_mv mV from the threshold"
    break
  end
  tran 5p 5.3n
  let pre_diff = v(pre_p) - v(pre_n)
  let pad_diff = v(pad) - v(threshold)
  let pad_a = -1e3
  let pad_b = -1e3
  let input_a = -1e3
  let input_b = -1e3
  let sample_a = $edge_a - 20p
  let sample_b = $edge_b - 20p
  meas tran pad_a when pad_diff=0 fall=1 td=2n
  meas tran pad_b when pad_diff=0 rise=1 td=4n
  meas tran input_a find pre_diff at=$&sample_a
  meas tran input_b find pre_diff at=$&sample_b
  foreach name pad_a pad_b input_a input_b
    if $name eq -1e3
      echo "Error: level search run $round found no $name"
    end
  end
  let input_a_mv = input_a*1e3
  let input_b_mv = input_b*1e3
  let low_mv = ($low - $vref)*1e3
  let high_mv = ($high - $vref)*1e3
  echo "progress: pad at $&low_mv and $&high_mv mV gives $&input_a_mv and $&input_b_mv mV before the edges"
  let lag = pad_a - fall_at - cross_a*100p
  set lag_a = "$&lag"
  let lag = pad_b - rise_at - cross_b*100p
  set lag_b = "$&lag"
  if $round eq 0
    let dc_level_input_mv = min(-input_a, input_b)*1e3
    set dc_level_input_mv = "$&dc_level_input_mv"
    let low_next = $low + (-0.02 - input_a)/$gain
    let high_next = $high + (0.02 - input_b)/$gain
  else
    if abs(input_a - $input_a_first) lt 1e-4 or abs(input_b - $input_b_first) lt 1e-4
      echo "Error: the slicer input did not follow the pad level"
    end
    let low_next = $low + (-0.02 - input_a)*($low - $low_first)/(input_a - $input_a_first)
    let high_next = $high + (0.02 - input_b)*($high - $high_first)/(input_b - $input_b_first)
  end
  set input_a_first = "$&input_a"
  set input_b_first = "$&input_b"
  set low_first = "$low"
  set high_first = "$high"
  set low = "$&low_next"
  set high = "$&high_next"
  let next_round = $round + 1
  set round = "$&next_round"
  destroy all
end

* decide after a long one and after a long zero
tran 2p 5.8n

* decision timing, begin
* A is the small zero after a long one, B the small one after a long zero. The pad must cross
* its threshold 250 ps plus the preamp's delay before each clock edge, and the slicer input
* must be 20 mV just before the edge. Every result starts at -1e3 and is tested, because a
* failed meas keeps its old value.
let half = v(vdd)[0]/2
let pad_diff = v(pad) - v(threshold)
let pre_diff = v(pre_p) - v(pre_n)
let out_diff = v(outp) - v(outn)
let edge_a = -1e3
let edge_next = -1e3
let edge_b = -1e3
let open_a = -1e3
let open_b = -1e3
let pad_a = -1e3
let pad_b = -1e3
meas tran edge_a when v(rck)=half rise=3
meas tran edge_next when v(rck)=half rise=4
meas tran edge_b when v(rck)=half rise=5
meas tran open_a when v(rck)=half fall=3
meas tran open_b when v(rck)=half fall=5
meas tran pad_a when pad_diff=0 fall=1 td=2n
meas tran pad_b when pad_diff=0 rise=1 td=4n
let timed = 1
foreach name edge_a edge_next edge_b open_a open_b pad_a pad_b
  if $name eq -1e3
    echo "Error: no $name in the decision run"
    let timed = 0
  end
end

* read the inputs before the edges, the outputs before the master reopens and the holds midway
let settled_a = -1e3
let settled_b = -1e3
let hold_one = -1e3
let hold_zero = -1e3
let input_a = -1e3
let input_b = -1e3
if timed
  let at_a = open_a - 40p
  let at_b = open_b - 40p
  let before_a = edge_a - 250p
  let before_next = edge_next - 250p
  meas tran settled_a find out_diff at=$&at_a
  meas tran settled_b find out_diff at=$&at_b
  meas tran hold_one find out_diff at=$&before_a
  meas tran hold_zero find out_diff at=$&before_next
  let sample_a = edge_a - 20p
  let sample_b = edge_b - 20p
  meas tran input_a find pre_diff at=$&sample_a
  meas tran input_b find pre_diff at=$&sample_b
  foreach name settled_a settled_b hold_one hold_zero input_a input_b
    if $name eq -1e3
      echo "Error: no $name in the decision run"
      let timed = 0
    end
  end
end
if timed
  let lead_a = (edge_a - pad_a - $delay_a)*1e12
  let lead_b = (edge_b - pad_b - $delay_b)*1e12
  let input_a_mv = input_a*1e3
  let input_b_mv = input_b*1e3
  echo "progress: $&input_a_mv and $&input_b_mv mV into the slicer before the clock edges, which came $&lead_a and $&lead_b ps after the inputs arrived"
  if abs(lead_a - 250) gt 3 or abs(lead_b - 250) gt 3
    echo "Error: the small inputs arrived $&lead_a and $&lead_b ps before the clock edges, not 250 ps"
    let timed = 0
  end
  if abs(input_a_mv + 20) gt 1.5 or abs(input_b_mv - 20) gt 1.5
    echo "Error: the slicer inputs are $&input_a_mv and $&input_b_mv mV before the clock edges, not -20 and 20 mV"
    let timed = 0
  end
end
let decided = timed
if decided
  if settled_a gt -0.1 or settled_b lt 0.1 or hold_one lt 0.1 or hold_zero gt -0.1
    echo "Error: wrong or unsettled decisions, $&settled_a and $&settled_b V after the small inputs"
    let decided = 0
  end
end

* time the two decisions
let t90_a = -1e3
let t90_b = -1e3
let zero_a = -1e3
let zero_b = -1e3
let q_a = -1e3
let q_b = -1e3
if decided
  let target_a = 0.9*settled_a
  let target_b = 0.9*settled_b
  meas tran t90_a when out_diff=$&target_a cross=last from=$&edge_a to=$&at_a
  meas tran t90_b when out_diff=$&target_b cross=last from=$&edge_b to=$&at_b
  meas tran zero_a when out_diff=0 cross=last from=$&edge_a to=$&at_a
  meas tran zero_b when out_diff=0 cross=last from=$&edge_b to=$&at_b
  meas tran q_a when v(q)=half fall=last from=$&edge_a to=$&edge_next
  meas tran q_b when v(q)=half rise=last from=$&edge_b
  foreach name t90_a t90_b zero_a zero_b q_a q_b
    if $name eq -1e3
      echo "Error: no $name in the decision run"
      let decided = 0
    end
  end
end
if decided
  let settle_90_ps = max(t90_a - edge_a, t90_b - edge_b)*1e12
  let clk_to_q_20mv_ps = max(zero_a - edge_a, zero_b - edge_b)*1e12
  let cml2cmos_delay_ps = max(q_a - zero_a, q_b - zero_b)*1e12
  let latch_swing_v = min(hold_one, -hold_zero)
  let transparent_swing_v = min(-settled_a, settled_b)
  echo "settle_90_ps = $&settle_90_ps"
  echo "clk_to_q_20mv_ps = $&clk_to_q_20mv_ps"
  echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
  echo "latch_swing_v = $&latch_swing_v"
  echo "transparent_swing_v = $&transparent_swing_v"
end
* decision timing, end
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
