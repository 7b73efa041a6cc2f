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

* four paths, each pad through 25 ohm into its preamp, slicer and level converter
vpad0 pad0_source 0 {0.7*vddq}
vpad1 pad1_source 0 {0.7*vddq}
vpad2 pad2_source 0 {0.7*vddq}
vpad3 pad3_source 0 {0.7*vddq}
rpad0 pad0_source pad0 25
rpad1 pad1_source pad1 25
rpad2 pad2_source pad2 25
rpad3 pad3_source pad3 25
xpre0 pad0 v0 vbn vbp pre_p0 pre_n0 vdd 0 preamp
xpre1 pad1 v1 vbn vbp pre_p1 pre_n1 vdd 0 preamp
xpre2 pad2 v2 vbn vbp pre_p2 pre_n2 vdd 0 preamp
xpre3 pad3 v3 vbn vbp pre_p3 pre_n3 vdd 0 preamp
xslc0 pre_p0 pre_n0 ck ckb slice_p0 slice_n0 vdd 0 slicer
xslc1 pre_p1 pre_n1 ck ckb slice_p1 slice_n1 vdd 0 slicer
xslc2 pre_p2 pre_n2 ck ckb slice_p2 slice_n2 vdd 0 slicer
xslc3 pre_p3 pre_n3 ck ckb slice_p3 slice_n3 vdd 0 slicer

* level converters, each into one flop input
xconv0 slice_p0 slice_n0 vbn q0 vdd 0 cml2cmos
xconv1 slice_p1 slice_n1 vbn q1 vdd 0 cml2cmos
xconv2 slice_p2 slice_n2 vbn q2 vdd 0 cml2cmos
xconv3 slice_p3 slice_n3 vbn q3 vdd 0 cml2cmos
cflop0 q0 0 3f
cflop1 q1 0 3f
cflop2 q2 0 3f
cflop3 q3 0 3f

* read clock through 100 ohm, edges set by each run
vck_source ck_source 0 pulse(0 {vdd} 0.08n 40p 40p 1n 2n)
vckb_source ckb_source 0 pulse({vdd} 0 0.08n 40p 40p 1n 2n)
rck ck_source ck 100
rckb ckb_source ckb 100

* KLU gives the same decisions as Sparse 1.3 with about a quarter less CPU.
.options klu

.control
set num_threads=1
op
let supply = v(vdd)
let rail = v(vddq)
let target = 0.7*v(vddq)
set supply = "$&supply"
set rail = "$&rail"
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

* trim search, begin
* Each path is trimmed to the level that the logic trains for it, the nominal DAC level of code 74
* on the high paths (0 and 2) and of code 55 on the low paths (1 and 3), which follows vddq.
* In every run each pad holds three UI of a one and then three UI of a zero, and after each run it
* steps to its test level 250 ps plus the path's preamp delay before a clock edge, as a bit at the
* eye centre does. Both decisions therefore carry the preamp's memory of a long bit. Runs of
* seven UI move the thresholds by less than 0.15 mV.
* The search is a successive approximation over the 16 codes from 8 below the trained code, about
* twice the largest untrimmed error either way. A trial code is kept when both decisions find the
* pad above the threshold and dropped when both find it below. When they disagree, the trained
* level lies inside that code's memory band, so the code is kept and the path's search ends there.
* The figure is the error at the code the search ends on, the worse of its thresholds after a
* long one and after a long zero. A path whose decisions all point one way has reached the end of
* its window and fails.
let level_high = $rail*(0.3826 + 0.6174*74/127)
let level_low = $rail*(0.3826 + 0.6174*55/127)
let goal = vector(4)*0 + level_high
let goal[1] = level_low
let goal[3] = level_low
let one_level = $rail
let zero_level = 0.4*$rail
let trim_failed = 0

* time each preamp on 100 mV steps about its trained level, clock held low
let k = 0
while k < 4
  let count = 74 - 19*(k - 2*floor(k/2))
  let step_high = goal[k] + 0.1
  let step_low = goal[k] - 0.1
  alter vcount$&k dc = $&count
  alter vpad$&k dc = $&step_high
  alter vpad$&k pwl = [ 0 $&step_high 0.4n $&step_high 0.5n $&step_low 0.9n $&step_low 1n $&step_high 2n $&step_high ]
  let k = k + 1
end
alter vck_source pwl = [ 0 0 2n 0 ]
alter vckb_source pwl = [ 0 $supply 2n $supply ]
tran 20p 1.4n 0 20p
let index = vector(length(time))
let delay = vector(4)*0
let k = 0
while k < 4
  let crossings = vector(4)*0
  let edge = 0
  while edge < 4
    let sense = 1 - 2*(edge - 2*floor(edge/2))
    let window = (time ge 0.65n - sense*0.25n)*(time lt 1.15n - sense*0.25n)
    if edge < 2
      let signal = sense*(v(pad$&k) - v(v$&k))
    else
      let signal = sense*(v(pre_p$&k) - v(pre_n$&k))
    end
    let before = window*(signal gt 0)
    let last = vecmax(before*index)
    let cross = -1
    if before[last] = 1 and last < length(time) - 1
      if signal[last + 1] le 0
        let cross = time[last] + (time[last + 1] - time[last])*signal[last]/(signal[last] - signal[last + 1])
      end
    end
    if cross < 0
      echo Error: the delay run found no crossing $&edge on path $&k
      let trim_failed = 1
    end
    let crossings[edge] = cross
    let edge = edge + 1
  end
  let delay[k] = (crossings[2] - crossings[0] + crossings[3] - crossings[1])/2
  let k = k + 1
end
let k = 0
while k < 4
  let path_delay = delay[k]
  set delay$&k = "$&path_delay"
  let k = k + 1
end
set trim_failed = "$&trim_failed"
destroy all
setplot const
let trim_failed = $trim_failed
let delay = vector(4)
let delay[0] = $delay0
let delay[1] = $delay1
let delay[2] = $delay2
let delay[3] = $delay3
let delay_ps = delay*1e12
echo progress: preamp delays $&delay_ps ps

* clock edges at 0.9 and 1.9 ns after the long one, 2.9 and 3.9 ns after the long zero
alter vck_source pwl = [ 0 0 0.88n 0 0.92n $supply 1.38n $supply 1.42n 0 1.88n 0 1.92n $supply 2.38n $supply 2.42n 0 2.88n 0 2.92n $supply 3.38n $supply 3.42n 0 3.88n 0 3.92n $supply 4.38n $supply 4.42n 0 ]
alter vckb_source pwl = [ 0 $supply 0.88n $supply 0.92n 0 1.38n 0 1.42n $supply 1.88n $supply 1.92n 0 2.38n 0 2.42n $supply 2.88n $supply 2.92n 0 3.38n 0 3.42n $supply 3.88n $supply 3.92n 0 4.38n 0 4.42n $supply ]
let search_steps = 4
let bisection_steps = 6
let bracket = 0.012
let code = vector(4)*0 + 74 - 8
let code[1] = 55 - 8
let code[3] = 55 - 8
let ended = vector(4)*0
let seen_above = vector(4)*0
let seen_below = vector(4)*0
let low_one = goal - bracket
let high_one = goal + bracket
let low_zero = goal - bracket
let high_zero = goal + bracket
let weight = 8
let pass = 0
while pass < search_steps + bisection_steps
  if trim_failed = 1
    break
  end

  * set this pass's codes and test levels
  if pass < search_steps
    let trial = code + weight*(1 - ended)
    let test_one = goal
    let test_zero = goal
  else
    let trial = code
    let test_one = (low_one + high_one)/2
    let test_zero = (low_zero + high_zero)/2
  end
  let k = 0
  while k < 4
    let count = trial[k]
    let first = test_one[k]
    let second = test_zero[k]
    let fall_end = 1.9n - 250p - delay[k]
    let fall_start = fall_end - 100p
    let rise_end = 3.9n - 250p - delay[k]
    let rise_start = rise_end - 100p
    alter vcount$&k dc = $&count
    alter vpad$&k dc = $&first
    alter vpad$&k pwl = [ 0 $&first 0.05n $&first 0.15n $&one_level $&fall_start $&one_level $&fall_end $&first 2.05n $&first 2.15n $&zero_level $&rise_start $&zero_level $&rise_end $&second 6n $&second ]
    let k = k + 1
  end

  * decide after the long one and after the long zero
  tran 20p 4.36n 0 30p
  let index = vector(length(time))
  let read_one = vecmax((time le 2.35n)*index)
  let read_zero = vecmax((time le 4.35n)*index)
  let k = 0
  while k < 4
    let slice = v(slice_p$&k) - v(slice_n$&k)
    let decision = slice[read_one]
    set one$&k = "$&decision"
    let decision = slice[read_zero]
    set zero$&k = "$&decision"
    let k = k + 1
  end

  * mark a run that stopped early as undecided
  if time[length(time) - 1] < 4.35n
    set one0 = 0
  end
  destroy all
  setplot const
  let after_one = vector(4)
  let after_zero = vector(4)
  let after_one[0] = $one0
  let after_one[1] = $one1
  let after_one[2] = $one2
  let after_one[3] = $one3
  let after_zero[0] = $zero0
  let after_zero[1] = $zero1
  let after_zero[2] = $zero2
  let after_zero[3] = $zero3
  if vecmin(abs(after_one)) lt 1e-3 or vecmin(abs(after_zero)) lt 1e-3
    echo Error: pass $&pass has a decision that is missing or unresolved in $&after_one and $&after_zero V
    let trim_failed = 1
    break
  end
  let above_one = after_one gt 0
  let above_zero = after_zero gt 0

  * step the search or the bisection
  if pass < search_steps
    let both_above = above_one*above_zero
    let both_below = (1 - above_one)*(1 - above_zero)
    let split = 1 - both_above - both_below
    let active = 1 - ended
    let seen_above = seen_above + active*both_above
    let seen_below = seen_below + active*both_below
    let code = code + active*weight*(both_above + split)
    let ended = ended + active*split
    echo progress: trial codes $&trial above after a one $&above_one and after a zero $&above_zero
    let weight = weight/2
  else
    let high_one = above_one*test_one + (1 - above_one)*high_one
    let low_one = above_one*low_one + (1 - above_one)*test_one
    let high_zero = above_zero*test_zero + (1 - above_zero)*high_zero
    let low_zero = above_zero*low_zero + (1 - above_zero)*test_zero
  end
  if pass = search_steps - 1
    echo progress: trim codes $&code
    let k = 0
    while k < 4
      if ended[k] = 0 and (seen_above[k] = 0 or seen_below[k] = 0)
        let stuck = code[k]
        echo Error: the trim search of path $&k never changed direction and ended at code $&stuck
        let trim_failed = 1
      end
      let k = k + 1
    end
  end
  let pass = pass + 1
end

* thresholds against the trained levels
if trim_failed = 0
  let threshold_one = (low_one + high_one)/2
  let threshold_zero = (low_zero + high_zero)/2
  let margin = bracket*(1 - 2^(1 - bisection_steps))
  if vecmax(abs(threshold_one - goal)) ge margin or vecmax(abs(threshold_zero - goal)) ge margin
    let bracket_mv = bracket*1e3
    echo Error: a threshold lies at or beyond $&bracket_mv mV from its trained level
    let trim_failed = 1
  end
end

* DAC levels at the trim code and at the untrimmed code
* The untrimmed code is the one that gives 0.7 vddq on the schematic at tt. The offset is the
* mean threshold less the DAC level, and it carries to the untrimmed code.
if trim_failed = 0
  let untrimmed = floor((0.7 - 0.3826)*127/0.6174 + 0.5)
  let reference_trim = vector(4)*0
  let reference_untrimmed = vector(4)*0
  let pass = 0
  while pass < 2
    let trial = code
    if pass = 1
      let trial = vector(4)*0 + untrimmed
    end
    let k = 0
    while k < 4
      let count = trial[k]
      alter vcount$&k dc = $&count
      let k = k + 1
    end
    op
    let k = 0
    while k < 4
      let level_out = v(v$&k)
      set out$&k = "$&level_out"
      let k = k + 1
    end
    destroy all
    setplot const
    let levels = vector(4)*0
    let levels[0] = $out0
    let levels[1] = $out1
    let levels[2] = $out2
    let levels[3] = $out3
    if pass = 0
      let reference_trim = levels
    else
      let reference_untrimmed = levels
    end
    let pass = pass + 1
  end
  let offset = (threshold_one + threshold_zero)/2 - reference_trim
  let error_one = abs(threshold_one - goal)
  let error_zero = abs(threshold_zero - goal)
  let error_untrimmed = abs(reference_untrimmed + offset - $target)
  let trim_error_mv = max(vecmax(error_one), vecmax(error_zero))*1e3
  let raw_error_mv = vecmax(error_untrimmed)*1e3
  let one_mv = (threshold_one - goal)*1e3
  let zero_mv = (threshold_zero - goal)*1e3
  let offset_mv = offset*1e3
  echo progress: thresholds after a one $&one_mv mV and after a zero $&zero_mv mV from the trained levels
  echo progress: offsets $&offset_mv mV
  echo trim_error_mv = $&trim_error_mv
  echo raw_error_mv = $&raw_error_mv
end
* trim search, end

* threshold step from the preamp's kick back at one full pad edge, path 0 at the untrimmed code
let untrimmed = floor((0.7 - 0.3826)*127/0.6174 + 0.5)
alter vck_source pulse = [ 0 $supply 0.08n 40p 40p 1n 2n ]
alter vckb_source pulse = [ $supply 0 0.08n 40p 40p 1n 2n ]
let k = 0
while k < 4
  alter vcount$&k dc = $&untrimmed
  alter vpad$&k dc = $target
  alter vpad$&k pwl = [ 0 $target 5n $target ]
  let k = k + 1
end
let pad_low = 0.4*$rail
let pad_high = $rail
alter vpad0 dc = $&pad_low
alter vpad0 pwl = [ 0 $&pad_low 2n $&pad_low 2.1n $&pad_high 5n $&pad_high ]
tran 20p 5n 0 20p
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
echo "kick_mv = $kick_mv"

* report the analysis time
rusage time
.endc
.end
