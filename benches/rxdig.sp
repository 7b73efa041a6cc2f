rxdig: DFE select and 2:8 deserialiser, digital back end of the read path
* lane/rxdig.py runs this deck with the corner's models and cells.

* supply
vsupply vdd 0 {vdd}

* read clocks, 1 GHz, even bits on ck rising at 100 ps + k ns
* ckb is its own rising pulse, not an inverted copy of ck, because coincident
* breakpoints of the two sources stopped the run with a timestep too small.
vck ck_source 0 pulse(0 {vdd} 75p 50p 50p 450p 1000p)
vckb ckb_source 0 pulse(0 {vdd} 575p 50p 50p 450p 1000p)
rck ck_source ck 50
rckb ckb_source ckb 50

* phy_clk, 250 MHz, rising at 1 ns + 4j ns
* Its edges sit at least 350 ps from every possible word change at every corner,
* so both retiming edges are valid and one run can check both settings of sel.
vphy_clk phy_clk_source 0 pulse(0 {vdd} 975p 50p 50p 1950p 4000p)
rphy_clk phy_clk_source phy_clk 100

* retiming edge, rising until 38 ns and falling after
vsel sel_source 0 pwl(0 0 37.97n 0 38.03n {vdd})
rsel sel_source sel 1k

* slicer decisions for 128 bits of PRBS7, 800 ps after their sampling edge
* The high candidate is the bit AND the previous bit, the low candidate the bit
* OR the previous bit, so every transition is wrong in the candidate that the
* DFE must not select.
veh eh_source 0 pwl(
+ 0p 0 13870p 0 13930p {vdd} 14870p {vdd} 14930p 0 21870p 0 21930p {vdd} 22870p {vdd}
+ 22930p 0 25870p 0 25930p {vdd} 27870p {vdd} 27930p 0 31870p 0 31930p {vdd} 32870p {vdd}
+ 32930p 0 38870p 0 38930p {vdd} 39870p {vdd} 39930p 0 42870p 0 42930p {vdd} 44870p {vdd}
+ 44930p 0 47870p 0 47930p {vdd} 48870p {vdd} 48930p 0 51870p 0 51930p {vdd} 52870p {vdd}
+ 52930p 0 53870p 0 53930p {vdd} 54870p {vdd} 54930p 0 61870p 0 61930p {vdd})
vel el_source 0 pwl(
+ 0p 0 3870p 0 3930p {vdd} 4870p {vdd} 4930p 0 6870p 0 6930p {vdd} 8870p {vdd}
+ 8930p 0 9870p 0 9930p {vdd} 11870p {vdd} 11930p 0 12870p 0 12930p {vdd} 16870p {vdd}
+ 16930p 0 17870p 0 17930p {vdd} 24870p {vdd} 24930p 0 25870p 0 25930p {vdd} 29870p {vdd}
+ 29930p 0 30870p 0 30930p {vdd} 32870p {vdd} 32930p 0 33870p 0 33930p {vdd} 34870p {vdd}
+ 34930p 0 35870p 0 35930p {vdd} 46870p {vdd} 46930p 0 47870p 0 47930p {vdd} 49870p {vdd}
+ 49930p 0 50870p 0 50930p {vdd})
voh oh_source 0 pwl(
+ 0p 0 7370p 0 7430p {vdd} 8370p {vdd} 8430p 0 13370p 0 13430p {vdd} 15370p {vdd}
+ 15430p 0 19370p 0 19430p {vdd} 20370p {vdd} 20430p 0 21370p 0 21430p {vdd} 22370p {vdd}
+ 22430p 0 26370p 0 26430p {vdd} 28370p {vdd} 28430p 0 31370p 0 31430p {vdd} 32370p {vdd}
+ 32430p 0 37370p 0 37430p {vdd} 38370p {vdd} 38430p 0 41370p 0 41430p {vdd} 42370p {vdd}
+ 42430p 0 43370p 0 43430p {vdd} 44370p {vdd} 44430p 0 45370p 0 45430p {vdd} 46370p {vdd}
+ 46430p 0 52370p 0 52430p {vdd} 53370p {vdd} 53430p 0 54370p 0 54430p {vdd} 55370p {vdd}
+ 55430p 0 56370p 0 56430p {vdd} 57370p {vdd} 57430p 0 61370p 0 61430p {vdd} 64370p {vdd}
+ 64430p 0)
vol ol_source 0 pwl(
+ 0p 0 4370p 0 4430p {vdd} 5370p {vdd} 5430p 0 7370p 0 7430p {vdd} 8370p {vdd}
+ 8430p 0 10370p 0 10430p {vdd} 12370p {vdd} 12430p 0 13370p 0 13430p {vdd} 15370p {vdd}
+ 15430p 0 16370p 0 16430p {vdd} 17370p {vdd} 17430p 0 18370p 0 18430p {vdd} 20370p {vdd}
+ 20430p 0 21370p 0 21430p {vdd} 29370p {vdd} 29430p 0 31370p 0 31430p {vdd} 33370p {vdd}
+ 33430p 0 34370p 0 34430p {vdd} 36370p {vdd} 36430p 0 37370p 0 37430p {vdd} 46370p {vdd}
+ 46430p 0 47370p 0 47430p {vdd} 55370p {vdd} 55430p 0 56370p 0 56430p {vdd} 57370p {vdd}
+ 57430p 0 58370p 0 58430p {vdd})
reh eh_source eh 1k
rel el_source el 1k
roh oh_source oh 1k
rol ol_source ol 1k

* blocks under test
xdfe eh el oh ol ck ckb pam3_en de dod de_upper dod_upper vdd 0 dfe_mux
xdeser de dod ck ckb phy_clk sel rst q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 deser
xdeser_upper de_upper dod_upper ck ckb phy_clk sel rst u0 u1 u2 u3 u4 u5 u6 u7 vdd 0 deser

* NRZ, DFE running
rpam3_en pam3_en 0 1k

* deserialiser reset held low, so its divider keeps whatever phase it starts in
rrst rst 0 1k

* logic inputs on q0..q7
.subckt logic_input in vdd vss
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire in vss 5f
.ends logic_input
xload0 q0 vdd 0 logic_input
xload1 q1 vdd 0 logic_input
xload2 q2 vdd 0 logic_input
xload3 q3 vdd 0 logic_input
xload4 q4 vdd 0 logic_input
xload5 q5 vdd 0 logic_input
xload6 q6 vdd 0 logic_input
xload7 q7 vdd 0 logic_input
xload_upper0 u0 vdd 0 logic_input
xload_upper1 u1 vdd 0 logic_input
xload_upper2 u2 vdd 0 logic_input
xload_upper3 u3 vdd 0 logic_input
xload_upper4 u4 vdd 0 logic_input
xload_upper5 u5 vdd 0 logic_input
xload_upper6 u6 vdd 0 logic_input
xload_upper7 u7 vdd 0 logic_input

* operating point aid
* With both clocks parked the C2MOS outputs have no DC path, and at ss and -40 C
* their leakage is too small for the operating point to converge. A 1 Tohm shunt
* on every node gives them one and moves a 2 fF node by under 1 mV in 1 ns.
.options rshunt=1e12

.control
set num_threads=1
set norefvalue
tran 5p 67n 0 20p
linearize v(vdd) v(de) v(dod) v(xdfe.even_next_b) v(xdfe.odd_next_b) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* expected bits
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let half = v(vdd)[0]/2
let step = time[1] - time[0]

* resolved bits, each read in the middle of its 1 ns
echo "checking the resolved bits"
let dfe_errors = 0
let n = 4
while n lt length(pattern) - 2
  let index = floor((100e-12 + n*500e-12 + 2000e-12)/step + 0.5)
  if n - 2*floor(n/2) gt 0.5
    let value = v(dod)[index]
  else
    let value = v(de)[index]
  end
  if (value gt half) ne (pattern[n] gt 0.5)
    let dfe_errors = dfe_errors + 1
  end
  let n = n + 1
end
echo "dfe_errors = $&dfe_errors"

* select hop, from the edge that opens a resolve master to its settled output
echo "measuring the select hop"
let span = floor(480e-12/step)
let hop = 0
let k = 2
while k lt length(pattern)/2 - 1
  let edge = 0
  while edge lt 2
    let t_edge = 100e-12 + k*1000e-12 + edge*500e-12
    let i0 = floor(t_edge/step)
    if edge eq 0
      let w = v(xdfe.even_next_b)[i0,i0+span]
    else
      let w = v(xdfe.odd_next_b)[i0,i0+span]
    end
    if (w[0] gt half) ne (w[span] gt half)
      if w[0] gt half
        let i = mean(w gt half)*length(w)
      else
        let i = mean(w lt half)*length(w)
      end
      let delay = (i0 + i - 1 + (half - w[i-1])/(w[i] - w[i-1]))*step - t_edge
      if delay gt hop
        let hop = delay
      end
    end
    let edge = edge + 1
  end
  let k = k + 1
end
let select_hop_ps = hop*1e12
echo "select_hop_ps = $&select_hop_ps"

* words at phy_clk rising, 100 ps before and 30 ps after the edge
* Words 4 to 9 are retimed on the rising edge and words 10 to 16 on the falling
* edge. The bit offset of each group is searched, because the deser's divider
* may start in any phase.
echo "checking the words"
let deser_errors = 0
let group = 0
while group lt 2
  let first = 4 + 6*group
  let words = 6 + group
  let early = vector(8*words)*0
  let late = vector(8*words)*0
  let j = 0
  while j lt words
    let t_rise = 1000e-12 + (first + j)*4000e-12
    let index_early = floor((t_rise - 100e-12)/step + 0.5)
    let index_late = floor((t_rise + 30e-12)/step + 0.5)
    let b = 8*j
    let early[b] = v(q0)[index_early] gt half
    let early[b+1] = v(q1)[index_early] gt half
    let early[b+2] = v(q2)[index_early] gt half
    let early[b+3] = v(q3)[index_early] gt half
    let early[b+4] = v(q4)[index_early] gt half
    let early[b+5] = v(q5)[index_early] gt half
    let early[b+6] = v(q6)[index_early] gt half
    let early[b+7] = v(q7)[index_early] gt half
    let late[b] = v(q0)[index_late] gt half
    let late[b+1] = v(q1)[index_late] gt half
    let late[b+2] = v(q2)[index_late] gt half
    let late[b+3] = v(q3)[index_late] gt half
    let late[b+4] = v(q4)[index_late] gt half
    let late[b+5] = v(q5)[index_late] gt half
    let late[b+6] = v(q6)[index_late] gt half
    let late[b+7] = v(q7)[index_late] gt half
    let j = j + 1
  end
  let best = 2*length(early)
  let offset = 0
  while offset le length(pattern) - length(early)
    let expected = pattern[offset, offset + length(early) - 1]
    let mismatch = mean(abs(early - expected) + abs(late - expected))*length(early)
    if mismatch lt best
      let best = mismatch
      let best_offset = offset
    end
    let offset = offset + 1
  end
  echo "word group $&group: offset $&best_offset, $&best mismatches"
  let deser_errors = deser_errors + best
  let group = group + 1
end
echo "deser_errors = $&deser_errors"

* report the analysis time
rusage time
.endc

.end
