Threshold DAC span, DNL, crosstalk and trim
vsupply vdd 0 {vdd}
vsupply_io vddq 0 {vddq}

* code bits, static CMOS levels through 1 kohm, each path's code set by one source
vcount0 count0 0 0
vcount1 count1 0 0
vcount2 count2 0 0
vcount3 count3 0 0
bcode00 code00_source 0 v={vdd}*(floor(v(count0)/1+1e-3)-2*floor(v(count0)/2+1e-3))
bcode01 code01_source 0 v={vdd}*(floor(v(count0)/2+1e-3)-2*floor(v(count0)/4+1e-3))
bcode02 code02_source 0 v={vdd}*(floor(v(count0)/4+1e-3)-2*floor(v(count0)/8+1e-3))
bcode03 code03_source 0 v={vdd}*(floor(v(count0)/8+1e-3)-2*floor(v(count0)/16+1e-3))
bcode04 code04_source 0 v={vdd}*(floor(v(count0)/16+1e-3)-2*floor(v(count0)/32+1e-3))
bcode05 code05_source 0 v={vdd}*(floor(v(count0)/32+1e-3)-2*floor(v(count0)/64+1e-3))
bcode06 code06_source 0 v={vdd}*(floor(v(count0)/64+1e-3)-2*floor(v(count0)/128+1e-3))
bcode10 code10_source 0 v={vdd}*(floor(v(count1)/1+1e-3)-2*floor(v(count1)/2+1e-3))
bcode11 code11_source 0 v={vdd}*(floor(v(count1)/2+1e-3)-2*floor(v(count1)/4+1e-3))
bcode12 code12_source 0 v={vdd}*(floor(v(count1)/4+1e-3)-2*floor(v(count1)/8+1e-3))
bcode13 code13_source 0 v={vdd}*(floor(v(count1)/8+1e-3)-2*floor(v(count1)/16+1e-3))
bcode14 code14_source 0 v={vdd}*(floor(v(count1)/16+1e-3)-2*floor(v(count1)/32+1e-3))
bcode15 code15_source 0 v={vdd}*(floor(v(count1)/32+1e-3)-2*floor(v(count1)/64+1e-3))
bcode16 code16_source 0 v={vdd}*(floor(v(count1)/64+1e-3)-2*floor(v(count1)/128+1e-3))
bcode20 code20_source 0 v={vdd}*(floor(v(count2)/1+1e-3)-2*floor(v(count2)/2+1e-3))
bcode21 code21_source 0 v={vdd}*(floor(v(count2)/2+1e-3)-2*floor(v(count2)/4+1e-3))
bcode22 code22_source 0 v={vdd}*(floor(v(count2)/4+1e-3)-2*floor(v(count2)/8+1e-3))
bcode23 code23_source 0 v={vdd}*(floor(v(count2)/8+1e-3)-2*floor(v(count2)/16+1e-3))
bcode24 code24_source 0 v={vdd}*(floor(v(count2)/16+1e-3)-2*floor(v(count2)/32+1e-3))
bcode25 code25_source 0 v={vdd}*(floor(v(count2)/32+1e-3)-2*floor(v(count2)/64+1e-3))
bcode26 code26_source 0 v={vdd}*(floor(v(count2)/64+1e-3)-2*floor(v(count2)/128+1e-3))
bcode30 code30_source 0 v={vdd}*(floor(v(count3)/1+1e-3)-2*floor(v(count3)/2+1e-3))
bcode31 code31_source 0 v={vdd}*(floor(v(count3)/2+1e-3)-2*floor(v(count3)/4+1e-3))
bcode32 code32_source 0 v={vdd}*(floor(v(count3)/4+1e-3)-2*floor(v(count3)/8+1e-3))
bcode33 code33_source 0 v={vdd}*(floor(v(count3)/8+1e-3)-2*floor(v(count3)/16+1e-3))
bcode34 code34_source 0 v={vdd}*(floor(v(count3)/16+1e-3)-2*floor(v(count3)/32+1e-3))
bcode35 code35_source 0 v={vdd}*(floor(v(count3)/32+1e-3)-2*floor(v(count3)/64+1e-3))
bcode36 code36_source 0 v={vdd}*(floor(v(count3)/64+1e-3)-2*floor(v(count3)/128+1e-3))
rcode00 code00_source c0_0 1k
rcode01 code01_source c0_1 1k
rcode02 code02_source c0_2 1k
rcode03 code03_source c0_3 1k
rcode04 code04_source c0_4 1k
rcode05 code05_source c0_5 1k
rcode06 code06_source c0_6 1k
rcode10 code10_source c1_0 1k
rcode11 code11_source c1_1 1k
rcode12 code12_source c1_2 1k
rcode13 code13_source c1_3 1k
rcode14 code14_source c1_4 1k
rcode15 code15_source c1_5 1k
rcode16 code16_source c1_6 1k
rcode20 code20_source c2_0 1k
rcode21 code21_source c2_1 1k
rcode22 code22_source c2_2 1k
rcode23 code23_source c2_3 1k
rcode24 code24_source c2_4 1k
rcode25 code25_source c2_5 1k
rcode26 code26_source c2_6 1k
rcode30 code30_source c3_0 1k
rcode31 code31_source c3_1 1k
rcode32 code32_source c3_2 1k
rcode33 code33_source c3_3 1k
rcode34 code34_source c3_4 1k
rcode35 code35_source c3_5 1k
rcode36 code36_source c3_6 1k

* DAC
xdac
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6
+ c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6
+ v0 v1 v2 v3 vdd 0 vddq 0 vref_dac

* bias block, 50 uA reference
* The nodeset keeps the operating point off a false solution with iref far below ground,
* which some alter sequences otherwise reach.
iref vdd iref 50u
xbias iref vbn vbp vdd 0 bias
.nodeset v(iref)=0.45 v(vbn)=0.45 v(vbp)=0.7

* four paths, each pad through 25 ohm into its preamp and slicer
vpad0 pad0_source 0 {0.7*vddq}
vpad1 pad1_source 0 {0.7*vddq}
vpad2 pad2_source 0 {0.7*vddq}
vpad3 pad3_source 0 {0.7*vddq}
rpad0 pad0_source pad0 25
rpad1 pad1_source pad1 25
rpad2 pad2_source pad2 25
rpad3 pad3_source pad3 25
xpre0 pad0 v0 vbn vbp pre0p pre0n vdd 0 preamp
xpre1 pad1 v1 vbn vbp pre1p pre1n vdd 0 preamp
xpre2 pad2 v2 vbn vbp pre2p pre2n vdd 0 preamp
xpre3 pad3 v3 vbn vbp pre3p pre3n vdd 0 preamp
xslc0 pre0p pre0n ck ckb slc0p slc0n vdd 0 slicer
xslc1 pre1p pre1n ck ckb slc1p slc1n vdd 0 slicer
xslc2 pre2p pre2n ck ckb slc2p slc2n vdd 0 slicer
xslc3 pre3p pre3n ck ckb slc3p slc3n vdd 0 slicer

* one sampling edge at 0.1 ns, 40 ps edges through 100 ohm
vck_source ck_source 0 pulse(0 {vdd} 0.08n 40p 40p 1n 2n)
vckb_source ckb_source 0 pulse({vdd} 0 0.08n 40p 40p 1n 2n)
rck ck_source ck 100
rckb ckb_source ckb 100

.control
set num_threads=1
op
let supply = v(vdd)
let target = 0.7*v(vddq)
set supply = "$&supply"
set target = "$&target"
destroy all
setplot const

* sweep path 0 over every code, path 1 at mid-scale, path 2 at 127, path 3 at 0
alter vcount1 dc = 64
alter vcount2 dc = 127
alter vcount3 dc = 0
dc vcount0 0 127 1
let out2 = v(v2)[0]
let out3 = v(v3)[0]
let other = v(v1)
let level = v(v0)
let other_min = vecmin(other)
let other_max = vecmax(other)
set out2 = "$&out2"
set out3 = "$&out3"
setplot const
let level = dc1.level
let other_min = dc1.other_min
let other_max = dc1.other_max
destroy all
setplot const
let low_v = max(level[0], $out3)
let high_v = min(level[127], $out2)
let lsb = (level[127] - level[0])/127
let max_dnl_lsb = 0
let min_step_lsb = 10
let sweep = 0
while sweep < 127
  let step = (level[sweep + 1] - level[sweep])/lsb
  let max_dnl_lsb = max(max_dnl_lsb, abs(step - 1))
  let min_step_lsb = min(min_step_lsb, step)
  let sweep = sweep + 1
end
let lsb_mv = lsb*1e3
let crosstalk_lsb = (other_max - other_min)/lsb
echo "progress: span $&low_v to $&high_v V, DNL $&max_dnl_lsb LSB"

* trim each path by successive approximation, pads at 0.7 vddq
* A one means the pad is above the path's threshold, so the code may rise.
let code = vector(4)*0
let decision = vector(4)
let weight = 64
while weight >= 1
  let trial = code + weight
  let k = 0
  while k < 4
    let count = trial[k]
    alter vcount$&k dc = $&count
    let k = k + 1
  end
  tran 5p 0.5n
  let last = length(time) - 1
  let out0 = v(slc0p)[last] - v(slc0n)[last]
  let out1 = v(slc1p)[last] - v(slc1n)[last]
  let out2 = v(slc2p)[last] - v(slc2n)[last]
  let out3 = v(slc3p)[last] - v(slc3n)[last]
  set out0 = "$&out0"
  set out1 = "$&out1"
  set out2 = "$&out2"
  set out3 = "$&out3"
  destroy all
  setplot const
  let decision[0] = $out0
  let decision[1] = $out1
  let decision[2] = $out2
  let decision[3] = $out3
  let code = code + weight*(decision gt 0)
  let weight = weight/2
end
echo progress: trim codes $&code

* each path's threshold at its trim code, by bisection of its pad
let k = 0
while k < 4
  let count = code[k]
  alter vcount$&k dc = $&count
  let k = k + 1
end
let low_pad = vector(4)*0 + $target - 0.016
let high_pad = vector(4)*0 + $target + 0.004
let step = 0
while step < 7
  let middle = (low_pad + high_pad)/2
  let k = 0
  while k < 4
    let pad_level = middle[k]
    alter vpad$&k dc = $&pad_level
    let k = k + 1
  end
  tran 5p 0.5n
  let last = length(time) - 1
  let out0 = v(slc0p)[last] - v(slc0n)[last]
  let out1 = v(slc1p)[last] - v(slc1n)[last]
  let out2 = v(slc2p)[last] - v(slc2n)[last]
  let out3 = v(slc3p)[last] - v(slc3n)[last]
  set out0 = "$&out0"
  set out1 = "$&out1"
  set out2 = "$&out2"
  set out3 = "$&out3"
  destroy all
  setplot const
  let decision[0] = $out0
  let decision[1] = $out1
  let decision[2] = $out2
  let decision[3] = $out3
  let above = decision gt 0
  let high_pad = above*middle + (1 - above)*high_pad
  let low_pad = above*low_pad + (1 - above)*middle
  let step = step + 1
end
let threshold = (low_pad + high_pad)/2

* DAC levels at the trim code, at the next code up one path at a time, and at the untrimmed code
* The untrimmed code is the one that gives 0.7 vddq on the schematic at tt.
let untrimmed = floor((0.7 - 0.3826)*127/0.6174 + 0.5)
let reference_trim = vector(4)*0
let reference_next = vector(4)*0
let reference_untrimmed = vector(4)*0
let pass = 0
while pass < 6
  let trial = code
  if pass < 4
    let trial[pass] = code[pass] + 1
  end
  if pass = 5
    let trial = vector(4)*0 + untrimmed
  end
  let k = 0
  while k < 4
    let count = trial[k]
    alter vcount$&k dc = $&count
    let k = k + 1
  end
  op
  let out0 = v(v0)
  let out1 = v(v1)
  let out2 = v(v2)
  let out3 = v(v3)
  set out0 = "$&out0"
  set out1 = "$&out1"
  set out2 = "$&out2"
  set out3 = "$&out3"
  destroy all
  setplot const
  let levels = vector(4)*0
  let levels[0] = $out0
  let levels[1] = $out1
  let levels[2] = $out2
  let levels[3] = $out3
  if pass < 4
    let reference_next[pass] = levels[pass]
  end
  if pass = 4
    let reference_trim = levels
  end
  if pass = 5
    let reference_untrimmed = levels
  end
  let pass = pass + 1
end

* errors against 0.7 vddq, worst of the four paths
* The offset is the threshold less the DAC level, and it carries to the other two codes.
let offset = threshold - reference_trim
let error_trim = abs(threshold - $target)
let error_next = abs(reference_next + offset - $target)
let error_untrimmed = abs(reference_untrimmed + offset - $target)
let trim_error_mv = 0
let raw_error_mv = 0
let k = 0
while k < 4
  let trim_error_mv = max(trim_error_mv, min(error_trim[k], error_next[k])*1e3)
  let raw_error_mv = max(raw_error_mv, error_untrimmed[k]*1e3)
  let k = k + 1
end
let offset_mv = offset*1e3
echo progress: offsets $&offset_mv mV
let threshold_mv = (threshold - $target)*1e3
let next_mv = (reference_next - reference_trim)*1e3
let untrimmed_mv = (reference_untrimmed - $target)*1e3
echo progress: thresholds $&threshold_mv mV from target, next step $&next_mv mV, untrimmed level $&untrimmed_mv mV

* threshold step from the preamp's kick back at one full pad edge, path 0 at the untrimmed code
let pad_low = 0.4*$target/0.7
let pad_high = $target/0.7
alter vpad0 pwl = [ 0 $&pad_low 2n $&pad_low 2.1n $&pad_high 5n $&pad_high ]
tran 5p 5n
meas tran threshold_before_edge find v(v0) at=1.9n
meas tran threshold_after_edge find v(v0) at=4.9n
let kick_mv = abs(threshold_after_edge - threshold_before_edge)*1e3
set kick_mv = "$&kick_mv"
destroy all
setplot const

echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "lsb_mv = $&lsb_mv"
echo "max_dnl_lsb = $&max_dnl_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "crosstalk_lsb = $&crosstalk_lsb"
echo "trim_error_mv = $&trim_error_mv"
echo "raw_error_mv = $&raw_error_mv"
echo "kick_mv = $kick_mv"

* report the analysis time
rusage time
.endc
.end
