Preamp gain, bandwidth into a slicer, input range and delay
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
xpre pad threshold vbn vbp pre_p pre_n vdd 0 preamp

* slicer load with the master tracking, its converter behind it
vck ck 0 0
vckb ckb 0 {vdd}
xslc pre_p pre_n ck ckb slc_p slc_n vdd 0 slicer
xconv slc_p slc_n q vdd 0 cml2cmos

.control
set num_threads=1

* nominal threshold, 0.7 vddq
op
let supply = v(vdd)
let nominal = v(threshold)
set supply = "$&supply"
set nominal = "$&nominal"
ac dec 40 10e6 20e9
let response = vm(pre_p, pre_n)
let dc_gain = response[0]
meas ac corner_hz when response=dc_gain/sqrt(2) fall=1
let bw_ghz = corner_hz/1e9
set gain = "$&dc_gain"
set bw_ghz = "$&bw_ghz"
destroy all
echo "progress: gain $gain, bandwidth $bw_ghz GHz at $nominal V"

* sweep the threshold over the input range, pad at the threshold
setplot const
let top = 1.26
let level = 0.40
let gain_min = 100
let bw_min = 100
let gain_at_043 = 0
while level < top + 0.001
  alter vthreshold dc = $&level
  alter vpad dc = $&level
  ac dec 40 10e6 20e9
  let response = vm(pre_p, pre_n)
  let point_gain = response[0]
  meas ac point_hz when response=point_gain/sqrt(2) fall=1
  let point_bw = point_hz/1e9
  set point_gain = "$&point_gain"
  set point_bw = "$&point_bw"
  destroy all
  setplot const
  echo "progress: input $&level V, gain $point_gain, bandwidth $point_bw GHz"
  if $point_gain < gain_min
    let gain_min = $point_gain
  end
  if $point_bw < bw_min
    let bw_min = $point_bw
  end
  if abs(level - 0.43) < 0.001
    let gain_at_043 = $point_gain
  end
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
set gain_min = "$&gain_min"
set bw_min = "$&bw_min"
set gain_at_043 = "$&gain_at_043"

* pad to slicer input delay, 200 mV step about the threshold
alter vthreshold dc = $nominal
tran 1p 3n
let pad_diff = v(pad) - v(threshold)
let out_diff = v(pre_p) - v(pre_n)
meas tran pad_rise when pad_diff=0 rise=1
meas tran out_rise when out_diff=0 rise=1
meas tran pad_fall when pad_diff=0 fall=1
meas tran out_fall when out_diff=0 fall=1
let pad_to_latch_ps = max(out_rise - pad_rise, out_fall - pad_fall)*1e12
set pad_to_latch_ps = "$&pad_to_latch_ps"
destroy all

echo "gain = $gain"
echo "bw_ghz = $bw_ghz"
echo "gain_at_043 = $gain_at_043"
echo "gain_min_over_range = $gain_min"
echo "bw_min_over_range_ghz = $bw_min"
echo "pad_to_latch_ps = $pad_to_latch_ps"

* report the analysis time
rusage time
.endc
.end
