ZQ calibration search and driver leg resistance
.include ../circuits/zq_cal.sp

* set the supplies
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vddq}

* bias from 50 uA into iref
iref vdd iref 50u
ciref iref 0 1p
xbias iref vbn vbp vdd 0 bias

* clock at 125 MHz through 50 ohm
* The first rising edge is at 1 ns. Edges are 100 ps.
vclock_source clock_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rclock clock_source clk 50

* hold the codes and select
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpu5 pu5 0 0
vpd0 pd0 0 0
vpd1 pd1 0 0
vpd2 pd2 0 0
vpd3 pd3 0 0
vpd4 pd4 0 0
vpd5 pd5 0 0
vsel sel 0 0

* calibrate against 240 ohm
* The reference returns through a source, so the offset search can set the pad directly.
xzq zq pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 sel clk vbn cmp vdd 0 vddq 0 zq_cal
rreference zq reference_return 240
vreturn reference_return 0 0
cboard zq 0 2p

* load cmp with a logic input
xmload_n cmp_load cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmload_p cmp_load cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold six pull-down legs at VDDQ/2
vpad_down pad_down_source 0 {vddq/2}
vsense_down pad_down_source pad_down 0
xdown0 pad_down pd0 pd1 pd2 pd3 pd4 pd5 0 leg_pd
xdown1 pad_down pd0 pd1 pd2 pd3 pd4 pd5 0 leg_pd
xdown2 pad_down pd0 pd1 pd2 pd3 pd4 pd5 0 leg_pd
xdown3 pad_down pd0 pd1 pd2 pd3 pd4 pd5 0 leg_pd
xdown4 pad_down pd0 pd1 pd2 pd3 pd4 pd5 0 leg_pd
xdown5 pad_down pd0 pd1 pd2 pd3 pd4 pd5 0 leg_pd

* hold four termination legs at VDDQ/2
vgate0 gate0 0 {vddq}
vgate1 gate1 0 {vddq}
vgate2 gate2 0 {vddq}
vgate3 gate3 0 {vddq}
vgate4 gate4 0 {vddq}
vgate5 gate5 0 {vddq}
vpad_up pad_up_source 0 {vddq/2}
vsense_up pad_up pad_up_source 0
xup0 pad_up gate0 gate1 gate2 gate3 gate4 gate5 vddq leg_pu
xup1 pad_up gate0 gate1 gate2 gate3 gate4 gate5 vddq leg_pu
xup2 pad_up gate0 gate1 gate2 gate3 gate4 gate5 vddq leg_pu
xup3 pad_up gate0 gate1 gate2 gate3 gate4 gate5 vddq leg_pu

.control
* read the supply
op
let supply_now = v(vddq)
set supply = "$&supply_now"
setplot const
let vq = $supply
let steps = 0
let aborted_runs = 0
let code = 32
let first = -1
let found = -1

* search pu_code on the pad
* Every decision is one tran from the operating point, read just before the next clock edge.
* The code starts at mid scale and steps towards the toggle.
alter vsel dc = 0
let count = 0
while count lt 64
  foreach b 0 1 2 3 4 5
    let level = vq*(floor(code/2^$b) - 2*floor(code/2^($b+1)))
    alter vpu$b dc = $&level
  end
  tran 10p 8.8n 0 20p
  let cmp_end = v(cmp)[length(v(cmp))-1]
  let time_end = time[length(time)-1]
  set cmp_now = "$&cmp_end"
  set time_now = "$&time_end"
  destroy all
  setplot const
  if $time_now lt 8.7n
    let aborted_runs = aborted_runs + 1
  end
  let decision = $cmp_now gt vq/2
  let steps = steps + 1
  if first lt 0
    let first = decision
  end
  if decision ne first
    let found = code + first
    break
  end
  let code = code + 1 - 2*decision
  if code lt 0
    break
  end
  if code gt 63
    break
  end
  let count = count + 1
end
let pu_code = found
print pu_code
foreach b 0 1 2 3 4 5
  let level = vq*(floor(pu_code/2^$b) - 2*floor(pu_code/2^($b+1)))
  alter vpu$b dc = $&level
end

* search pd_code on the internal node
* A high decision means the node sits above VDDQ/2, so the pull-down is too weak.
* The pull-up keeps the weakest code that reaches 240 ohm, and the pull-down the strongest code
* that stays at or above the replica. Their rounding errors then have opposite signs.
alter vsel dc = $&vq
let code = 32
let first = -1
let found = -1
let count = 0
while count lt 64
  foreach b 0 1 2 3 4 5
    let level = vq*(floor(code/2^$b) - 2*floor(code/2^($b+1)))
    alter vpd$b dc = $&level
  end
  tran 10p 8.8n 0 20p
  let cmp_end = v(cmp)[length(v(cmp))-1]
  let time_end = time[length(time)-1]
  set cmp_now = "$&cmp_end"
  set time_now = "$&time_end"
  destroy all
  setplot const
  if $time_now lt 8.7n
    let aborted_runs = aborted_runs + 1
  end
  let decision = $cmp_now gt vq/2
  let steps = steps + 1
  if first lt 0
    let first = decision
  end
  if decision ne first
    let found = code - first
    break
  end
  let code = code - 1 + 2*decision
  if code lt 0
    break
  end
  if code gt 63
    break
  end
  let count = count + 1
end
let pd_code = found
print pd_code
foreach b 0 1 2 3 4 5
  let level = vq*(floor(pd_code/2^$b) - 2*floor(pd_code/2^($b+1)))
  alter vpd$b dc = $&level
end

* measure the driver at VDDQ/2
foreach b 0 1 2 3 4 5
  let level = vq*(1 - floor(pu_code/2^$b) + 2*floor(pu_code/2^($b+1)))
  alter vgate$b dc = $&level
end
op
let current_down = i(vsense_down)
let current_up = i(vsense_up)
set down_now = "$&current_down"
set up_now = "$&current_up"
setplot const
let pulldown_ohm = (vq/2)/$down_now
let termination_ohm = (vq/2)/$up_now
print pulldown_ohm termination_ohm
echo "search_steps = $&steps"

* find the comparator trip point on the pad
* All pull-up segments are off, so the pad follows the reference return source.
foreach b 0 1 2 3 4 5
  alter vpu$b dc = 0
end
alter vsel dc = 0
let low = -0.02
let high = 0.02
let count = 0
while count lt 8
  let middle = (low + high)/2
  let level = vq/2 + middle
  alter vreturn dc = $&level
  tran 10p 8.8n 0 20p
  let cmp_end = v(cmp)[length(v(cmp))-1]
  let time_end = time[length(time)-1]
  set cmp_now = "$&cmp_end"
  set time_now = "$&time_end"
  destroy all
  setplot const
  if $time_now lt 8.7n
    let aborted_runs = aborted_runs + 1
  end
  if $cmp_now gt vq/2
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let comp_offset_mv = 1000*(low + high)/2
print comp_offset_mv

* time one decision at 2 mV overdrive
* The pad steps up by 12 mV with the first clock edge, as it does after a code change, and the next edge must flip the output.
let start = vq/2 + comp_offset_mv/1000 - 0.01
let finish = vq/2 + comp_offset_mv/1000 + 0.002
alter @vreturn[pwl] = [ 0 $&start 1n $&start 1.1n $&finish ]
tran 1p 10.5n 0 5p
let rising = (v(cmp) gt vq/2)*(time gt 9.05n)
let crossing = vecmin(time + 1 - rising)
let decision_ns = (crossing - 9.05n)*1e9
print decision_ns
print aborted_runs

* report the analysis time
rusage time
.endc
.end
