Preamp gain, bandwidth into a slicer, input range, delay and supply current
vsupply vdd 0 {vdd}

* bias block, 50 uA reference
* The nodeset keeps the operating point off a false solution with iref far below ground,
* which some alter sequences otherwise reach.
iref vdd iref 50u
xbias iref vbn vbp vdd 0 bias
.nodeset v(iref)=0.45 v(vbn)=0.45 v(vbp)=0.7

* pad through the line's impedance, threshold from a stiff source
vpad pad_source 0 dc {0.7*vddq} ac 1 pwl(0 {0.7*vddq-0.1} 1n {0.7*vddq-0.1} 1.05n {0.7*vddq+0.1} 2n {0.7*vddq+0.1} 2.05n {0.7*vddq-0.1})
rpad pad_source pad 25
vthreshold threshold 0 {0.7*vddq}

* preamp under test on its own supply
vsupply_pre vdd_pre 0 {vdd}
xpre pad threshold vbn vbp pre_p pre_n vdd_pre 0 preamp

* slicer load with the master tracking, its converter behind it
vck ck 0 0
vckb ckb 0 {vdd}
xslc pre_p pre_n ck ckb slc_p slc_n vdd 0 slicer
xconv slc_p slc_n vbn q vdd 0 cml2cmos

.control
set num_threads=1

* keep the nominal threshold
op
let nominal = v(threshold)
set nominal = "$&nominal"
destroy all

* nominal point, begin
* Every result starts at -1e3 and is tested before it is printed, because a failed meas keeps
* its old value.
op
let point_supply = -i(vsupply_pre)*1e6
set supply_ua = "$&point_supply"
destroy all
ac dec 40 10e6 20e9
let response = vm(pre_p, pre_n)
let dc_gain = response[0]
let corner_hz = -1e3
meas ac corner_hz when response=dc_gain/sqrt(2) fall=1
let bw_ghz = -1e3
if corner_hz > 0
  let bw_ghz = corner_hz/1e9
else
  echo "Error: the response at the nominal threshold never fell 3 dB below its dc gain"
end
set gain = "$&dc_gain"
set bw_ghz = "$&bw_ghz"
destroy all
echo "progress: gain $gain, bandwidth $bw_ghz GHz, supply $supply_ua uA at $nominal V"
* nominal point, end

* input range, begin
* The threshold steps from 0.40 V through 0.43 V, then by 50 mV, ending exactly at 1.26 V,
* with the pad at the threshold.
setplot const
let top = 1.26
let level = 0.40
let gain_min = 1e3
let bw_min = 1e3
let supply_max = -1e3
let gain_at_043 = -1e3
let points = 0
while level < top + 0.001
  alter vthreshold dc = $&level
  alter vpad dc = $&level
  op
  let point_supply = -i(vsupply_pre)*1e6
  set point_supply = "$&point_supply"
  destroy all
  ac dec 40 10e6 20e9
  let response = vm(pre_p, pre_n)
  let point_gain = response[0]
  let point_hz = -1e3
  meas ac point_hz when response=point_gain/sqrt(2) fall=1
  let point_bw = point_hz/1e9
  set point_gain = "$&point_gain"
  set point_bw = "$&point_bw"
  set point_found = "$&point_hz"
  destroy all
  setplot const
  echo "progress: threshold $&level V, gain $point_gain, bandwidth $point_bw GHz, supply $point_supply uA"
  if $point_found < 0
    echo "Error: the response at $&level V never fell 3 dB below its dc gain"
  end
  if $point_gain < gain_min
    let gain_min = $point_gain
  end
  if $point_bw < bw_min
    let bw_min = $point_bw
  end
  if $point_supply > supply_max
    let supply_max = $point_supply
  end
  if abs(level - 0.43) < 0.001
    let gain_at_043 = $point_gain
  end
  let points = points + 1
  if level < 0.425
    let level = 0.43
  else
    let level = level + 0.05
  end
  if level > top
    if level < top + 0.049
      let level = top
    end
  end
end
if points < 19
  echo "Error: the range sweep stopped after $&points thresholds, not 19"
end
if gain_at_043 < 0
  echo "Error: the range sweep never reached 0.43 V"
end
set gain_min = "$&gain_min"
set bw_min = "$&bw_min"
set supply_max = "$&supply_max"
set gain_at_043 = "$&gain_at_043"
* input range, end

* pad to slicer input delay, begin
* A 200 mV step about the nominal threshold. Each crossing of the output must follow its own
* pad crossing within 500 ps, so an inverted or missing output fails.
alter vthreshold dc = $nominal
alter vpad dc = $nominal
tran 1p 3n
let pad_diff = v(pad) - v(threshold)
let out_diff = v(pre_p) - v(pre_n)
let pad_rise = -1e3
let out_rise = -1e3
let pad_fall = -1e3
let out_fall = -1e3
meas tran pad_rise when pad_diff=0 rise=1
meas tran out_rise when out_diff=0 rise=1
meas tran pad_fall when pad_diff=0 fall=1
meas tran out_fall when out_diff=0 fall=1
let rise_ps = (out_rise - pad_rise)*1e12
let fall_ps = (out_fall - pad_fall)*1e12
let pad_to_latch_ps = -1e3
if pad_rise < 0 or out_rise < 0 or pad_fall < 0 or out_fall < 0
  echo "Error: the step run found a pad or output crossing missing"
else
  if rise_ps < 0 or rise_ps > 500 or fall_ps < 0 or fall_ps > 500
    echo "Error: the output crossed $&rise_ps ps after the rising pad and $&fall_ps ps after the falling pad"
  else
    let pad_to_latch_ps = max(rise_ps, fall_ps)
  end
end
set pad_to_latch_ps = "$&pad_to_latch_ps"
destroy all
* pad to slicer input delay, end

* report, begin
* Print only positive figures, because a failed measure leaves -1e3 and a preamp off its
* supply source draws nothing.
setplot const
let gain = $gain
let bw_ghz = $bw_ghz
let gain_at_043 = $gain_at_043
let gain_min_over_range = $gain_min
let bw_min_over_range_ghz = $bw_min
let pad_to_latch_ps = $pad_to_latch_ps
let supply_ua = $supply_ua
let supply_max_over_range_ua = $supply_max
foreach name gain bw_ghz gain_at_043 gain_min_over_range bw_min_over_range_ghz pad_to_latch_ps supply_ua supply_max_over_range_ua
  if $name <= 0
    echo "Error: no $name"
  else
    print $name
  end
end
* report, end

* report the analysis time
rusage time
.endc
.end
