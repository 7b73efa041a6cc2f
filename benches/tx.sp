* tx bench: serialiser, pre-driver and legs into a terminated line

.include ../circuits/reset_retimer.sp
.include ../circuits/clock_dividers.sp
.include ../circuits/clock_path.sp
.include ../circuits/pod_driver.sp
.include ../circuits/tx_path.sp

* codes from the corner
* The corner is read from vdd, and the pd code stands in for the calibration result.
* The slew code follows from it by the fixed table the lane uses.
.param slow={vdd < 1.17 ? 1 : 0} fast={vdd > 1.23 ? 1 : 0}
.param pucode={slow ? 56 : (fast ? 24 : 37)} pdcode={slow ? 56 : (fast ? 24 : 35)}
.param srcode={pdcode >= 46 ? 2 : (pdcode >= 30 ? 1 : 0)}

* supplies and package
* Each package node carries 10 fF, because without it the time step collapses on the inductor currents.
vvdd vdd 0 {vdd}
vvddq board_vddq 0 {vddq}
lpkg_vddq board_vddq pkg_vddq 0.25n
rpkg_vddq pkg_vddq vddq 50m
cpkg_vddq pkg_vddq 0 10f
lpkg_vssq pkg_vssq 0 0.25n
rpkg_vssq vssq pkg_vssq 50m
cpkg_vssq pkg_vssq 0 10f
xdecap vddq vssq decap

* reference and bias
iref_src vdd iref 50u
rref_src vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

* clock, 50 ohm source
vck_p ck_p_src 0 pulse(0.3 0.9 0.2n 50p 50p 450p 1n)
vck_n ck_n_src 0 pulse(0.9 0.3 0.2n 50p 50p 450p 1n)
rck_p ck_p_src ck_p 50
rck_n ck_n_src ck_n 50
rck_p_width ck_p_src ck_p_width 50
rck_n_width ck_n_src ck_n_width 50

* divider reset, released between clock edges as in the lane
* ck4 first rises near 12 ns, so the words start at 14.2 ns after one word of ones, and every measure starts at 13 ns.
vdiv_rst div_rst_src 0 pwl(0 {vdd} 3.7n {vdd} 3.75n 0)
rdiv_rst div_rst_src div_rst 1k

* channel reset retimer, one for both pins
* Its line carries the other 16 pins' flop inputs (1.7 fF each) and about
* 1.2 mm of wire at 0.2 fF/um, 270 fF in all, an estimate.
xretimer ck_p ck_n div_rst retimed_rst vdd 0 reset_retimer
cline_retimed_rst retimed_rst 0 270f

* read delay code 21, idle
vdly_high dly_high 0 {vdd}
rdly0 dly_high dly0 1k
rdly1 dly1 0 1k
rdly2 dly_high dly2 1k
rdly3 dly3 0 1k
rdly4 dly_high dly4 1k
rdly5 dly5 0 1k

* clock path of each pin
xclock ck_p ck_n retimed_rst dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp ck1 ck1b ck2 ck4 rck rckb rck_rst vdd 0 clock_path
xclock_width ck_p_width ck_n_width retimed_rst dly0 dly1 dly2 dly3 dly4 dly5 vbn vbp
+ ck1_width ck1b_width ck2_width ck4_width rck_width rckb_width rck_rst_width vdd 0 clock_path

* data words, changing at ck4 falling
vd0 d0_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 34.2n {vdd*1} 34.25n {vdd*0})
rd0 d0_source d0 50
vd1 d1_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 22.2n {vdd*1} 22.25n {vdd*0} 26.2n {vdd*0} 26.25n {vdd*1} 34.2n {vdd*1} 34.25n {vdd*0})
rd1 d1_source d1 50
vd2 d2_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0} 34.2n {vdd*0} 34.25n {vdd*1})
rd2 d2_source d2 50
vd3 d3_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 22.2n {vdd*1} 22.25n {vdd*0} 26.2n {vdd*0} 26.25n {vdd*1} 30.2n {vdd*1} 30.25n {vdd*0} 34.2n {vdd*0} 34.25n {vdd*1})
rd3 d3_source d3 50
vd4 d4_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 30.2n {vdd*1} 30.25n {vdd*0})
rd4 d4_source d4 50
vd5 d5_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 22.2n {vdd*1} 22.25n {vdd*0} 26.2n {vdd*0} 26.25n {vdd*1} 34.2n {vdd*1} 34.25n {vdd*0})
rd5 d5_source d5 50
vd6 d6_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 34.2n {vdd*1} 34.25n {vdd*0})
rd6 d6_source d6 50
vd7 d7_source 0 pwl(0n {vdd*1} 14.2n {vdd*1} 14.25n {vdd*0} 18.2n {vdd*0} 18.25n {vdd*1} 22.2n {vdd*1} 22.25n {vdd*0} 34.2n {vdd*0} 34.25n {vdd*1})
rd7 d7_source d7 50

* width data words
* Only d4 flips, in the words from 18.2 ns and 30.2 ns, so each isolated bit stands between runs of at least 11 bits.
vwidth_d0 width_d0_source 0 pwl(0n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0})
rwidth_d0 width_d0_source width_d0 50
vwidth_d1 width_d1_source 0 pwl(0n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0})
rwidth_d1 width_d1_source width_d1 50
vwidth_d2 width_d2_source 0 pwl(0n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0})
rwidth_d2 width_d2_source width_d2 50
vwidth_d3 width_d3_source 0 pwl(0n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0})
rwidth_d3 width_d3_source width_d3 50
vwidth_d4 width_d4_source 0 pwl(0n {vdd*1} 18.2n {vdd*1} 18.25n {vdd*0} 22.2n {vdd*0} 22.25n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0} 30.2n {vdd*0} 30.25n {vdd*1} 34.2n {vdd*1} 34.25n {vdd*0})
rwidth_d4 width_d4_source width_d4 50
vwidth_d5 width_d5_source 0 pwl(0n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0})
rwidth_d5 width_d5_source width_d5 50
vwidth_d6 width_d6_source 0 pwl(0n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0})
rwidth_d6 width_d6_source width_d6 50
vwidth_d7 width_d7_source 0 pwl(0n {vdd*1} 26.2n {vdd*1} 26.25n {vdd*0})
rwidth_d7 width_d7_source width_d7 50

* PAM3 level inputs
* The driver's lower and upper inputs come straight from sources behind 1 kohm, because only its settled
* levels are read. The symbols are high until 18.2 ns, mid until 22.2 ns, low until 26.2 ns and high after.
vlevels_lower levels_lower_source 0 pwl(0n {vdd*1} 22.2n {vdd*1} 22.25n {vdd*0} 26.2n {vdd*0} 26.25n {vdd*1})
vlevels_upper levels_upper_source 0 pwl(0n {vdd*1} 18.2n {vdd*1} 18.25n {vdd*0} 26.2n {vdd*0} 26.25n {vdd*1})
rlevels_lower levels_lower_source levels_lower 1k
rlevels_upper levels_upper_source levels_upper 1k

* upper bits held low in NRZ
vupper_low upper_low 0 0
rupper0 upper_low u0 50
rwidth_u0 upper_low width_u0 50
rupper1 upper_low u1 50
rwidth_u1 upper_low width_u1 50
rupper2 upper_low u2 50
rwidth_u2 upper_low width_u2 50
rupper3 upper_low u3 50
rwidth_u3 upper_low width_u3 50
rupper4 upper_low u4 50
rwidth_u4 upper_low width_u4 50
rupper5 upper_low u5 50
rwidth_u5 upper_low width_u5 50
rupper6 upper_low u6 50
rwidth_u6 upper_low width_u6 50
rupper7 upper_low u7 50
rwidth_u7 upper_low width_u7 50

* modes and codes
vtx_en tx_en 0 {vdd}
vodt_en odt_en 0 0
vpam3_off pam3_off 0 0
vpam3_on pam3_on 0 {vdd}
vsr0 sr0 0 {vdd*(srcode-2*floor(srcode/2))}
vsr1 sr1 0 {vdd*floor(srcode/2)}
vpu0 pu0 0 {vdd*(floor(pucode/1)-2*floor(pucode/2))}
vpu1 pu1 0 {vdd*(floor(pucode/2)-2*floor(pucode/4))}
vpu2 pu2 0 {vdd*(floor(pucode/4)-2*floor(pucode/8))}
vpu3 pu3 0 {vdd*(floor(pucode/8)-2*floor(pucode/16))}
vpu4 pu4 0 {vdd*(floor(pucode/16)-2*floor(pucode/32))}
vpu5 pu5 0 {vdd*(floor(pucode/32)-2*floor(pucode/64))}
vpd0 pd0 0 {vdd*(floor(pdcode/1)-2*floor(pdcode/2))}
vpd1 pd1 0 {vdd*(floor(pdcode/2)-2*floor(pdcode/4))}
vpd2 pd2 0 {vdd*(floor(pdcode/4)-2*floor(pdcode/8))}
vpd3 pd3 0 {vdd*(floor(pdcode/8)-2*floor(pdcode/16))}
vpd4 pd4 0 {vdd*(floor(pdcode/16)-2*floor(pdcode/32))}
vpd5 pd5 0 {vdd*(floor(pdcode/32)-2*floor(pdcode/64))}

* device under test
xtx d0 d1 d2 d3 d4 d5 d6 d7 u0 u1 u2 u3 u4 u5 u6 u7 ck1 ck1b ck2 ck4 pam3_off tx_en odt_en sr0 sr1
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq vdd 0 vddq vssq vddq tx_path

* second pin for the isolated bit width
xtx_width width_d0 width_d1 width_d2 width_d3 width_d4 width_d5 width_d6 width_d7
+ width_u0 width_u1 width_u2 width_u3 width_u4 width_u5 width_u6 width_u7 ck1_width ck1b_width ck2_width ck4_width pam3_off tx_en odt_en sr0 sr1
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 dq_width vdd 0 vddq vssq vddq tx_path

* third driver in PAM3 for the settled levels
* Its VDDQ comes straight from the board, so that its mid state's current and its steps leave the two pins alone.
vvddq_levels vddq_levels 0 {vddq}
xdrv_levels levels_lower levels_upper pam3_on tx_en odt_en sr0 sr1 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ dq_levels vdd 0 vddq_levels 0 vddq_levels pod_driver

* decap against the package loop
* Inject 1 A ac between the die rails of a second decap, so the loop impedance reads directly in volts.
vq_board q_board 0 {vddq}
lq_vddq q_vddq q_pkg_vddq 0.25n
rq_vddq q_pkg_vddq q_board 50m
lq_vssq q_vssq q_pkg_vssq 0.25n
rq_vssq q_pkg_vssq 0 50m
iq_drive q_vssq q_vddq dc 0 ac 1
xdecap_q q_vddq q_vssq decap

* decap alone, for its capacitance
vc_board c_board 0 {vddq}
rc_bias c_board c_top 1meg
ic_drive 0 c_top dc 0 ac 1
xdecap_c c_top 0 decap

* load
* The pad takes 148 fF here, because the ESD diodes in the driver add the other 52 fF of the 200 fF.
cpad dq 0 148f
tline dq 0 far 0 z0=45 td=300p rel=10
rterm far board_vddq 60
cfar far 0 200f

* width load, termination and pad only
rwidth_term dq_width board_vddq 60
cwidth_pad dq_width 0 148f

* levels load, as the width load
rlevels_term dq_levels vddq_levels 60
clevels_pad dq_levels 0 148f

* operating point aid
* With the clocks parked the dividers' dynamic nodes have no DC path, and at ss and -40 C the
* operating point does not converge without a shunt on every node.
.options rshunt=1e12

.tran 5p 42n

.control
set num_threads=1
run
let vq = v(board_vddq)[0]
let th = 0.7 * vq

* pad edges, begin
* find the long fall and rise at the pad
meas tran pad_fall when v(dq)=$&th fall=1 td=13n
meas tran pad_rise when v(dq)=$&th rise=1 td=13n

* time the fall between the level before it and the level just before its reflection returns
let t_before = pad_fall - 400p
meas tran fall_high find v(dq) at=$&t_before
let level = fall_high - 0.018 * vq
meas tran fall_start when v(dq)=$&level fall=1 td=13n
let t_after = fall_start + 580p
meas tran fall_low find v(dq) at=$&t_after
let level90 = fall_low + 0.9 * (fall_high - fall_low)
let level10 = fall_low + 0.1 * (fall_high - fall_low)
meas tran fall_90 when v(dq)=$&level90 fall=1 td=13n
meas tran fall_10 when v(dq)=$&level10 fall=1 td=13n
let edge_fall_ps = (fall_10 - fall_90) * 1e12

* time the rise the same way
let t_before = pad_rise - 400p
meas tran rise_low find v(dq) at=$&t_before
let level = rise_low + 0.018 * vq
meas tran rise_start when v(dq)=$&level rise=1 td=$&pad_fall
let t_after = rise_start + 580p
meas tran rise_high find v(dq) at=$&t_after
let level90 = rise_low + 0.9 * (rise_high - rise_low)
let level10 = rise_low + 0.1 * (rise_high - rise_low)
meas tran rise_10 when v(dq)=$&level10 rise=1 td=$&pad_fall
meas tran rise_90 when v(dq)=$&level90 rise=1 td=$&pad_fall
let edge_rise_ps = (rise_90 - rise_10) * 1e12

* check that each edge's levels had settled
* An edge still moving 100 ps before either level is read is timed against a wrong level, so
* the bench prints an error and no edge figure.
let t_early = t_after - 100p
meas tran rise_high_early find v(dq) at=$&t_early
let t_early = fall_start + 480p
meas tran fall_low_early find v(dq) at=$&t_early
let t_early = pad_rise - 500p
meas tran rise_low_early find v(dq) at=$&t_early
let limit = 0.02 * vq
let moving = (abs(fall_low - fall_low_early) gt limit) + (abs(rise_low - rise_low_early) gt limit)
let moving = moving + (abs(rise_high - rise_high_early) gt limit)
if moving > 0
  echo "Error: a pad edge had not settled where its level is read (fall low $&fall_low V, rise low $&rise_low V, rise high $&rise_high V)"
else
  echo "edge_fall_ps = $&edge_fall_ps"
  echo "edge_rise_ps = $&edge_rise_ps"
end
* pad edges, end

* time the serialiser output
let s10 = 0.1 * v(vdd)[0]
let s90 = 0.9 * v(vdd)[0]
meas tran ser_rise trig v(xtx.ser_out) val=$&s10 rise=1 td=13n targ v(xtx.ser_out) val=$&s90 rise=1 td=13n
meas tran ser_fall trig v(xtx.ser_out) val=$&s90 fall=1 td=13n targ v(xtx.ser_out) val=$&s10 fall=1 td=13n
let ser_out_tr_ps = 0.5e12 * (ser_rise + ser_fall + abs(ser_rise - ser_fall))

* sample the far end at each bit centre, counted from the long fall
compose expected values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 0 0 1 1 0 0 0 1
meas tran far_fall when v(far)=$&th fall=1 td=13n
let errors = 0
let n = 8
while n < 64
  let t_sample = far_fall + (n - 15.5) * 500p
  meas tran far_level find v(far) at=$&t_sample
  let bit = far_level gt th
  let errors = errors + abs(bit - expected[n])
  let n = n + 1
end
let pattern_errors = errors
let pattern_bits = 56

* report
echo "ser_out_tr_ps = $&ser_out_tr_ps"
echo "pattern_errors = $&pattern_errors"
echo "pattern_bits = $&pattern_bits"

* isolated bit width, begin
* Both bits are found on a coarse threshold halfway between the extremes, then timed at the midpoint of the settled levels.
* Each time starts at -1 and is tested, because a failed meas leaves the old value in place.
let ui = 500p
meas tran width_top max v(dq_width) from=13n
meas tran width_bottom min v(dq_width) from=13n
let width_coarse = (width_top + width_bottom) / 2
let zero_coarse = -1
let one_coarse = -1
meas tran zero_coarse when v(dq_width)=$&width_coarse fall=1 td=13n
meas tran one_coarse when v(dq_width)=$&width_coarse rise=last
let found = (zero_coarse gt 0) and (one_coarse gt zero_coarse + 8 * ui)

* read the levels one bit before each isolated bit
if found
  let t_high = zero_coarse - ui
  let t_low = one_coarse - ui
  meas tran width_high find v(dq_width) at=$&t_high
  meas tran width_low find v(dq_width) at=$&t_low
  let found = (width_high gt width_coarse) and (width_low lt width_coarse)
end
if found
  let width_mid = (width_high + width_low) / 2
  let pad_high_v = width_high
  let pad_low_v = width_low
  echo "pad_high_v = $&pad_high_v"
  echo "pad_low_v = $&pad_low_v"
else
  echo "Error: no settled levels around the isolated bits at dq_width"
end

* time the isolated zero
let zero_fall = -1
let zero_rise = -1
if found
  let t_start = zero_coarse - ui
  let t_end = zero_coarse + ui
  meas tran zero_fall when v(dq_width)=$&width_mid fall=1 from=$&t_start to=$&t_end
end
if zero_fall > 0
  let t_end = zero_fall + 4 * ui
  meas tran zero_rise when v(dq_width)=$&width_mid rise=1 from=$&zero_fall to=$&t_end
end
if zero_rise > zero_fall
  let pad_zero_width_ps = (zero_rise - zero_fall) * 1e12
  echo "pad_zero_width_ps = $&pad_zero_width_ps"
else
  echo "Error: the isolated zero at dq_width does not cross the midpoint and back"
end

* time the isolated one
let one_rise = -1
let one_fall = -1
if found
  let t_start = one_coarse - ui
  let t_end = one_coarse + ui
  meas tran one_rise when v(dq_width)=$&width_mid rise=1 from=$&t_start to=$&t_end
end
if one_rise > 0
  let t_end = one_rise + 4 * ui
  meas tran one_fall when v(dq_width)=$&width_mid fall=1 from=$&one_rise to=$&t_end
end
if one_fall > one_rise
  let pad_one_width_ps = (one_fall - one_rise) * 1e12
  echo "pad_one_width_ps = $&pad_one_width_ps"
else
  echo "Error: the isolated one at dq_width does not cross the midpoint and back"
end
* isolated bit width, end

* level mismatch, begin
* The high-to-mid fall is found on a coarse threshold, and each level is read 1 ns before its word ends
* and checked against its value 0.5 ns earlier. Each reading starts at -1 and is tested, because a failed
* meas leaves the old value in place.
let levels_vq = v(board_vddq)[0]
let level_coarse = 0.85 * levels_vq
let levels_fall = -1
meas tran levels_fall when v(dq_levels)=$&level_coarse fall=1 td=13n
let level_high = -1
let level_mid = -1
let level_low = -1
let level_high_early = -1
let level_mid_early = -1
let level_low_early = -1
if levels_fall > 0
  let t_level = levels_fall - 1n
  meas tran level_high find v(dq_levels) at=$&t_level
  let t_level = levels_fall + 3n
  meas tran level_mid find v(dq_levels) at=$&t_level
  let t_level = levels_fall + 7n
  meas tran level_low find v(dq_levels) at=$&t_level
  let t_level = levels_fall - 1.5n
  meas tran level_high_early find v(dq_levels) at=$&t_level
  let t_level = levels_fall + 2.5n
  meas tran level_mid_early find v(dq_levels) at=$&t_level
  let t_level = levels_fall + 6.5n
  meas tran level_low_early find v(dq_levels) at=$&t_level
end

* check the levels before the ratio
let levels_found = (levels_fall gt 0) and (level_low gt 0) and (level_low_early gt 0)
let limit = 0.005 * levels_vq
let moving = (abs(level_high - level_high_early) gt limit) + (abs(level_mid - level_mid_early) gt limit)
let moving = moving + (abs(level_low - level_low_early) gt limit)
let ordered = (level_high gt level_mid) and (level_mid gt level_low)
if levels_found = 0
  echo "Error: no high-to-mid fall with its mid and low words at dq_levels"
else
  if moving > 0
    echo "Error: a PAM3 level at dq_levels had not settled (high $&level_high V, mid $&level_mid V, low $&level_low V)"
  else
    if ordered = 0
      echo "Error: the PAM3 levels at dq_levels are out of order (high $&level_high V, mid $&level_mid V, low $&level_low V)"
    else
      let eye_upper = level_high - level_mid
      let eye_lower = level_mid - level_low
      let level_mismatch = min(eye_upper, eye_lower) / ((eye_upper + eye_lower) / 2)
      let level_high_vddq = level_high / levels_vq
      let level_mid_vddq = level_mid / levels_vq
      let level_low_vddq = level_low / levels_vq
      echo "level_high_vddq = $&level_high_vddq"
      echo "level_mid_vddq = $&level_mid_vddq"
      echo "level_low_vddq = $&level_low_vddq"
      echo "level_mismatch = $&level_mismatch"
    end
  end
end
* level mismatch, end

* measure the decap loop resonance
* Q is taken as sqrt(L/C) over the loop resistance, with C and the ESR at the peak read from the decap alone.
* This is the stricter figure at low Q, and the half-power ratio of the die impedance is printed beside it.
* Start the ac operating point afresh, because from the transient's last state it does not converge.
reset
ac dec 200 10meg 3g
let zloop = mag(v(q_vddq) - v(q_vssq))
meas ac decap_zpeak max zloop
meas ac decap_fpeak max_at zloop
let zhalf = decap_zpeak / sqrt(2)
meas ac decap_flow when zloop=$&zhalf rise=1
meas ac decap_fhigh when zloop=$&zhalf fall=1
let decap_q_halfpower = decap_fpeak / (decap_fhigh - decap_flow)
let zcap = imag(v(c_top))
let rcap = real(v(c_top))
meas ac zcap_10meg find zcap at=10meg
meas ac decap_esr find rcap at=$&decap_fpeak
let cdecap = -1 / (2 * pi * 10e6 * zcap_10meg)
let decap_q = sqrt(0.5e-9 / cdecap) / (0.1 + decap_esr)
let decap_pf = cdecap * 1e12
let decap_esr_mohm = decap_esr * 1e3
let decap_fpeak_mhz = decap_fpeak / 1e6
let decap_zpeak_mohm = decap_zpeak * 1e3
echo "decap_pf = $&decap_pf"
echo "decap_esr_mohm = $&decap_esr_mohm"
echo "decap_fpeak_mhz = $&decap_fpeak_mhz"
echo "decap_zpeak_mohm = $&decap_zpeak_mohm"
echo "decap_q = $&decap_q"
echo "decap_q_halfpower = $&decap_q_halfpower"

* report the analysis time
rusage time
.endc

.end
