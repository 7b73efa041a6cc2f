Slicer resolution, clock to output and peak-fT density
vsupply vdd 0 {vdd}

* bias block, 50 uA reference
* The nodeset keeps the operating point off a false solution with iref far below ground,
* which some alter sequences otherwise reach.
iref vdd iref 50u
xbias iref vbn vbp vdd 0 bias
.nodeset v(iref)=0.45 v(vbn)=0.45 v(vbp)=0.7

* preamp at the nominal threshold, for its output common mode
vpad pad 0 {0.7*vddq}
vthreshold threshold 0 {0.7*vddq}
xpre pad threshold vbn vbp pre_p pre_n vdd 0 preamp
cpre_p pre_p 0 3f
cpre_n pre_n 0 3f

* clocks, 1 GHz, rising at 1 ns + k ns, 40 ps edges through 100 ohm
vck_source ck_source 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
vckb_source ckb_source 0 pulse({vdd} 0 0.98n 40p 40p 460p 1n)
rck ck_source ck 100
rckb ckb_source ckb 100

* data, 20 mV differential about the preamp's common mode, sign flips at each ck fall
* The source copies the preamp's output: its load resistance and drain capacitance.
vcommon common 0 0.9
vdata_p data_p common pwl(0 -10m 1.48n -10m 1.52n 10m 2.48n 10m 2.52n -10m 3.48n -10m 3.52n 10m 4.6n 10m)
vdata_n data_n common pwl(0 10m 1.48n 10m 1.52n -10m 2.48n -10m 2.52n 10m 3.48n 10m 3.52n -10m 4.6n -10m)
rsource_p data_p inp 2.9k
rsource_n data_n inn 2.9k
csource_p inp 0 12f
csource_n inn 0 12f

* slicer into its converter, which drives one flop input
xslc inp inn ck ckb outp outn vdd 0 slicer
xconv outp outn q vdd 0 cml2cmos
cflop q 0 3f

* load resistor copy, to turn the master's drop into current
vload_copy load_top 0 0.25
xload_copy load_top 0 0 rppd w=1u l=9u b=0

* single device for the fT sweep
vft_drain ft_drain 0 0.6
vft_gate ft_gate 0 dc 0.6 ac 1
xmft ft_drain ft_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1

* find the preamp's output common mode
op
let common_mode = (v(pre_p) + v(pre_n))/2
let supply = v(vdd)
let load_ohm = 0.25/(-i(vload_copy))
set supply = "$&supply"
set common_mode = "$&common_mode"
set load_ohm = "$&load_ohm"
echo "progress: preamp common mode $common_mode V, load copy $load_ohm ohm"
alter vcommon dc = $common_mode

* data pair current while the master tracks (ck low at time zero)
op
let pair_ma = (2*$supply - v(xslc.mp) - v(xslc.mn))/$load_ohm*1e3
set pair_ma = "$&pair_ma"
echo "progress: master pair current $pair_ma mA"
destroy all

* fT against drain current density, Vds 0.6 V
setplot const
let steps = 45
let gate_v = vector(steps)
let density = vector(steps)
let ft = vector(steps)
let k = 0
while k < steps
  let vg = 0.42 + k*0.02
  alter vft_gate dc = $&vg
  op
  let point_density = -i(vft_drain)*1e3
  set point_density = "$&point_density"
  ac lin 1 100e6 100e6
  let point_ft = 100e6*abs(real(i(vft_drain)))/abs(imag(i(vft_gate)))
  set point_ft = "$&point_ft"
  destroy all
  setplot const
  let gate_v[k] = vg
  let density[k] = $point_density
  let ft[k] = $point_ft
  let k = k + 1
end
let ft_max = vecmax(ft)
let k = 0
let peak_density = 0
let peak_gate = 0
while k < steps
  if ft[k] >= ft_max
    let peak_density = density[k]
    let peak_gate = gate_v[k]
  end
  let k = k + 1
end
let ft_peak_ghz = ft_max/1e9
echo "progress: peak fT $&ft_peak_ghz GHz at Vgs $&peak_gate V"
set peak_density = "$&peak_density"
set ft_peak_ghz = "$&ft_peak_ghz"

* transient, decisions at 3 ns (negative) and 4 ns (positive)
tran 1p 4.6n
let half = $supply/2
let out_diff = v(outp) - v(outn)
meas tran ck_edge3 when v(ck)=half rise=3
meas tran ck_edge4 when v(ck)=half rise=4
meas tran settled3 find out_diff at=3.47n
meas tran settled4 find out_diff at=4.47n
meas tran t90_3 when out_diff=0.9*settled3 cross=last from=2.95n to=3.47n
meas tran t90_4 when out_diff=0.9*settled4 cross=last from=3.95n to=4.47n
meas tran zero3 when out_diff=0 cross=last from=2.95n to=3.47n
meas tran zero4 when out_diff=0 cross=last from=3.95n to=4.47n
meas tran q3 when v(q)=half fall=last from=2.95n to=3.6n
meas tran q4 when v(q)=half rise=last from=3.95n to=4.6n
meas tran hold_p find v(outp) at=3.97n
meas tran hold_n find v(outn) at=3.97n
let settle_90_ps = max(t90_3 - ck_edge3, t90_4 - ck_edge4)*1e12
let clk_to_q_20mv_ps = max(zero3 - ck_edge3, zero4 - ck_edge4)*1e12
let cml2cmos_delay_ps = max(q3 - zero3, q4 - zero4)*1e12
let latch_swing_v = abs(hold_p - hold_n)
let transparent_swing_v = min(abs(settled3), abs(settled4))

echo "settle_90_ps = $&settle_90_ps"
echo "clk_to_q_20mv_ps = $&clk_to_q_20mv_ps"
echo "cml2cmos_delay_ps = $&cml2cmos_delay_ps"
echo "latch_swing_v = $&latch_swing_v"
echo "transparent_swing_v = $&transparent_swing_v"
echo "preamp_common_mode_v = $common_mode"
echo "peak_ft_ghz = $ft_peak_ghz"
echo "peak_ft_density_ma_per_um = $peak_density"
echo "data_density_ma_per_um = $pair_ma"

* report the analysis time
rusage time
.endc
.end
