Clock receiver, dividers and read clock buffer

.include ../circuits/reset_retimer.sp
.include ../circuits/clock_dividers.sp
.include ../circuits/clock_path.sp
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

* divider reset, released twice midway between ck1 edges
* The second reset arrives with ck2 and ck4 at another phase than the first.
vrst rst_src 0 pwl(0 {vdd} 6.8n {vdd} 6.85n 0 20.3n 0 20.35n {vdd} 27.8n {vdd} 27.85n 0)
rrst rst_src div_rst 1k

* channel reset retimer on the same clock
* Its line carries the other 17 pins' flop inputs (1.7 fF each) and about
* 1.2 mm of wire at 0.2 fF/um, 270 fF in all, an estimate.
xretimer ck_p ck_n div_rst retimed_rst vdd 0 reset_retimer
cline_retimed_rst retimed_rst 0 270f

* delay code 21
vdly_high dly_high 0 {vdd}
rdly0 dly_high dly0 1k
rdly1 dly1 0 1k
rdly2 dly_high dly2 1k
rdly3 dly3 0 1k
rdly4 dly_high dly4 1k
rdly5 dly5 0 1k

* clock path
xbias iref vbn vbp vdd 0 bias
xclock ck_p ck_n retimed_rst dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd 0 clock_path

* serialiser clock inputs
xser_n1 0 ck1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1 vdd ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n1b 0 ck1b 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xser_p1b vdd ck1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xser_n2 0 ck2 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xser_p2 vdd ck2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* logic clock tree and deser retiming on ck4
xphy_n 0 ck4 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
xphy_p vdd ck4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* the four slicers' clock switches and 10 flop clock inputs a phase
xlatch_p 0 rck 0 0 sg13_lv_nmos w=36u l=0.13u ng=18
xlatch_n 0 rckb 0 0 sg13_lv_nmos w=36u l=0.13u ng=18
xflop_np 0 rck 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
xflop_pp vdd rck vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10
xflop_nn 0 rckb 0 0 sg13_lv_nmos w=10u l=0.13u ng=10
xflop_pn vdd rckb vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10

* clock wiring inside the four drawn slicers, from their extraction
* Each phase drives two slicers' ck and two slicers' ckb, 5.1 and 5.4 fF a slicer.
cw_latch_p rck 0 21f
cw_latch_n rckb 0 21f

.control
set num_threads=1
let vhalf = vddc / 2
let v20 = vddc * 0.2
let v80 = vddc * 0.8
tran 2p 40n 0 5p

* duty cycle of ck1 and ck1b
meas tran rise_a when v(ck1)=$&vhalf rise=3
meas tran fall_a when v(ck1)=$&vhalf fall=1 td=$&rise_a
meas tran rise_b when v(ck1)=$&vhalf rise=4
meas tran riseb_a when v(ck1b)=$&vhalf rise=3
meas tran fallb_a when v(ck1b)=$&vhalf fall=1 td=$&riseb_a
meas tran riseb_b when v(ck1b)=$&vhalf rise=4
let duty = 100 * (fall_a - rise_a) / (rise_b - rise_a)
let dutyb = 100 * (fallb_a - riseb_a) / (riseb_b - riseb_a)
let error = abs(duty - 50)
let errorb = abs(dutyb - 50)
if errorb > error
  let error = errorb
end
echo "ck1_duty_pct = $&duty"
echo "ck1b_duty_pct = $&dutyb"
echo "duty_error_pct = $&error"

* divider phase after each reset
meas tran release_a when v(div_rst)=$&vhalf fall=1
meas tran ck4_a when v(ck4)=$&vhalf rise=1 td=$&release_a
meas tran ck2_a when v(ck2)=$&vhalf rise=1 td=$&release_a
meas tran ck4_next when v(ck4)=$&vhalf rise=2 td=$&release_a
meas tran release_b when v(div_rst)=$&vhalf fall=2
meas tran ck4_b when v(ck4)=$&vhalf rise=1 td=$&release_b
let first = (ck4_a - release_a) * 1e9
let ck2_first = (ck2_a - release_a) * 1e9
let period = (ck4_next - ck4_a) * 1e9
let rephase = ((ck4_b - release_b) - (ck4_a - release_a)) * 1e12
echo "ck4_first_rise_ns = $&first"
echo "ck2_first_rise_ns = $&ck2_first"
echo "ck4_period_ns = $&period"
echo "ck4_rephase_ps = $&rephase"

* read clock edges into the load
meas tran rck_rise trig v(rck) val=$&v20 rise=10 targ v(rck) val=$&v80 rise=10
meas tran rck_fall trig v(rck) val=$&v80 fall=10 targ v(rck) val=$&v20 fall=10
meas tran rckb_rise trig v(rckb) val=$&v20 rise=10 targ v(rckb) val=$&v80 rise=10
meas tran rckb_fall trig v(rckb) val=$&v80 fall=10 targ v(rckb) val=$&v20 fall=10
let rise = rck_rise * 1e12
let fall = rck_fall * 1e12
let riseb = rckb_rise * 1e12
let fallb = rckb_fall * 1e12
echo "rck_rise_ps = $&rise"
echo "rck_fall_ps = $&fall"
echo "rckb_rise_ps = $&riseb"
echo "rckb_fall_ps = $&fallb"

* clock gap, begin
* A crossing's gap runs from the falling phase's half-supply point to the rising phase's, so both
* phases are low for that time and a negative gap is an overlap. Three periods from the tenth rck
* rise are read, and the largest gap of either crossing is kept. Each search starts 200 ps ahead,
* so a gap beyond 200 ps either way means the phases are not complementary.
let gap_worst = -1e3
let gap_found = 1
let k = 10
while k < 13
  let rck_up = -1e3
  let rckb_down = -1e3
  let rck_down = -1e3
  let rckb_up = -1e3
  meas tran rck_up when v(rck)=$&vhalf rise=$&k
  if rck_up ne -1e3
    let start = rck_up - 200p
    meas tran rckb_down when v(rckb)=$&vhalf fall=1 td=$&start
    meas tran rck_down when v(rck)=$&vhalf fall=1 td=$&rck_up
  end
  if rck_down ne -1e3
    let start = rck_down - 200p
    meas tran rckb_up when v(rckb)=$&vhalf rise=1 td=$&start
  end
  if rck_up eq -1e3 or rckb_down eq -1e3 or rck_down eq -1e3 or rckb_up eq -1e3
    echo "Error: rck rise $&k has no complete pair of crossings"
    let gap_found = 0
    break
  end
  let gap_up = (rck_up - rckb_down)*1e12
  let gap_down = (rckb_up - rck_down)*1e12
  echo "progress: rck rise $&k, gap $&gap_up ps as rck rises and $&gap_down ps as it falls"
  if abs(gap_up) gt 200 or abs(gap_down) gt 200
    echo "Error: rck and rckb are not complementary at rck rise $&k"
    let gap_found = 0
    break
  end
  let gap_worst = max(gap_worst, max(gap_up, gap_down))
  let k = k + 1
end
if gap_found
  echo "clock_gap_ps = $&gap_worst"
end
* clock gap, end

* report the analysis time
rusage time
.endc

.end
