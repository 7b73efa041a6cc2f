Read delay against code

* code under test
.param code=0
.param bit0={floor(code/1)%2}
.param bit1={floor(code/2)%2}
.param bit2={floor(code/4)%2}
.param bit3={floor(code/8)%2}
.param bit4={floor(code/16)%2}
.param bit5={floor(code/32)%2}
.csparam vddc={vdd}

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u
rref vdd iref 1meg

* clock source, 50 ohm and 50 ps edges
vck_p ck_p_src 0 pulse(0.3 0.9 0.2n 50p 50p 450p 1n)
vck_n ck_n_src 0 pulse(0.9 0.3 0.2n 50p 50p 450p 1n)
rck_p ck_p_src ck_p 50
rck_n ck_n_src ck_n 50

* code bits
vdly0 dly0_src 0 {bit0*vdd}
vdly1 dly1_src 0 {bit1*vdd}
vdly2 dly2_src 0 {bit2*vdd}
vdly3 dly3_src 0 {bit3*vdd}
vdly4 dly4_src 0 {bit4*vdd}
vdly5 dly5_src 0 {bit5*vdd}
rdly0 dly0_src dly0 1k
rdly1 dly1_src dly1 1k
rdly2 dly2_src dly2 1k
rdly3 dly3_src dly3 1k
rdly4 dly4_src dly4 1k
rdly5 dly5_src dly5 1k

* read clock path
xbias iref vbn vbp vdd 0 bias
xrx ck_p ck_n ck1 ck1b vdd 0 clk_rx
xdelay ck1 ck1b dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp dck dckb vdd 0 delay_line
xbuf dck dckb rck rckb vdd 0 clk_buf

* dividers and serialiser on ck1
xload_n1 0 ck1 0 0 sg13_lv_nmos w=6u l=0.13u ng=6
xload_p1 vdd ck1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6
xload_n1b 0 ck1b 0 0 sg13_lv_nmos w=6u l=0.13u ng=6
xload_p1b vdd ck1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6

* 8 latch clock pairs and 10 flop clock inputs a phase
xlatch_p 0 rck 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
xlatch_n 0 rckb 0 0 sg13_lv_nmos w=32u l=0.13u ng=16
xflop_np 0 rck 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
xflop_pp vdd rck vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10
xflop_nn 0 rckb 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
xflop_pn vdd rckb vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10

* KLU gives the same delays as Sparse 1.3 to the printed digit, with less CPU.
.options klu

.control
set num_threads=1
let vhalf = vddc / 2
let delay = vector(64)
let step = vector(63)
let high = vector(64)

* sweep every code
* The floating plates of the switched-off capacitors settle over the first two
* clock edges, so the third edge is measured. Each code looks for its edge near
* the delay of the code before, because the delay can exceed one clock period.
let previous = 0
let k = 0
while k < 64
  alterparam code = $&k
  reset
  if k = 0
    let stop = 4.2e-9
  else
    let stop = 2.8e-9 + previous * 1e-12
  end

  * Steps of up to 7 ps cost about a quarter less CPU than 5 ps and moved no
  * delay step by more than 0.2 ps at tt, ss and ff.
  tran 2p $&stop 0 7p

  * report this run's analysis time, because reset clears it
  rusage time
  meas tran tck when v(ck_p)=0.6 rise=3
  if k = 0
    let start = tck + 400e-12
  else
    let start = tck + previous * 1e-12 - 300e-12
  end
  meas tran trck when v(rck)=$&vhalf rise=1 td=$&start
  meas tran tfall when v(rck)=$&vhalf fall=1 td=$&trck
  let delay[k] = (trck - tck) * 1e12
  let high[k] = (tfall - trck) * 1e12
  let previous = delay[k]
  let k = k + 1
end

* print table
let k = 0
while k < 64
  let value = delay[k]
  if k < 10
    echo "dly_ps_0$&k = $&value"
  else
    echo "dly_ps_$&k = $&value"
  end
  let k = k + 1
end

* steps and range
let k = 0
while k < 63
  let step[k] = delay[k + 1] - delay[k]
  let k = k + 1
end
let range = delay[63] - delay[0]
let largest = vecmax(step)
let smallest = vecmin(step)
let first = delay[0]
echo "range_ps = $&range"
echo "max_step_ps = $&largest"
echo "min_step_ps = $&smallest"
echo "delay_code0_ps = $&first"

* read clock high time over all codes
let shortest = vecmin(high)
let longest = vecmax(high)
echo "rck_high_min_ps = $&shortest"
echo "rck_high_max_ps = $&longest"

.endc

.end
