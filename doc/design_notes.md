# Design notes

Each entry is a design attempt that failed, with its cause and the fix that replaced it. Figures come from the bench named in the entry, on the schematic, at the corner named.

## Simulation cost of the lane

A static test deck showed that every PSP transistor costs about 30 us of CPU for each transient time step in ngspice, whether or not it switches. The whole read lane therefore has to stay near 1,000 transistors to run 200 bits in about ten CPU minutes, and every block was sized against that count.

The staggered pre-driver has 385 transistors against 227 in the pre-driver it replaced, and both lane directions carry it. In the clean-clone CI run of 2026-12-20 the lane took 78 CPU minutes over its three corners and every bench together 125 CPU minutes as CI prints them.

The lane now carries the receiver on the pad in its write run and the retimed reset in both, but compares about 141 bits a direction instead of 168, takes 20 ps steps and runs its read and write side by side. In the clean-clone CI run of 2026-12-21 on a quiet machine (27 minutes on 8 cores) the lane took 78 CPU minutes, with reads at 3.6 to 4.5 CPU s a bit and writes at 2.6 to 3.6 s, and every bench together 156 CPU minutes (delay 33, rxdig 25, dac 16, zq 4, slicer 1). That is 6 minutes over the 150 budget. An earlier CI run with three turnaround runs sharing the machine printed 183, because a deck's CPU time rises with the load here (the zq bench's tt deck took 46 s alone and 70 s in that run). The rxdig sweep (about 6 of its 8.2 minutes a corner) and the delay bench, whose new wire loads raised it from about 7 to 11 minutes a corner, are where the next cut must come from.

The lane now also measures the ZQ block's tables (about 30 CPU s a corner) and trains the channel logic twice on the model through cocotb and Icarus (about 100 CPU s a corner), and the logic bench adds about 2 CPU minutes. The delay bench (KLU, 7 ps steps) and the rxdig sweep (30 ps steps) took about 14 CPU minutes off on a quiet machine, and CI now runs signoff on half the cores, since a CI run at 8 jobs (the lane's read and write side by side on top) printed 168 CPU minutes for the same work. The clean-clone CI run of 2026-12-21 on 4 jobs (40 minutes) printed 156 CPU minutes: lane 88, rxdig 25, delay 20, dac 17, zq 3, logic 2 and slicer 1. The final clean-clone CI run, with only the ZQ benches changed, printed 145 for the same work on the same 4 jobs (lane 84, rxdig 22, delay 18, dac 16, zq 3, logic 2 and slicer 1), so the run-to-run spread here is about 7% and the budget is met only narrowly. The next cuts are the lane's bit counts, which can come down to about 134 read and 133 write bits compared while keeping one PRBS7 period with margin, and the cocotb bench's Python cost at each phy edge, about 40% of a training.

Every lane transient now takes KLU, and the read stream starts 4 ns earlier (4.1 ns) and is compared from the second `phy_clk` word after the divider reset, because the first word after a reset carries no data and the old window skipped a further valid word. The read run simulates 160 UI to compare 136 bits, against 188 UI for 142 bits, and a lane corner took 984 to 1,243 CPU s in a `signoff sim` run of the three corners on 8 cores (lane runs of 2026-12-21), against about 1,700 CPU s before. Cutting the write run from 19 to 18 words stopped the lane in a CI run, because the write run's width window of 62 ns needs 147 sent bits and 18 words hold 144, so the write run stays at 19 words and compares 141 bits. The clean-clone CI run of 2026-12-21 on 4 jobs printed 132 CPU minutes for every bench (lane 64, rxdig 23, dac 20, delay 20, zq 2, logic 2, slicer 1), against 145 before, and took 40 minutes.

The link model's long run and the bounce bench joined the sign-off in the clean-clone CI run of 2026-12-21 (67 minutes on 8 cores). The benches took 155.7 CPU minutes as CI prints them: lane 59.5, model 20.7, rxdig 19.1, sso 18.8, delay 17.7, dac 14.1, logic 2.6, zq 1.9 and slicer 1.3. That is about 6 over the 150 budget before the fault check, which ran 21 minutes of wall time more, most of it the planted preamp slip's three model runs. Shorter holds in the lane's delay table, one network in the channel's ac deck, and a shorter bounce run saved about 30 CPU s a corner in each of the lane and model benches and about 17 % of the bounce transient. The delay table stays at 5 ps steps, because 10 ps moved code 0 by 1.36 ps and 20 ps by 5.6 ps, and trtol or reltol with a longer step moved it 0.85 to 1.24 ps. The lane, model and fit benches each still run the same block runs (about 250 CPU s a corner), and the bounce transient cannot take a step over 10 ps, so these are the next cuts.

The clean-clone CI run of 2026-12-21 with the mended slicer timing took 36 minutes on 8 cores, and its benches printed 78.1 CPU minutes: lane 31.1, model 10.5, sso 10.5, rxdig 8.1, delay 7.9, dac 7.4, zq 1.2, logic 0.9 and slicer 0.5. The fault check took 590 s. The run before it, on the commit before the mend, printed 76.2 on this machine, so the halving against 155.7 comes from the machine, which runs the same decks in about half the CPU time, and not from the design. The same work printed 155.7 on the earlier machine, about 6 over the budget.

The clean-clone CI run of 2026-12-22 with the IBIS bench and the AMI library in the lane took 39 minutes on 8 cores and printed 84.6 CPU minutes: lane 31.9, model 12.1, sso 11.1, dac 8.8, delay 8.0, rxdig 7.9, ibis 2.0, zq 1.1, slicer 0.9 and logic 0.9, with 0.8 more for the slicer configuration. The logic's flow, once it joins the sign-off, adds about 57 CPU minutes and 30 minutes of wall time at 2 threads.

The clean-clone CI run of 2026-12-22 with the flow bench, the channel's reset retimer and the wire loads of the static nodes took 79 minutes on 8 cores and printed 168.9 CPU minutes: flow 57.1, lane 44.4, model 18.0, sso 13.2, rxdig 11.0, dac 10.2, delay 9.1, ibis 2.6, zq 1.2, logic 1.1 and slicer 1.0, with 1.0 more for the slicer configuration. The fault check took 1,032 s. This is over the budget of about 150 CPU minutes. The benches other than the flow printed 111.8 against 84.6 in the run before, while the lane at tt printed 706 CPU s in a `signoff sim` run beside only the model bench against 844 s in CI, and the model bench 294 s against 378 s. So about a fifth of each bench's CPU time in that run comes from four jobs running beside the flow's two routing threads on 8 cores, and the benches' own cost is about 94 CPU minutes, which with the flow's 50 to 57 puts a run near 150. With 2 cores CI runs one job at a time. Leaving two cores to the flow in `.ci/run` has not been tried in a CI run.

The clean-clone CI run of 7e46ad4 (2026-12-22) did not finish within CI's 120 minutes. Its spec stage alone took 5,710 s. The sign-off starts its runs in the order of the specification's rows, so the flow, whose rows come last, begins only when every other run has started. In the clean-clone run of 3b245f4 on this machine (spec stage 5,303 s) the flow began 37 minutes in and then routed for 44 minutes at 2 threads beside the last block benches. The PAM3 bursts had doubled the three lane runs, which held three of the four jobs for 24 minutes. CI now runs one job more than half the cores, so that the three lanes' six transients and two other jobs fill 8 cores, and the flow routes at 6 threads, since it runs last and mostly alone. A flow bench run at 6 threads gave the same figures as at 2 (slack of +0.059 and +0.307 ns at the slow corner and +0.802 and +0.091 ns at the fast one, 16,477 cells, no violation), in 36 minutes of wall time and 98 CPU minutes beside four lane runs (`signoff sim signoff/hazpod.toml flow` of 2026-12-23). Detailed routing starts from about 6,300 violations and takes four passes to clear them, which is where the flow's time goes. A run with the kit's own routing tracks in place of the cells' grid (flow run at 2 threads of 2026-12-23) spent 12 minutes of wall time and 23 CPU minutes on pin access alone, against under a minute with the cells' grid, and was stopped there, so the cells' grid stays.

The clean-clone CI run of dfc281c with these changes (2026-12-23, machine otherwise idle) finished its spec stage in 3,717 s against 5,303 s before. The flow started 35 minutes in and routed in about 25 minutes at 6 threads. The fault check then took about 36 minutes, because signoff gives each planted fault one job and the preamp wire-load fault runs the model bench at tt, ss and ff one after another, about 11 minutes each. The model bench now runs the delay table beside the pad, channel, preamp and slicer runs, and times each block run by its own thread's ngspice processes (`tests/test_thread_cpu.py`). The same figures came back at tt in 8.5 minutes against 10.5 (`signoff sim signoff/hazpod.toml model --corner tt`, 2026-12-23, beside the CI run's fault check). The training on the model and the clock path's noise runs, about 4 minutes of each corner, still run one after another.

## Read delay line and clock buffer

A first cut of four current-starved stages at 16 LSB a stage left node ramps of 450 to 500 ps that did not settle within the 500 ps half period, so the delay collapsed at high codes. Chaining starved inverters directly made each slow ramp add delay to the next stage (205 ps against 328 ps at equal load). The line now has seven starved stages per side, each followed by a plain restoring inverter, with no stage carrying more than 12 to 15 LSB. The first cut also ran each stage at 150 uA, which gave about 620 ps of fixed delay and 1.27 ns at code 63, so the stage current was raised to 450 to 550 uA.

Six stages with two thermometer segments on each put the joins at +0.6 and -0.65 LSB and the largest step at ss at 23 ps (delay bench), because a loaded stage adds less delay per capacitor. Each segment now has its own stage, and the largest join error is +0.40 LSB at ss.

Taking rck straight from one line let its duty cycle drift by about 200 ps over the code range, since a starved stage delays its rising and falling edges differently. In the read lane this left rck high for only 300 ps, with both latch clocks low for 180 ps of every period (lane at tt). clk_buf is now a set-reset latch driven by the rising edges of the two lines, and rck's high time moves by 7 ps over all codes.

A current-source transistor placed next to the output, with its switch at the rail, lost its headroom to the switch's drop and was dropped. clk_rx's duty error at ss was 1.47%, over the 2% budget's margin, until its cross-coupled pair was strengthened (0.90%, clock bench).

While div_rst is high, ck2 stops, so a plain synchronous reset never reaches the second divider. Each divider now applies its reset two clock edges after sampling it.

The mean step at ff was 8.4 ps, under the plan's 9 to 14 ps budget, with the range at ff 28 ps over the 500 ps row (delay bench). With wire loads on the restoring nodes, the select lines and the capacitor bottom plates, the join from code 55 to 56 then reached +0.47 LSB at tt and +0.50 LSB at ss. The last thermometer segment had 8.5 LSB, sized for the faster stages, although it shares the last stage with the binary bits. It now has 8 LSB, which brings that join to +0.02 LSB, and the unit MIM's side was raised from 2.3 to 2.43 um so that the mean step at ff is 9.1 ps. The worst join is now +0.35 LSB at ss (code 48), and the range 690, 763 and 576 ps at tt, ss and ff. The step still follows transistor speed as well as MIM and VDD, and the crossed corners have not been run.

The 28 current-source gates of the line first hung on the bias block's `vbn` and `vbp`, one 50 uA diode behind about 5 kohm, so the delays relaxed with time constants of 30 to 50 ns after the clock started or the code changed. The delay bench read each code at the third edge after an operating point and never saw it. Settled, the old line read 793 ps over codes 1 to 63 at tt with a 30.6 ps top step (62 to 63), 654 ps and 12.1 ps at ff, and about 837 ps with a 17.0 ps step (47 to 48) at ss (scratch copies of the new bench on the old cells, 2026-12-21, codes stepped after 200 ns; the ss run stalled at code 62 after about 500 ns, so its figures are the review's). The line now takes its gates from local nodes `vbn_local` and `vbp_local`, each on a wide diode fed by a copy of the bias current, so the ports did not change. With ideal bias sources the third edge lands within 0.05 ps of settled, so the bias's recovery after the clock starts is the whole fault, and only more diode current shortens it. Code 63's third-edge error against settled went as follows for local diodes of n and p units (scratch decks at tt and ss).

| Local diodes (n, p units) | Extra current | tt (ps) | ss (ps) |
|---|---|---|---|
| 8, 8 | 0.8 mA | -6.4 | +32 |
| 16, 16 | 1.6 mA | +3.5 | +17 |
| 16, 24 | 2.0 mA | +1.6 | +7.6 |
| 16, 32 (kept) | 2.4 mA | +0.04 | +4.5 |

Three other ways were tried. A 4.5 pF MIM on each local node with 8, 8 diodes gave -15 ps at tt, because the capacitance slows the recovery more than it cuts the step. Source devices of 0.25 um length at half width gave -0.9 ps at tt, but at ss code 63 stopped toggling, and 0.18 um PMOS sources stopped it at tt. Sources of 0.35 um with the kept diodes gave -0.6 ps at tt and -2.6 ps at ss, still over the 1 ps budget, at the cost of changing all 28 source devices, so they were not taken. With the kept bias the delay bench reads a drift of 0.04, 4.5 and 0.38 ps at the third edge after the clock starts and 0.06, 0.08 and 0.05 ps 32 ns after a jump from code 63 to 0 at tt, ss and ff, so the start budget of 1 ps is missed at ss and stays on the pending list. Settled, the range is 750, 831 and 605 ps and the largest step 13.7, 15.3 and 10.5 ps (delay bench at tt, ss and ff of 2026-12-21). The line draws about 5.5 mA at tt against 2.9 mA before.

The first settled bench took each delay as the difference of two absolute times, and past 100 ns `meas` kept them to 0.1 ps, so each delay is now measured directly as a trig and targ pair. The lane's delay table first compared three consecutive edges and failed by 0.72 ps at tt, because the dividers make alternate edges differ by about 0.7 ps, so it now reads four edges (one `phy_clk` cycle), compares readings two edges apart and takes their mean.

Inside `clk_buf` each output first rose one gate later than the other fell, so `rck` and `rckb` were both low for 64, 45 and 32 ps at ss, tt and ff (clock bench). The master stops tracking when `rckb` falls, so the slicer saw a 20 mV input for less time than the model assumed, by a different amount at each corner. A 2.7 um NMOS on each side now pulls `mid` and `midb` down as soon as its input rises, so `rck` rises as `rckb` falls, with an overlap of 5.0, 5.5 and 3.3 ps at tt, ss and ff. Helpers of 2 and 2.4 um left gaps of 9.8 and 0.8 ps at ss and 3 um an overlap of 11.6 ps. The slicer needs the small overlap, because at ss it settles in 536 ps with a 9.8 ps gap. The lane now takes the sampling instant at the master's closing edge, `ck_p` rising to `rckb` falling.

## Threshold DAC

The plan's single rppd string with four 7-bit binary tap trees needs about 1,000 transistors, which the read lane can't afford at 30 us a device and step. The DAC was changed to four 7-bit R-2R ladders of rppd, switched by CMOS inverters between VDDQ and a 0.38 VDDQ reference, with 112 transistors in all. The span and LSB of the plan are kept.

The trim figure first took the better of the trim code and the next one up, from decisions one edge after an operating point at 0.7 VDDQ. It now trims each path to its trained level (codes 74 and 55), each decision made after three UI of a one and after three UI of a zero, and gives the error at the code the search ends on, the worse of the two thresholds. On the same mismatch sample the old rule read 2.2 mV and the new one 5.8 mV, and the threshold after a long zero sits 1.9 to 3.4 mV above the one after a long one at tt. Two first cuts failed. Timing the decision without the preamp's delay counted about 50 ps of it against the bit and widened that band to 5.7 mV, and a guard against an unresolved decision at 0.1 V rejected real decisions near the threshold, where the latch regenerates slowly, so it is now 1 mV. Each slicer drives its level converter in the bench, which moved the worst sample from 6.6 to 5.8 mV.

## Driver legs

The trim step at ff is 2.4 to 2.5% (zq bench), over the 2% budget of the plan. The transistor share of the leg changes by about 2.3 times from ss to ff, and keeping spare codes at ss leaves only about 24 codes in use at ff. Three rppd shares were tried (57, 59 and 62%), and the best ff step was 2.26%. Meeting 2% needs a seventh trim bit or a different leg. The step still fits the specification's 10% rows on the pull-down and termination.

The first comparator wired its hold latch straight to the StrongARM nodes and showed 11 mV of hysteresis, because the latch's load followed the last decision. An inverter on each node before a NOR latch brought it under 0.3 mV. With 1u/2u transmission gates and 96 fF filter capacitors, the input settled in 1.7 ns at ss and a 2 mV decision failed. The gates were doubled and the capacitors cut to 37.5 fF, which gives about 1 ns.

At ss and -40 C with a 1.14 V supply both devices of each input gate sit near threshold at mid-rail, and the comparator's input followed the pad with a time constant of several ns. At the edge 8 ns after a 12 mV step its input had -0.36 mV where +1.9 mV was wanted, and it decided only at the next edge (zq bench at the slow and cold crossed corner). Gates twice as wide left 1.13 mV of the 2 mV at that edge, and four times as wide (8 um NMOS, 16 um PMOS) leave 1.80 mV, so the comparator decides on the first edge in 0.53 ns there. The hysteresis at that corner fell from 9.8 to 0.9 mV (a scratch bisection deck). The wider gates raised the offset by 0.5 to 1.1 mV at every corner, to 1.33 mV at worst, because the clock's kick no longer lands equally on both inputs, and the tt pull-down code moved from 35 to 34.

## Slicer and level converter

With 1.5 um regeneration devices and a 2 um clock switch, a 20 mV input took 452 ps to reach 90% at ss, just over the 450 ps row (slicer bench). Widening them to 3 um and 4 um brought it to 274 ps.

When the clock rises, the slave pair's gate charge depends on the previous output and kicked the master about 10 mV toward the previous bit, so a 10 mV input was decided wrongly at ss. Two half-width neutralising devices from each master output to the opposite slave output cancel the kick, and 5 mV now resolves at every corner.

The first cml2cmos (2 um tail and mirror, 1/2 um inverter) took 149 ps at ss against 120 ps. A 4 um tail, a 5 um mirror and a 2/2 um inverter gave 113 ps, with the tail's gate on VDD, so its current followed the latch's common mode and the supply.

The slicer bench first held 10 mV of either sign from a copy of the preamp's output impedance, so the master tracked a clean 20 mV for a whole half period and never saw a full-swing previous bit. It now drives the real preamp from a 25 ohm pad with 100 ps edges, clocks the slicer through `clk_buf` with three more slicers and the flops' clock inputs on it, and brings the small bit to the slicer 250 ps (plus the preamp's measured delay) before the clock edge, after a long one and after a long zero. Under that stimulus the slicer settles in 325 ps at ss against 274 ps before, and the VDD-gated converter took 137 ps at ss. A six-unit mirror tail from the bias block with the 2 um pair took 144 ps, because the pair left the tail in triode. A 4 um pair, a tail of ten bias units (500 uA), a 6 um mirror and a 3/2 um inverter give 119 ps at ss and slow the slicer by 11 ps. Tails of that size straight on `vbn` moved it by 33 mV over a pattern with long runs, so each tail's gate has its own 52 kohm and 600 fF filter, which holds `vbn` within 2.4 mV (scratch decks at ss).

The same bench showed a memory in the preamp. After a long one at the 0.7 VDDQ threshold, the input-side p device is off and the p pair carries about 3 uA a side at tt, so the fold diode on `foldp` cut off and its node fell to about 0.1 V. It took more than a UI to recharge while the other fold mirror pulled harder, so a small zero at the pad level that gives 20 mV in steady state reached the slicer with the wrong sign at every corner (+2.0, +1.6 and +14.9 mV at tt, ss and ff). Each fold diode now has a standing PMOS source of a quarter bias unit (3u/0.5u, about 13 uA), so it never cuts off, and the same case gives +12.9, +11.8 and +13.8 mV (slicer bench, `dc_level_input_mv`). An eighth of a unit recovered too slowly (+7.6 mV at ss). Return sources into the outputs restored the 45 mV of common mode that the fix costs, but took 11 to 13% of the bandwidth, so they were left out. The slicer settles in 328 ps at ss with the mended preamp.

The preamp draws 208 to 242 uA at the nominal threshold but up to 479 uA over its input range (ff at 0.58 V), over the plan's 0.3 mA, because the fold mirrors copy the p pair's current into the loads while the n pair also conducts in the hand-over region. It drew 303 to 425 uA there before the standing sources (preamp bench, `supply_max_over_range_ua`).

The slicer bench then took its "settled" output 40 ps before the master reopened and looked for the 90% crossing only up to there, so the figure could not exceed about 396 ps at ss however slow the slicer was. Timed to 90% of the held output after a large input, searched up to the next sampling edge, the same slicer took 599 ps at tt and 568 ps at ff and never reached 90% at ss, because it tracked at 0.52 V and held 0.81 V, so the slave reached its held level only after it closed. The tracking current is set by the data pair at the preamp's common mode and the hold current by the regeneration pair at the output common mode, so their widths set the ratio. Five sizings failed at ss before the one kept.

1. A 3 um slave data pair with the old `clk_buf` was never decided, because the 64 ps gap collapsed the slave's output at every edge.
2. A 3 um slave data pair and a 3.5 um regeneration pair gave 263 ps, but the held level fell from 0.89 to 0.79 V whenever the master neared balance, because the slave's data pair conducts between the outputs through its shared source.
3. One clock switch per slave data device removed that leak, but the slave's common mode collapsed on an unresolved master, and 10 mV was decided wrongly.
4. With a 2 um master data pair, slave data and regeneration pairs of 2.5 to 4 um and 2.5 to 3.5 um gave 534 to 553 ps, because the slave's output dipped 0.12 to 0.17 V while its current passed between the clock switches.
5. Without the neutralising devices a 20 mV input after a long run was decided wrongly, and quarter-width ones gave 546 ps.

The kept slicer has a 2 um master data pair on a 6 um switch, a 4 um slave data pair, a 2 um slave regeneration pair and 2 um neutralising devices. It settles in 198, 236 and 183 ps at tt, ss and ff, holds 0.92, 0.78 and 1.00 V and tracks at 1.12, 1.20 and 1.10 times its held swing (slicer bench of 2026-12-21). Its common mode fell to about 0.7 V, so the level converter's pair went from 4 to 6 um (116 ps at ss against 123 ps with 4 um). The data pair now runs at 0.24, 0.15 and 0.36 mA/um against a peak-fT density of 0.34, 0.26 and 0.40 mA/um, further below the peak than before, and an 8 um master switch raised ss only from 0.146 to 0.154 mA/um.

At the crossed corners the bench's own stimulus check voided every run, because for a level of 1 to 3 mV the pad crosses the threshold on its RC tail, where a small change of level moves the crossing by several ps, and the linear estimate could land on the wrong side. Each level is now set by a secant search with the pad's measured lag, and a small level that stays off target ends the search for the smallest input with a progress line, while the 20 mV decision still fails the run when it is off target, slow or wrong. The first such search read the lead at edges predicted from the step run, which differ from each run's own by 0.2 to 0.5 ps, so a level it accepted could fail the decision's own check, and every search run now measures its own edges.

## Slicer layout

The slicer is drawn by `layout/slicer.py` as one column on the differential axis, master below and slave above, each pair a four-finger common-centroid row (ABBA) with its clock switch beside it and its tail on a short track. The first drawing ran `ck` and `ckb` up the axis on one Metal3 line each. Its extraction coupled `ck` to `mp` with 257 aF and to `mn` with 155 aF, and `ckb` to them with 61 and 151 aF, because the master's common-centroid row puts `mp` on the centre strip beside the lines and only `ck` passes the master. The complementary edges then kick the master by about 0.2 fF of charge difference at each sampling edge, an offset of several mV that the trim would have to take out.

Taking each clock out to both sides of the axis (Metal3 lines at 1.9 um each side) made it worse for `ckb`, 1.00 fF to `mp` against 1.54 fF to `mn`, because `ckb` then ran beside the `mp` and `mn` buses, and the `mn` bus was 3 um longer. The kept drawing puts `ckb` on Metal4 at 2.45 um each side and gives each pair of buses the same length. The extraction couples `ck` to `mp` and `mn` with 681 and 675 aF, `ckb` with 262 and 266 aF, and `ckb` to `outp` and `outn` with 125 and 157 aF (Magic's capacitance extraction, `signoff extract signoff/slicer.toml`).

With the extraction in every bench, the lane's slicer step run at ss first stopped, because the closing edge came 3 ps later with the clock wiring and the run ended 2 ps before the held output was read. The runs now end at 0.8 ns. The clean-clone CI run of 2026-12-21 with the extracted slicer read and wrote with no error at tt, ss and ff, and the slicer settles in 197, 245 and 178 ps against 198, 236 and 183 ps on the schematic with its estimated wire loads. Its benches printed 86.0 CPU minutes, on a machine that other runs shared, and the slicer configuration 0.8.

## Threshold DAC linearity

The first reference string (about 940 ohm at the tap) with 2 um leg drivers gave 0.44 LSB of DNL and 0.53 LSB of crosstalk between outputs. A string of half the resistance and 4 um drivers give 0.16 and 0.26 LSB. With the ladder terminated on the low reference, code 127 reached only 0.995 VDDQ, so the ladder now terminates on VDDQ with the low reference at 0.374 VDDQ. With 1 pF at each output, a full pad edge kicked the threshold by 7 mV through the preamp's input pair, and 3 pF brings it to 2 to 3.4 mV.

## DFE and deserialiser

C2MOS flops with a pass-gate select gave a 211 ps select hop at tt, too slow for 300 ps at ss, because the flop output, an inverter and the pass gates were in series. The select was built into the resolve flop's master. With the candidates still captured in flops, the hop was 304 to 326 ps at ss, so the candidates are now held in latches that are open during the opposite half-period, and the hop is 162 ps at ss (rxdig bench).

The first deserialiser divided its word clock from the falling edge of ck and left only 125 ps of hold at ss, because the divider takes 444 ps. It now divides from the rising edge.

The deserialiser's divide-by-4 had no reset, so its words changed wherever the operating point left them against `phy_clk`, and each divider sampled `div_rst` from the word-clock domain on its own edge. `div_rst` is now sampled once on the falling edge of ck1 by a two-flop synchroniser (`rst_sync`), which stands in for the channel's retimer. Its output `ck1_rst` resets both dividers and, through a second `rst_sync` on rck, the deserialiser's counter. The word clock restarts two rck edges after the first one that finds `ck1_rst` low, so at every delay the words change in the same 1 ns window, from about 0.4 ns before to 0.9 ns after `phy_clk` rises, and `rx_edge_sel` is 1 (falling edge) at every code. The rxdig bench finds no wrong word at tt, ss and ff, and the nearest word change is 1.05 ns from a retiming edge at ss. The synchroniser's first flop needs 100 to 200 ps of setup, and 20 flop loads on `ck1_rst` moved its boundary from 140 to 262 ps at tt, so that net is kept lightly loaded. When `phy_clk` is held high through a reset, its falling edge out of reset can meet the deserialiser's first word, so the logic must drop the first word after a reset. The sweep pairs each of the eight reset phases with one read clock latency, chosen on both sides of the synchroniser's boundaries and at the ends of the range, because the full grid would cost about 55 CPU minutes a corner.

At ss and -40 C the operating point of the rxdig deck and of the tx bench did not converge. With the clocks parked, the outputs of the deserialiser's C2MOS flops and the dividers' retiming nodes (`reset`, `r1z`) have no DC path, and their leakage there is too small for the solver. Both decks now carry `.options rshunt=1e12`, which moves a 2 fF node by under 1 mV in a nanosecond, and the figures at the corners that ran before did not move. The circuits were left dynamic.

## Pre-driver

The extra pull-down branches of the slew control first shared switched source rails. The disabled segments' drivers tied the floating rails to the supplies, so the extra branches stayed on and the slew code did nothing. Each branch now has its own series enable transistor.

Group B of the pull-down legs was first delayed by a plain inverter chain, and Miller coupling from the pad stretched its lag to 150 to 250 ps. Its control is now a NOR with a delayed copy, so it turns on two gate delays after group A and turns off with it.

A weak sense inverter and a small buffer left the pull-up 200 ps late, which pushed the rising edge to 350 to 490 ps. The sense inverter now trips near 0.6 V and the buffer is larger.

With the edges in their 230 to 280 ps window, the tx bench still missed 7 of 56 bits at tt and 11 at ss. A single zero takes about 200 ps longer to start pulling down than to stop, because the slew-limited gate ramps from 0 V up to the leg's threshold, so an isolated zero reached only 0.81 V at the pad against a 0.84 V threshold.

Four attempts followed, each on the tx bench at every corner. A four-inverter turn-off delay on the pull-down enable, loaded by an AOI, added about 450 ps, so a run of eight zeros came out nine bits long. A lighter four-inverter chain of about 175 ps made isolated ones too narrow (3 misses at tt). A two-inverter chain of about 75 ps passed tt, but at ss an isolated one after a run of zeros reached only 0.67 V, since a delay only moves width from ones to zeros. The delay was removed, and the gates of pull-down segments 3 to 5 instead get a MIM kick capacitor that lifts them about 0.25 V at once, so the slow ramp starts near the leg's threshold. The tx bench now misses no bit at tt and ff and 6 of 56 at ss, and the falling edge is 293 ps at ss and 284 ps at ff, over the plan's 280 ps. The falling edge barely follows the slew drivers' sizes, and the pull-up's turn-off through the gate NANDs is the suspected limit.

A fifth attempt strengthened the base and sr2 pull-up devices. It brought the ss edges into the window (269 and 253 ps) but left 6 misses at ss and pushed the falling edge to 281 ps at tt and 293 ps at ff, so it was reverted to the fourth.

The tx bench's isolated bit, measured at the pad into 60 ohm to VDDQ and 200 fF with no line, showed the cause that the edge figures hid. With the fourth pre-driver an isolated zero was 312 ps wide and an isolated one 331 ps at tt, against 472 and 528 ps for a switch-level driver with 260 ps conductance edges. Every gate ramped slowly from the rail and reached the leg's threshold late on turn-on and early on turn-off, so each segment lost about 200 ps of a lone bit. Slowing the gates is therefore the wrong way to set the edge rate, and the pre-driver was redesigned.

The new pre-driver gives each pull-down leg and each pull-up leg its own gates, switches every gate in about 60 ps, and turns the six segments on one after another and off in the same order (segment k holds pull-down leg k and, for k up to 3, pull-up leg k). Each leg is then on for exactly one bit whatever the stagger, and the edge rate is set by the spacing between segments. Three ways of making that spacing failed before the one that was kept. Figures are from a development deck with the serialiser's output inverter in front of `pod_driver`, the same loads as the tx bench, and a 45 ohm line for the edges.

1. A chain of current-starved inverters with a tap buffer at each stage. Pairs of inverters took about 110 ps a stage at tt, and single inverters with alternate three-inverter taps 65 ps. Either way the inverters' own drive and load set most of the delay. A bias current 1.7 times larger shortened the whole stagger by 12%, so `sr_code` could not pull ss (88 ps a stage at code 2, edges 402 and 398 ps) and ff (53 ps at code 0) together.
2. A separate delay for each segment from the common data node, two starved inverters in series with a MIM on each output. A slow ramp into the second starved inverter left it waiting on its input, and at ss the spacing only fell from 81 to 73 ps a segment with 1.6 times the current. The edges at ss stayed at 328 ps or more, and the isolated bits were 424 to 437 ps wide because the stagger took most of a bit.
3. The same with two plain inverters restoring the first ramp before the second starved inverter. The edges came into the window at tt and ff, but ss read 280 to 298 ps and barely moved with more bias current, because the 1.2/0.6 um ramp devices, not the bias, limited the current at 125 C. Ramp devices of 2.4/1.2 um with footers and headers twice the bias diode let the bias set the current, and the MIMs were resized for 55 ps a segment.

The kept pre-driver reads 249 and 254 ps edges and 477 and 493 ps isolated zero and one at tt on the tx bench (signoff sim of 2026-12-20, schematic, with wire loads on the restoring and tap nodes of each delay). Its static bias current is 96 uA from VDDQ at tt, code 1. Each pull-down gate driver's nmos is a quarter of its pmos. The slower turn-off lengthens a zero a little, which moved the development deck's isolated zero and one at tt from 480 and 511 ps to 490 and 496 ps.

The plan's break-before-make gives way to the stagger. A segment turns its pull-up off as it turns its pull-down on, so the two overlap only during a 60 ps gate edge, through two 240 ohm legs, and every state between a one and a zero draws less current than a driven zero.

## Read lane

The first read lane at tt missed 75 of 168 bits. Two faults added up. The read clock's duty cycle was 30% (see the clock buffer above). The lane's pad model also took its step response past the end of the run of ones in the probe, so the falling edge entered the pulse as a false post-cursor, and the thresholds came out at DAC codes 21 and 4, near the pad's low level. The step is now cut where the run of ones ends, and the thresholds land at codes 72 and 55 (0.88 and 0.78 V at tt). With both fixed, the read lane passes at every corner.

## Write lane

The first write lane missed 27 of 165 bits at tt, 27 at ss and 22 at ff (lane bench, sampled at the DRAM end against 0.7 VDDQ at the eye's best phase). Every miss was an isolated bit. At ff the DRAM end saw isolated ones as low as 0.78 V and isolated zeros as high as 0.97 V against a 0.88 V threshold, so the eye was closed by 33 mV. Two causes add up: the pre-driver's late start on a single zero (above), and the channel's post-cursor, which the write path meets with no equalisation and with pad edges four times slower than the DRAM's.

With the second pre-driver (kick capacitors), the write lane misses 23 of 165 bits at tt, 21 at ss and 1 at ff, while the tx bench's lossless line passes tt and ff. A switch-level check of the same channel then showed the eye open at tt without de-emphasis, so the loss lay in the pre-driver's shrunken isolated bits rather than in the channel (see the pre-driver above).

With the staggered pre-driver and no de-emphasis, the write lane compares 165 bits with no error at tt, ss and ff (lane runs of 2026-12-20, schematic transistors). The margin is smallest at ss. A one-off fold of the lane's ss write waveform at 0.7 VDDQ, outside the project's measurements, left about 20 mV on each side and 146 ps of phase, against about 60 mV and 262 ps at tt. De-emphasis therefore stays in reserve as the next step if the receiver's pad load in the write run, the crossed corners or the extracted layout close the ss eye.

## Lane measurements

The lane first measured the read eye with a threshold that floated at each phase (lowest one less highest zero), so a DFE-conditioned eye read 509 to 520 ps on transistors and 542 ps on the model, wider than the 500 ps UI, and the delay code was centred on that eye. The eye is now measured at each path's own decision level, 0 V at the preamp output, and intersected over the four paths. On that definition the lane runs of 2026-12-20 (schematic, `signoff sim` of the lane at each corner) read 411, 400 and 410 ps at tt, ss and ff against 427, 423 and 422 ps on the model, and the model's height is 10.7, 11.4 and 4.3% off the transistors'. The model's delay code lands two codes from the best on transistors at every corner (18 and 16 at tt). Run code by code at tt (`make codescan`), the transistors read error-free from code 4 to code 34 (340 ps) where the model's eye holds codes 0 to 36 (408 ps), so the model is about 70 ps optimistic on the window while its width agrees within 4% at the preamp output. The extra closing on transistors is likely to come after the preamp (the slicer's aperture and kickback and the clock's edge), which the model does not hold yet; this was not run apart.

The model's zero half on the high paths at tt was 412 mV against 298 mV on transistors before the preamp's fold diodes got their standing current (see the slicer above). With measured transfers at each path's own threshold it was still 387 mV, so the difference lay in the preamp's memory rather than in its static transfer.

The first energy split counted the read run's VDD_TX, which feeds only the static code inputs there. At ss its net energy came out at -1.7e-17 J, and the energy check, which refuses a negative energy, stopped the lane (lane run at ss of 2026-12-20). The idle transmitter in a read is now the pre-driver's metered VDDQ alone.

The read and write runs now run side by side, and the lane prints each run's own CPU seconds per simulated bit (read 6.6 to 7.2 s, write 5.2 to 5.7 s at 10 ps steps, on a loaded machine). A 40 ns stretch of the tt read deck took 651 s at 10 ps steps and 506 s at 20 ps, with the pad within 2.7 mV, the preamp output within 7.4 mV and the read clock's edges within 5.8 ps of each other, so the long runs take 20 ps steps. The read run compares 142 bits and the write run 141, against 168 and 165 before, to keep CI inside its CPU budget.

## Link model from block runs

The model's pad pulse used to come from a transistor probe of the lane's own front end, channel and DRAM, with the preamp's pole and delay fitted to that probe, so the agreement rows compared the transistors with themselves. It is now built from block runs alone (see the README's link model section), and the lane's probe only checks the model's pad, within 12.8, 10.3 and 16.7 mV over 20 bits at tt, ss and ff (lane runs of 2026-12-21). Judged on the worse of the two half-openings, the model agrees with the transistors within 13.8, 11.2 and 13.5 % in height and 8.8, 11.1 and 7.3 % in width (clean-clone CI run of 2026-12-21, slicer timing with the converter load), and within 13.8, 11.2 and 13.6 % and 8.8, 11.4 and 7.3 % in the later CI run of the same day with the extracted slicer. The model's zero half is the larger error at every corner (398.6 mV against 350.4 mV at tt), and its delay code lies 3 to 5 codes above the best code on transistors (23 or 24 and 20, 39 and 35, 49 and 44). Both point the same way as before the change, toward a preamp with more memory on transistors than a single pole gives, and neither stops a read.

The planted preamp slip must move a row of the model bench, and the model bench decides 500,118 bits. Five slips were tried, each at tt (model bench runs of 2026-12-21 on copies of the project):

1. The output wire loads entered as 75 fF each instead of 5 fF. The preamp's bandwidth fell to about 0.7 GHz, but the model still read 500,118 bits with no error, and the estimated opening at 1e-12 fell only from 0.79 to 0.67 UI. A scan of the model's error-free delay codes against the preamp's pole (all four thresholds at one code) gave 42 codes at 62.5 ps, 30 at 150 ps, 17 at 250 ps and none at 350 ps, so the eye stays open down to a pole of about 300 ps.
2. The preamp's two input ports swapped in its subcircuit line, and the wire loads entered as 5 pF. The preamp bench itself stops on both, on the inverted output and on the output crossing more than 500 ps after the pad, so the model bench stops before it reads. A stopped bench is no catch.
3. The p pair's gates swapped. The n pair still sets the polarity at the nominal threshold, but the two pairs cancel from 0.48 to 0.58 V, and the preamp bench stops because the response there never falls 3 dB.
4. The output wire loads entered as 150 fF each (a pole of about 400 ps). The slicer then decides no pulse centred on its balancing step up to 520 ps wide, so the slicer's timing cannot be measured and the model bench stops.
5. The output wire loads entered as 100 fF each, a pole of 277 ps at tt. The slicer's narrowest decided pulse is then 310 ps, past the 280 ps where the slicer timing used to stop searching. With its search taken to 520 ps, the model is built, the logic's delay step ends in fail because no window is a quarter UI wide, and the model bench counts all 500,118 bits as errors. This slip is the planted fault `preamp_wire_load`.

The slicer timing runs first wrote the slicer bench's fixture out again, without the converter and flop that load the slicer under test in the bench. They now take the fixture from the slicer bench's deck, converter and flop included.

With that load, the clean-clone CI run of 2026-12-21 missed the planted preamp slip at ss. The slip's model run stopped in its slicer step run, because one of the seven steps crossed within about a ps of the slicer's balance point and its output was still resolving (-0.03 V) when the others were held, 250 ps after the closing edge. A stopped bench is no catch. A lone copy still resolving between the decided ones now gives the balancing step itself, and two such copies still stop the run. The step runs also end 80 ps later, at 0.8 ns, because the closing edge at ss came within 3 ps of the old end.

## Bounce bench

The `sso` bench first ran 34.5 ns of eight drivers at 10 ps steps in about 420 CPU s a corner, against the plan's 5 minutes. Cutting the lead-in to 1 ns and the tail to two steps, running the 2 UI pattern six periods instead of eight and loosening reltol to 3e-3 and abstol to 1 nA saved about 17 % beside the old deck on the same machine (426 against 511 s at tt), and moved no figure by more than 0.1 mV. Six periods is the fewest that holds the 2 UI case, whose VSSQ reaches its lowest in the fifth period at every corner, and the bench fails if the last period still widens the range. A 15 ps step saved another 30 % but read the VDDQ bounce 2.4 mV low against a 5 ps run, because VDDQ rings at about 60 ps after each edge, so the bench stays at 10 ps and over the plan's budget. Each time point takes about three Newton iterations on roughly 2,000 PSP devices.

The 3 UI pattern still grew over its three periods (69.1, 71.0 and 73.0 mV on the high side at tt). A one-off run at ff on a copy, with 3 UI repeated eight times, 4 UI four times, 5 UI three times and 6 to 8 UI twice (805 CPU s), read 134.4 mV for 3 UI, the same figure as its three periods give in the bench, and 124.1 to 130.9 mV for 4 to 8 UI, against 142.6 mV for 2 UI. The bench therefore keeps one period of the longer patterns, and the worst case stays the 2 UI pattern with about 8 mV to the next.

## Write lane with the receiver on the pad

With the four preamps and the DAC on the pad in the write run, the write lane misses 2 of 141 bits at ss (lane run of 2026-12-20), and the DRAM-end eye at 0.7 VDDQ is closed, with the ones 34 mV above the threshold and the zeros 29 mV above it at the best phase. tt and ff still pass with 81 and 71 mV (tt) and 88 and 78 mV (ff) on the two sides and 292 and 302 ps of width. An ac run of the four preamps alone puts 95 to 123 fF on the pad at ss over its range of levels, against 200 fF for the pad and its ESD, so the receiver adds about half the pad's own load. Three attempts were recorded before the row went back on the pending list.

1. The write run as it stands: 2 of 141 bits wrong at ss, all on the zero side.
2. Slew code 3, which the table never uses, at ss (pre-driver bias with both slew legs on, write run and tx bench at ss of 2026-12-20): 3 of 141 bits wrong, with the ones 38 mV above the threshold and the zeros 17.5 mV above it, and the pad's falling edge at 226 ps, under the 230 ps floor that holds the bounce. Faster edges alone do not open the eye.
3. Turning the preamps' tails off during writes, by ac runs at ss: the same four preamps still show 76 fF, so a receiver switched off during writes would win back only 20 to 45 fF of the 95 to 123 fF.

The receiver's load was not the cause. A cut-down write deck at ss with the whole receiver load on the pad and ideal clocks stayed open, and the lane's write run now prints the mean width of the bits launched on each half-rate phase at the serialiser output and at the pad. At ss the even bits were 471 ps at the serialiser and 446 ps at the pad, the odd bits 529 and 554 ps, while tt and ff were within 4 ps of a UI. The divider's `ck2` trails `ck1` by 191 to 309 ps at ss, and the serialiser's `ck2` buffers bring that to 362 to 501 ps, so the even stream changed 418 to 629 ps after `ck1` rose, after `ck1` had already fallen and started the even bit. Two latches on `ck1` now retime `ck2` inside the serialiser, so the even stream changes 352 to 448 ps after `ck1` rises. The ss widths are 500.6 and 499.4 ps at the serialiser and 492.3 and 507.7 ps at the pad, and the write lane compares 141 bits with no error at tt, ss and ff with an eye of 65 and 67 mV and 280 ps at ss (lane runs of 2026-12-21). De-emphasis was therefore not built and stays a mode for later.

## Turnaround

The first turnaround run took the write latency as 6 ns, but a word reaches the pin 2.05 ns (tt) to 2.15 ns (ss) after it is applied, so the burst started before `tx_en` rose and its leading zeros were lost, and the alignment failed. The schedule now uses 2.1 ns and times the burst from the mean crossing.

With `tx_en` raised on the burst's first word boundary, the first zero was weak. At the pin the fall started about 2.0 ns (tt) and 2.3 ns (ss) after `tx_en` rose, and at ss it took about 1.5 ns to settle against 0.3 ns for later zeros, so the DRAM end read the first zero at 0.892 V against its 0.84 V threshold at tt (turnaround runs of 2026-12-21). The pull-down code rails were gated by `tx_en` and charged 4.8 pF of MIM only after it rose, and at ss they reached 0.56 to 0.60 V of 1.14 V when the first zero arrived. The rails now follow the pd bits alone, the data node is `tx_en ? din : 1` (an aoi21 that keeps the former data stack), and the pull-up rails hold on `tx_en` or `odt_en`, so a pin with neither is high-impedance. The burst is then written with no error at tt, ss and ff. The tx bench on the real clock path first applied its words before the dividers had left reset, so its first word was never taken, and its words now start 8 ns later. A NOR2 data gate with one 0.5 um nmos on `din` was tried first, and the isolated one at ss shrank to 440 ps on the tx bench, at the edge of its budget, because the single nmos pulls the data node down more weakly than the former stack of two 1 um devices. The rails' charge now moves when the codes are written, which the bounce bench has still to cover.

The turnaround was run again on 2026-12-23 on the netlists with the PAM3 circuits (`signoff sim signoff/hazpod.toml turnaround`). It read and wrote without error at tt and ff, but at ss ngspice found no operating point for the whole pin (a singular matrix at a gate node of the pre-driver, then failed gmin and source stepping), as the reset deck had at slow and cold. The deck now carries a 1 Tohm shunt on every node (`.options rshunt`), and the ss run with it reads 0 errors in 109 bits, writes 80 bits without error and reads the first 32 bits after the burst without error.

## Reset retimer

Each pin first retimed `div_rst` with its own two-flop synchroniser on its own ck1, so a release that lands within the pins' clock skew of a ck1 falling edge could start some pins' dividers one ck1 period later than others, 2 UI apart. The first flop now sits once in the channel (`reset_retimer`, with its own clock receiver at the clock entry and `rst_driver` on a line beside the clock pair), and each pin keeps one flop on its own ck1 falling edge, which samples a signal that changed a period earlier. The path from `div_rst` to `phy_clk` still passes two falling-edge flops, so the latency is unchanged: in the tt lane the trained delay code stayed 24, `phy_clk` moved by -0.4 ps and the read and write runs were error-free (lane run of 2026-12-22). The reset bench puts 18 pins at 60 um pitch on wire estimates of the pair and the line, releases `div_rst` midway in the ck1 period, on the retimer's own decision instant and on the instant where the pins' own flops used to decide, and finds every pin's first `phy_clk` edge within 35 ps (the clock skew along the pair), with at least 409 ps of setup and 211 ps of hold at the pins' flops (`signoff sim` runs of 2026-12-22 at tt, ss and ff). The first version of the bench loaded the 16 middle pins' clocks with capacitors of the tt gate capacitance, which follow no corner, so every pin now carries the gate loads. The retimer's lightly loaded receiver decides about 20 ps earlier than a pin's flop did, which moves the release instant at which one more ck1 period of latency is added. A reset while the dividers run restarts `phy_clk` about 4 ns after the release instead of 8.6 ns, because the divide-by-4 captures the reset in one stage only before ck2 stops, but at the same phase, so the gears' crossing edge does not change.

## Wire loads on static nodes

The bias outputs, the DAC's ladders and outputs, the pre-driver's code and mode nodes, the ZQ comparator's buffers and hold latch, the level converter's tail gate and the deserialiser's select first carried no wire load, because their nodes are static or already filtered by MIM capacitors. They now carry estimates. With them the tx bench's ac operating point, which started from the transient's last state, no longer converged, and it now starts afresh. The ZQ codes did not move, and `make ibis` wrote the driver's tables again.

## Channel logic

The first mapping of the channel logic came to 11,337 cells (Yosys and abc on the typical IHP library, `make synth`) against the plan's 6,000, which had been set so that the logic's flow ends in about ten minutes. Five cuts that remove no register, field, flag or step brought it to 9,685 cells (203,738 um2 of cell area against 241,199 before):

1. The register read selects a pin first and then a field, in place of a flat 72-way case (11,018 cells).
2. The transmit word register was dropped, so the phy domain takes the DBI encoder's output on its crossing edge, half a word clock from the word edge, and `wr_data` must come from `word_clk` flops (10,910).
3. The DBI-DC encoder moved into the phy domain, eight UIs a byte at 250 MHz instead of sixteen in the word domain (9,904).
4. `rd_data` became a function of the receive window, the slip and the decoder, without its own 256 flops, which makes it one word clock earlier (9,843).
5. Narrower vote and time-out counters and shared adders in the sequencer (9,654).

Cuts 2 and 3 left the transmit mode bits (`dbi_en`, `prbs_tx` and the selected pin) reaching the phy flops on the edge 0.15 ns after a word edge at tt, where before they passed through the word register. They are now copied on the crossing edge too (9,685 cells). Two other mappings of the same logic give 9,350 cells (abc per module, then flattened) and 8,335 (abc costing every cell as one, 2% more area). The per-pin registers need 936 flops, the receive gears 720 and the transmit gears 280, and the library has neither an enable nor a set flop, so each held bit costs a flop and two gates. About 9,700 cells is therefore the figure for this function set, and the plan's 6,000 stays on the pending list.

The ZQ tables were first measured with 64 copies of `zq_cal` in one deck, one per pull-up code, and an operating point for each pull-down code, which took about 13 s an operating point (about 14 minutes a corner). One `zq_cal` with its codes following two swept sources in a nested dc sweep gives the same values within a few microvolts near the toggle in 20 CPU s.

The byte-wide bit slip (a whole-word delay of 16 flops a pin and a slip of 0 to 31) and the 32-UI marked pattern raised the count to 10,562 cells, although the training time counter went from 32 to 20 bits and the window register from 13 to 7 bits a pin, and `gear_phase` went away with its register bit. The count stays on the pending list. The timing changes that closed the logic's flow (below) raised it to 11,296 cells.

A detector that takes the `phy_clk` edge that first sees a word-clock toggle picks opposite edges at the two ends of the model's divider latencies (7.99 and 8.37 ns), because the near rising edge lies 10 ps before to 370 ps after the word edge. The toggle is therefore sampled on the falling edges, which lie at least 1.6 ns from its change at every latency, and the logic bench's crossing cases put the crossing 3.63 to 3.99 ns from the nearest word edge.

## Read delay on the logic's codes

On the logic's codes the lane first read PRBS7 with no error at every corner, but the code that the logic trained on the model sat 4 to 6 codes above the best code on transistors (19 and 15, 36 and 32, 43 and 37 at tt, ss and ff). The delay table then read each code at the third to fifth edge after an operating point, while the delay line's bias was still relaxing, and it timed the sampling instant at `rck` rising, one gate after the master had actually closed on `rckb` falling. With settled delays, the complementary clock buffer and the sampling instant at `rckb` falling, the model's code sits 2 codes above the best code on transistors at every corner (22 and 20, 37 and 35, 46 and 44, lane runs of 2026-12-21). The rest is likely the logic's window, which is centred with all four thresholds at 0.7 VDDQ and without the DFE, whose centre need not be the DFE eye's. That has not been run apart.

The delay bench now takes the KLU solver and time steps of up to 7 ps (from 5 ps), and the rxdig sweep steps of up to 30 ps (from 20 ps). Against runs before the change at tt, ss and ff, no delay step moved by more than 0.2 ps and no delay by more than 0.71 ps, and no word change of the sweep moved by more than 6 ps, for about 14 CPU-minutes less over the three corners.

## Logic flow

The channel logic goes through the kit's stock OpenROAD flow by `flow/run.py` at 2 threads, with the slow and fast Liberty corners, a 5% derate and the gears' crossing timed with the divider latency of each corner. Nine runs were needed to close it (flow bench runs of 2026-12-22).

1. The report reader stopped on 263 unannotated drivers. They were the clock tree's dummy loads, which drive no net, so drivers with no load are now left out of the count.
2. Routing was clean but slow setup was -2.30 ns. The gears took their select from a falling-edge flop, which left 2 ns for the DBI encoders, the eight-vote count missed by 1.5 ns, and hold repair, seeing the whole latency range, put a 0.9 ns delay cell on the `div_rst` trunk. The gears now take their select from a rising-edge copy of the crossing flag (`gear_crossing_q`), each direction of the crossing has a hold multicycle of 1 and the flow takes the slow latency.
3. Setup repair's buffering built a chain of 50 buffers on a training state net (-1.46 ns) while buffering was left out.
4. The serial eight-vote count gave -1.17 ns and the DBI popcount -0.84 ns. Each half of the votes is now counted from every start and picked, and the DBI threshold is two four-bit thermometers (shown equal by Yosys).
5. The slip-parity pick ahead of the count gave -0.81 ns and the receive gears' enable, a half-cycle path, -0.42 ns. The parity is picked at the end, the codes are precomputed for each step count, and the receive gears take the rising-edge select.
6. The state decode that fed the votes' expected bits gave -0.73 ns and `wr_data` at a 1.6 ns budget -0.28 ns. The votes now read the free-running PRBS7 prediction directly (`track_word`), and `wr_data` gets 0.8 ns because it must come straight from word-clock flops.
7. `rd_data` missed by 0.99 ns from a weak gate on a long wire with buffering off. Buffering is back, and `rd_data` gets 0.8 ns with a repair margin of 0.1 ns.
8. The read-back missed by 0.27 ns and the votes by 0.14 ns at the slow corner. `reg_rdata` gets 0.8 ns.
9. Registering the votes gained nothing, because count, pick and code write still took about 7 ns. The candidate counts are registered instead, which uses each count one word later, and a whole training takes 50,301 word clocks against 50,303.

The last run routed 16,367 cells with no violation and no antenna violation, with slack of +0.06 and +0.31 ns (setup and hold) at the slow corner and +0.80 and +0.09 ns at the fast one, in 30 minutes of wall time and 57 CPU minutes. The slow setup margin is thin.

The first clean-clone CI run with the flow (2026-12-22) printed 64.5 CPU minutes for it, 27 minutes of them in detailed routing, which began with about 6,800 violations at 45% core utilisation and a placement density of 0.60. That put the whole run at 160 CPU minutes, over the budget of about 150. At 35% and 0.50 the same RTL routes with no violation in 27 minutes of wall time and 50 CPU minutes (flow run of 2026-12-22, beside another flow run and a lane run), with slow setup and hold slack of +0.06 and +0.31 ns and fast +0.80 and +0.09 ns, and 16,477 cells. 38% at 0.60 took 56 CPU minutes.

## Channel

The first skin-effect fit weighted the reactance fully and gave uneven branch values. Weighting it at 0.3, with the branch corners a decade apart, gave a fit within 5.4% of the square-root law in resistance from 0.1 to 4 GHz.

## IBIS and AMI views

The fourth review drove the AMI library through pyibis-ami on waveforms of its own and read the IBIS file against its keywords. Five failures followed from the views being written for the project's own channel and lane alone. Figures below come from `tests/test_ami.py` on `tests/cases/model_tt.json` (and the ss and ff model files where named) and from `signoff sim` runs of the `ibis` bench, all of 2026-12-22.

**V1, centred input.** The receiver compared absolute pad voltages with its thresholds, so a waveform centred on 0 V, as channel tools hand it over, never crossed 0.8 V and gave no ones. The parameter file now declares `AMI_Version` 7.1 and the reserved In parameter `DC_Offset`, which `AMI_GetWave` adds to every sample before the preamps. The lane hands the library the model's pad less its middle level (843.1 mV at tt) with that offset, and its preamp outputs still match the model within 1 µV. The centred tt pad now reads 43,036 bits without error, and without the offset it still gives no ones.

**V2, fixed clock and thresholds.** `Clock_Edge` was an absolute time taken from the project's own channel and the thresholds were the tt codes, so 250 ps of extra flight time gave 39 errors in 180 bits in the review. `AMI_Init` now trains both on the impulse response when `Training` is `Impulse`, the file's default. It forms the pulse response through the preamp's pole and delay, takes the centre of the widest window of phases whose worst case decides right with every threshold at the middle level, and then sets the thresholds half the first post-cursor either side of `DC_Offset`, less the slicer offset. This follows read training, which sweeps the delay code with every threshold at 0.7 VDDQ and then tracks each path's levels. With 250 or 750 ps of extra flight time, the trained clock moves by 250 ps and PRBS7 reads without error, while the fixed clock misses 1,426 of 43,036 bits. On the tt model the trained thresholds are 902.1 and 784.1 mV against the logic's 910.5 and 795.2 mV, and the clock lies 1.5, 2.0 and 7.2 ps from the logic's delay code at tt, ss and ff. The thresholds sit up to 2 LSB low because the linear pulse response uses the rising edge alone and leaves out the preamp's curve.

**V3, statistical eye.** `AMI_Init` filtered the impulse response with the preamp's small-signal gain and left the first post-cursor in, and the lane's pad impulse was scaled to a unit swing rather than to ±0.5 V bits. Its eye came out about 1.75 times the time-domain one. `AMI_Init` now uses the chord of the transfer over the DFE eye's inner levels at the pad, and takes the DFE's feedback out of the through column as a one-UI step of the first post-cursor. The lane's pad impulse is now the pad's response to a 1 V step of the stimulus. The worst-case eye of the returned response is 0.906, 0.878 and 0.937 of the `AMI_GetWave` eye at tt, ss and ff (662.4 against 731.0 mV at tt). The remaining shortfall is expected, because the preamp compresses the outer levels ahead of its pole and so carries less ISI than any linear gain gives. The chord was kept over the small-signal gain because it leaves the statistical eye on the safe side.

The lane's rows `ami_eye_height` and `ami_eye_width` are unchanged by these fixes. The lane still runs the library with `Fixed` training at the logic's codes, because the transistors were read at those codes, and the centred pad with its offset gives the same preamp outputs. `test_the_eye_matches_the_model_eye` holds the library's eye within 0.5 mV and 0.5 ps of the model's. No lane run was made after the change.

**V4, package and supplies.** `[Package]` put the shared VDDQ and VSSQ path (50 mohm, 0.25 nH) in series with DQ, with a C_pkg of 0 pF, and the file had no `[Pin Mapping]` or power-aware data. The project's channel model starts at the pad and has no DQ package trace, so the DQ package values are now 0, and the shared path is given on the VDDQ and VSSQ pins. `[Pin Mapping]` ties the driver, its clamps and the termination to VDDQ and VSSQ, and each waveform is followed by a `[Composite Current]`. The waveform fixture moved to its own source so that `vsup_vddq` carries the pin's current alone, which leaves the waveforms unchanged (`table_error_pct` 0.0007% at tt against the file written again). The composite current is 0.70 mA at rest at tt, the static current of the DAC string, and peaks at 6.8 mA on the rising edge. The `[ISSO PU]` and `[ISSO PD]` tables are not built, and `ibis_isso` is on the pending list.

**V5, receiver thresholds.** Vinl and Vinh (0.830 and 0.850 V) were called the bound of each trimmed threshold, while the DFE's thresholds at tt are 0.795 and 0.910 V. Both models now carry `[Receiver Thresholds]`, with Vth at 0.7 VDDQ, Vth_min and Vth_max at the ends of the DAC (0.386 and 1.000 VDDQ, from the tt model's codes 0 and 127), the 10 mV trim bound as Vinh and Vinl, and a sensitivity of 0.7 to the POWER clamp reference. The file's header now says that Vinl and Vinh bound the nominal threshold at which the clock is trained, and that the DFE's thresholds lie outside them, in the AMI model.

## Drawn slicer: bus coupling and matching

The slicer is redrawn so that each pair is a row of two two-finger devices, each with its own inner drain and the tails on the three outer and middle strips, mirrored about the axis. The master's gate straps sit below its regeneration row and above its data row, and the slave's below its data row and above its regeneration row, so the master buses end below the slave data row and the slave buses, fed from load heads at the top, start above it. The inputs leave the data row on Metal2 to the cell's two sides. The figures below come from `signoff sim signoff/hazpod.toml slicer` runs of 2026-12-22 on Magic's extraction, unless a line names another run. The slicer bench's memory case holds the pad at a small input that moves 0.4 mV at the slicer a bit, up from -10 mV to +10 mV and back, and prints the input at which the decision flips after a one (`threshold_after_one_mv`) and after a zero (`threshold_after_zero_mv`). Their difference (`memory_mv`) is positive when the slicer leans against its last decision, and it is read to within the ramp's step.

### Bus coupling

The first drawing ran the master and slave output buses side by side on Metal3 for about 4.6 um, which coupled `mp` to `outp` with 0.89 fF and `mn` to `outn` with 1.04 fF. That coupling adds to the neutralisers, so the slicer leant against its last decision. The memory case on that layout gave thresholds of +4.64 mV after a one and -7.85 mV after a zero at tt, a memory of 12.5 mV (run `memory_base_tt`, before the outgoing wire below was added). The redrawn layout has no parallel run. Its extraction couples `mp` to `outp` with 0.056 fF and `mn` to `outn` with 0.063 fF, and with the old 2 um neutralisers the thresholds were -0.19 and -0.68 mV, a memory of +0.50 mV (run `layout1_tt`).

### Neutraliser size

The neutralisers were then sized on the extraction at tt. At 1.9 um the memory was -0.64 mV, and the smallest input decided after a long run of the other bit rose from 2.06 to 5.08 mV, because the over-neutralised slicer had hidden the pull of a long run (run `neut19_tt`). At 1.95 um the memory is -0.24 mV, inside one step of the ramp, and that input is 2.06 mV again (run `neut195_tt`), so 1.95 um is kept. At ss the same input is now 5.1 mV against 2.0 mV before, for the same reason.

### Drain matching

Each common-centroid row of the first drawing gave one device both end strips, so the drawn drain diffusion was 3.40 against 2.50 pm2 on `outn` and `outp` and 1.70 against 0.95 pm2 on `mn` and `mp` (`layout/diffusion.py`, which reads each net's drawn strips through the layout's own connectivity). The offset changed sign across corners. With each device's drain on its own inner strip, both outputs carry 2.466 pm2 and both master outputs 0.950 pm2, which equals the schematic's junction areas and is tested in `tests/test_slicer_layout.py`. The mean of the two thresholds, an offset, is -0.43, -0.42 and -0.25 mV at tt, ss and ff (runs `final_tt`, `final_ss` and `final_ff`). The mirrored rows put the two devices' centroids 1.02 um apart, so a linear gradient along the row is no longer cancelled.

### Neutraliser diffusion in the extraction

Magic's netlist lists a device whose source and drain are one net with that net's whole diffusion on its second terminal, on top of the other devices' own. A two-device case (`tests/cases/shorted_device`) confirms it: its drain net holds 1.02 pm2 and 8.04 um as drawn, and the netlist lists 2.00 pm2 and 18.68 um. In the slicer the neutralisers carry 2.62 and 2.80 pm2 where 0.66 pm2 is drawn, so the extraction loads the outputs with about 3 fF each that the layout does not have, and unequally. A bench run on a copy of the extraction with the neutralisers' areas as drawn settles in 200.8 ps against 207.5 ps and gives the same thresholds (run `corrected_tt`). The fault is on the pending list, and the drawn diffusion check stands in for the netlist's areas.

### Inputs and the outgoing wire

The inputs were Metal1 straps deep in the rows, with 0.69 against 0.53 fF. On Metal2 to the cell's sides, each input crosses the bus of its own side alike, and `inp` and `inn` carry 1.060 and 1.054 fF. Until the converter is placed beside the slicer, the slicer bench loads each output with 2 fF for about 20 um of Metal3, which slows the 20 mV decision from 201.3 to 207.5 ps at tt.

### Figures of the kept layout

| Figure | tt | ss | ff |
|---|---|---|---|
| 20 mV to 90% of the held output (ps), schematic and extracted | 179.2, 207.5 | 211.4, 255.0 | 166.9, 189.6 |
| Clock edge to the output's zero crossing at 20 mV (ps), schematic and extracted | 81.3, 94.7 | 102.4, 124.7 | 71.5, 81.3 |
| Held swing (V), schematic and extracted | 0.918, 0.922 | 0.784, 0.787 | 0.996, 1.000 |
| Tracking swing over held swing, schematic and extracted | 1.12, 1.12 | 1.20, 1.19 | 1.10, 1.09 |
| Threshold after a one and after a zero (mV), extracted | -0.55, -0.31 | -0.53, -0.31 | -0.19, -0.31 |
| Memory (mV), schematic and extracted | 6.05, -0.24 | 7.70, -0.22 | 6.78, 0.13 |
| Smallest input after a long run of the other bit (mV), extracted | 2.06 | 5.12 | 2.10 |

The schematic figures come from the same bench on `circuits/slicer.sp`, which carries no wiring, through a scratch configuration without the slicer's `layout` key (runs `schematic_tt`, `schematic_ss` and `schematic_ff`), and both include the 2 fF outgoing wire. The schematic leans against its last decision by 6 to 8 mV, because the neutralisers are sized for the drawn wiring. The extracted ones come from the runs `final_tt`, `final_ss` and `final_ff`. The layout still covers 13.7 by 29.6 um (405.8 um2), and its extraction holds 38.5 fF of wiring capacitance, 4.85 and 4.83 fF on the master outputs and 3.27 and 3.21 fF on the slave outputs.

## PAM3 lane

The lane runs its PAM3 bursts inside its NRZ read and write runs, so each burst follows a real mode change and shares the run's start-up. In the read run the DRAM switches from PRBS7 bits to the 3b2s symbols of PRBS7 at UI 160 after the data start. `pam3_en`, the four threshold codes and the delay code step through 1 kohm as the first symbol reaches the pin. The first 16 symbols let the DAC settle, and the next 130 are compared at `q0` to `q7` and `rx_upper0` to `rx_upper7`, placed by the offset that the NRZ stretch found. In the write run 19 NRZ words are followed by one idle word of ones, `pam3_en` steps as the first PAM3 word is applied, and after 8 symbols the DRAM end decides 130 symbols at 0.55 and 0.85 VDDQ at the centre of its own eye. The aggressors stay NRZ, and the model's PAM3 read path is given the same aggressor bits from the burst's first UI.

The PAM3 codes come from the model: the thresholds are the model's tracked midpoints at the NRZ delay code, the delay code is the centre of the widest passing window at those thresholds, and the thresholds are tracked again there (`lane.pam3lane.pam3_codes`). This stands in for the logic's PAM3 training until that joins the lane, and the lane prints it as such. At tt it gives delay code 27 in a window of 24 to 31 and thresholds 87, 52, 87 and 52.

Each burst adds 176 UI to the read run and 158 UI to the write run. In the tt lane run of 2026-12-22 (`signoff sim signoff/hazpod.toml lane --corner tt`, on one core beside other work) the read run took 1,112 CPU s for 336 UI and the write run 775 CPU s for 348 UI, against about 3 and 2.2 CPU s a UI, so the bursts add about 16 CPU minutes at tt. At ss and ff they add about 13 and 17 (940 and 686 s, 1,179 and 901 s for the whole runs), about 46 CPU minutes over three corners, which is over the 40 that the PAM3 runs may add to CI. The NRZ stretch is 20 UI longer than it needs at the offsets found (3 to 4 bits), which is the first cut.

### Read burst: upper eye closed on the model's thresholds

The first tt run read 1 error in 130 symbols. The lower eye at the preamp outputs was 244.3 mV and 87.5 ps against 224.8 mV and 180.9 ps on the model, and the upper eye was closed by 25.8 mV against 162.0 mV and 106.5 ps on the model. On path 0 at the upper eye's centre the mid symbols reach +26 mV and the high symbols start at +169 mV, so the gap between them is about 143 mV wide but the threshold at code 87 sits near its lower edge. At the pad the transistors' mid symbols lie at 0.80 to 0.93 V, while the model puts the mid level at 0.843 V by taking the pin's termination as a linear source, so the model's upper threshold is low by about two to three DAC codes. The fix belongs to the threshold training, which must track the levels that the pin actually sees, and to the model's mid level. Neither was made here, so the PAM3 read rows stay on the pending list.

The lane first stopped on this run, because the model agreement was refused for a closed transistor eye. A closed eye now gives its negative height and a zero width, and the agreement figure is taken against their size, so the row fails and the NRZ figures are still printed.

The ss and ff runs (`signoff sim signoff/hazpod.toml lane --corner ss,ff` of 2026-12-22, with the closed-eye handling above) gave the same picture, as the table shows. The lower eye's height agrees with the model within 20% at every corner, while its width does not, because the low thresholds also sit off the middle of the transistors' levels. At ss the model's window put the PAM3 delay code at 3 against the NRZ code 39, a jump of about one UI that the 8 ns preamble follows without a slip. Choosing the passing window nearest the NRZ code would avoid the jump, and this was not tried.

| Figure | tt | ss | ff |
|---|---|---|---|
| PAM3 read errors in 130 symbols | 1 | 1 | 1 |
| Upper eye at the preamp outputs, transistors and model (mV, ps) | -25.8, 0 and 162.0, 106.5 | -23.7, 0 and 146.6, 106.8 | -29.3, 0 and 173.7, 111.0 |
| Lower eye at the preamp outputs, transistors and model (mV, ps) | 244.3, 87.5 and 224.8, 180.9 | 195.3, 37.2 and 187.3, 157.4 | 287.1, 82.0 and 256.4, 160.5 |
| PAM3 write errors in 130 symbols at 0.55 and 0.85 VDDQ | 31 | 33 | 32 |
| Write eyes at the DRAM end, lower and upper (mV) | -99.3, -32.3 | -103.4, -57.1 | -85.3, -41.0 |
| PAM3 read and write energy (pJ/bit) | 7.18, 6.21 | 5.94, 5.79 | 8.61, 7.28 |
| Delay code and thresholds from the model | 27; 87, 52, 87, 52 | 3; 87, 53, 87, 52 | 53; 87, 53, 87, 52 |
| Read and write run CPU (s) | 1,112, 775 | 940, 686 | 1,179, 901 |

The tt write figures come from the tt run's waveforms analysed again by the committed functions, because that run counted every symbol as wrong where the eyes shared no phase. The tt NRZ figures and the PAM3 energies are from the same run's waveforms, because that run stopped before its report.

### Write burst: fixed DRAM thresholds outside the eyes

The tt write run decided 31 of 130 symbols wrongly at 0.55 and 0.85 VDDQ. Without equalisation the channel's tail lifts and smears the levels at the DRAM end: at the best phase the low symbols lie at 0.58 to 0.76 V, the mids at 0.81 to 0.98 V and the highs at 0.98 to 1.15 V. The lower eye would open about 54 mV around 0.655 VDDQ and the upper eye about 11 mV around 0.81 VDDQ, so neither fixed threshold lies in its eye. The first analysis also counted every symbol as an error where the two eyes shared no open phase. The DRAM end is now sampled midway between the two eyes' best phases there, so that the errors are counted (31 from the same waveforms). Transmit equalisation or thresholds trained at the DRAM would be needed, and the write rows stay on the pending list.

### Delay code against the best transistor code

The lane now places the best transistor code where `rckb` falling plus the slicer's own instant, as the model takes it from the slicer runs, meets the centre of the eye at the preamp outputs, and it prints the difference from the trained code (`delay_code_difference`). An earlier entry in these notes said that the model's code sits 2 codes above the best code, while the CI run of 2026-12-22 printed 24 and 20, 39 and 35 and 49 and 44, a difference of 4 to 5 codes, because the slicer's instant was left out. With it the lane runs of 2026-12-22 give best codes of 22, 37 and 46 against the trained 24, 39 and 49 at tt, ss and ff, a difference of 2 to 3 codes.

### Energy all-in and the read deck's output loads

Each direction's energy is now also printed with everything that runs in it. At tt the write takes 9.14 pJ/bit (line 3.83, serialiser and pre-driver 0.56, clock path 3.61 and idle receiver 1.14) and the read 11.14 pJ/bit, from the tt lane run of 2026-12-22. At ss and ff the write takes 8.54 and 10.66 pJ/bit and the read 9.69 and 13.30 pJ/bit. The write run's receiver is the DAC and the four preamps with MIM in place of the slicers, so the slicers, converters and deserialisers, which the read clock keeps running in a write, are still left out of the write figure. The PAM3 bursts take 7.18 pJ/bit reading and 6.21 pJ/bit writing at tt, with 3 bits in 2 symbols.

The read deck's outputs `q0` to `q7` and `rx_upper0` to `rx_upper7` now carry the logic's input as the rxdig bench loads them (an inverter of 0.5 and 1 um devices and 5 fF of wire, on a supply of their own). The NRZ read at tt was unchanged by it: 0 errors in 154 bits and an eye of 308.3 and 350.4 mV and 373.9 ps, against 308, 350 and 374 in the CI run.

## PAM3 circuits

The pin carries PAM3 on the NRZ blocks with few additions. `tx_path` holds a second `serialiser` (`xser_upper`) on the same clocks for `tx_upper`, and the pre-driver splits its six stagger segments into two leg groups. Segments 0 to 2 drive `leg_pu` 0 to 2 and `leg_pd` 0 to 2 from `data` (the lower bit), and segments 3 to 5 drive `leg_pu` 3 and `leg_pd` 3 to 5 from `data_upper`. `data_upper` is din in NRZ and `din_upper` with `pam3_en`, chosen by an OAI22 (`predriver_select`). The lower group goes through an identical gate with its inputs tied, so both groups keep one delay and the six segments keep their NRZ stagger. In the receiver, `dfe_mux` replaces each resolve flop's high candidate by its low candidate through pass gates while `pam3_en` is set, so the flop passes the low path whatever its select holds. Two more resolve flops of the same cell, with the select on `pam3_en` and the low branch off, give `de_upper` and `dod_upper` with the latency of `de` and `dod`, and a second `deser` turns them into `rx_upper0` to `rx_upper7`. In NRZ those flops precharge their masters and hold their outputs low. The DRAM bench model drives the three read states of the interface, and with `upper` tied to `data` it is the NRZ model exactly.

| Symbol | `lower`, `upper` | Legs on | Level into 60 ohm to VDDQ |
|---|---|---|---|
| high | 1, 1 | `leg_pu` 0 to 3 | 1.00 VDDQ |
| mid | 1, 0 | `leg_pu` 0 to 2, `leg_pd` 3 to 5 | 0.70 VDDQ |
| low | 0, 0 | `leg_pd` 0 to 5 | 0.40 VDDQ |

The mid state draws about 7.5 mA through the driver from VDDQ to VSSQ, which is expected.

### NRZ with `pam3_en` low

You can check NRZ with the benches below at tt, run with `signoff sim signoff/hazpod.toml BENCH --corner tt` on 2026-12-22 (schematic transistors) against the README's figures.

| Bench | Figure | Before | After |
|---|---|---|---|
| zq | pull-down and termination (ohm) | 40.6, 59.7 | 40.6, 59.7 |
| zq | codes pu, pd, sr | 37, 34, 1 | 37, 34, 1 |
| sso | VSSQ bounce (mV) | 136.7 | 134.4 |
| sso | on-die decoupling (pF) | 1,215 | 1,215 |
| rxdig | read words retimed wrongly, DFE and deserialiser errors | 0, 0, 0 | 0, 0, 0 |
| rxdig | select hop (ps) | 108.9 | 127.8 |
| tx | pad edge fall, rise (ps) | 249, 254 | 248, 253 |
| tx | isolated zero, one (ps) | 468, 505 | 480, 488 |
| tx | bits missed on the lossless line | 0 of 56 | 0 of 56 |

At ss the tx bench gives edges of 241 and 261 ps (243 and 262 before), an isolated zero of 482 ps (484) and an isolated one of 390 ps (462), below the budget of 440 to 560 ps. This is a failure of the change. The node `upb` now drives the inputs of two select gates (24 um of gate against 12 um before), and the aoi21 that drives it, with two pmos in series on its rising edge, slows more on one edge than on the other. At ss the difference narrows an isolated one by 72 ps. The fix is to double the aoi21's devices (or to buffer `upb`), which adds load on the serialiser output, and the tx bench must then be run again at tt, ss and ff. It was found too late to run again, and it is on the pending list. ff was not run.

The bounce moved by 2.3 mV because the data node is now driven by two select gates, each of a stack of two, and `upb` carries both. The select hop grew by 19 ps because each resolve flop's high candidate now passes a pass gate, and the capture latch also drives the upper flop's input. The before figure of the select hop comes from the same resolve deck run on the netlists before the change, since the README does not print it. The hop was 167 ps at ss before the change, against one UI.

The upper serialiser is not gated. With `tx_upper` held low its data nodes stay still, and its clock inverters and clocked gates draw 40 fJ/bit from VDD at tt (a deck of the serialiser alone with ideal clocks through 50 ohm, 2026-12-22). Gating its full-rate clocks would need a NOR on each phase ahead of its inverters, which changes the lower tree's clock timing unless the lower tree takes the same gates, so it was left out. Its clock inputs also add one serialiser's load to ck1, ck1b and ck2, which the rxdig deck's gate loads now carry.

### Level mismatch

The tx bench drives a third `pod_driver` with `pam3_en` set through high, mid, low and high words of 4 ns, each input from a source behind 1 kohm. It is loaded as the width pin is (60 ohm to VDDQ and 200 fF), takes the corner's codes as the other pins do, and sits on its own VDDQ so that its steps and its mid current leave the other pins alone. The bench reads each level 1 ns before its word ends, checks it against its value 0.5 ns earlier (within 0.5% of VDDQ), and prints `level_mismatch` (the smaller eye over the mean of the two) with the three levels in VDDQ. The plan asks for at least 0.95.

| Corner | High, mid, low (VDDQ) | `level_mismatch` | Run |
|---|---|---|---|
| tt | 1.000, 0.734, 0.387 | 0.867 | tx bench, `signoff sim signoff/hazpod.toml tx --corner tt`, 2026-12-22 |
| ss | 1.000, 0.729, 0.391 | 0.890 | tx bench, `--corner ss`, 2026-12-22 |
| ff | 1.000, 0.740, 0.389 | 0.850 | operating point of the same driver at the bench's ff codes, 2026-12-22, the tx bench not run |

The mid level sits high because the legs are not linear. In the mid state each pull-down leg carries 0.88 V and each pull-up leg 0.32 V, while ZQ sets both at VDDQ/2. The nmos of a pull-down leg nears saturation and its resistance grows, and the pmos of a pull-up leg sits deep in its linear region and its resistance falls. The high level carries no current and the low level is close to its target, so the upper eye alone shrinks.

A larger share of rppd in every leg straightens both. Three sizings were tried on a DC deck of the legs alone (an operating point of every code at VDDQ/2, the code nearest 240 ohm taken as ZQ would take it, then the three levels with 3, 4 and 6 legs into 60 ohm), 2026-12-22:

| Attempt | rppd length, segment widths | tt | ss | ff | Codes pu, pd at tt, ss, ff |
|---|---|---|---|---|---|
| today | 2.9 um, 1x | 0.868 | 0.891 | 0.850 | 37, 35; 56, 56; 24, 24 |
| 1 | 3.5 um, 1.5x | 0.931 | | | 31, 28 at tt |
| 2 | 4.1 um, 2.2x | 0.971 | 0.991 | 0.951 | 30, 24; 63, 52; 16, 15 |
| 3 | 4.35 um, 3x | 0.989 | 0.996 | 0.975 | 28, 22; 63 (245 ohm), 63; 14, 13 |

Attempt 2 meets the ratio at every corner but leaves the pull-up at code 63 at ss, at its end stop, and attempt 3 cannot reach 240 ohm there. A fix needs a rppd share near attempt 2 with pull-up segments about 2.6 times wider and pull-down segments 2.2 times wider. That moves every leg's I-V curve, the ZQ codes and the slew table that follows the pd code, the pre-driver's gate drivers (which are sized for today's segment gates), the IBIS tables and the edge and bounce figures, so it was not committed. `level_mismatch` stays on the pending list with the figures of the tx bench.

### Leg-group timing

Each group keeps the segments it had in NRZ, so the lower group switches on steps 0 to 2 and the upper group on steps 3 to 5 (55 ps a step at tt). On a staircase of the six steps into 60 ohm, a low-to-mid step crosses 0.55 VDDQ about half a step after it starts, and a mid-to-high step crosses 0.85 VDDQ about 3.5 steps after it starts, because the pull-downs of the upper group let go on its last two steps. A high-to-low step crosses 0.85 VDDQ within the first step. The upper eye therefore carries about three steps (about 165 ps) of data-dependent edge spread, and the lower eye about two. No permutation of segments among the legs helps, because the four pull-up legs sit on segments 0 to 3 and each group's own legs must switch together. The remedy is a shorter stagger for each group in PAM3 (switched ramp capacitance in the segment delays), which belongs with the slew calibration of the bias and stagger part and was not built. This is on the pending list, and no transistor run of a PAM3 pattern has been made yet.

### Not built

The receiver's preamps and `cml2cmos` converters still run during writes. Powering them down needs `tx_en` in `rx_path` and a switch on each bias line, and the bias must settle again before the first read bit after a write. That could only be shown with the turnaround lane run (about 90 minutes a corner), which did not fit, so it stays on the pending list. No closed PAM3 eye had been reported by the link model when this was written, so the preamp's peaking mode was not built.

## Crossed corners: bounce, reset and pad edges

`make crossed` now runs the reset and bounce benches beside the other block benches at the four crossed corners. The bounce bench drives the codes that the ZQ step finds on each corner's own tables, listed below with the slew code that the fixed table gives from the pull-down code.

| Corner | `pu_code` | `pd_code` | `sr_code` |
|---|---|---|---|
| slow and cold | 50 | 48 | 2 |
| fast and hot at low supply | 31 | 36 | 1 |
| ss transistors, fast passives | 48 | 49 | 2 |
| ff transistors, slow passives | 28 | 28 | 0 |

### Reset bench at slow and cold

The reset deck found no operating point at slow and cold (`signoff sim crossed/hazpod-crossed.toml reset --corner slow_cold` of 2026-12-22). With the clock parked the dividers' and flops' dynamic nodes have no DC path, as in the rxdig and tx decks, so the deck now carries the same 1 Tohm shunt on every node. The same run then gives a spread of 37.4 ps between the pins' first `phy_clk` edges, at least 525.7 ps of setup and 412.4 ps of hold at the pins' flops and a latency of 8.89 ns (schematic transistors).

### Bounce at the crossed corners

The bounce row misses at two crossed corners in the `make crossed` run of 2026-12-22 (schematic transistors), each time in the 2 UI period:

| Corner | VSSQ (mV) | VDDQ (mV) | Decap (pF) |
|---|---|---|---|
| slow and cold | 126.2 | 123.3 | 1,336 |
| fast and hot at low supply | **163.0** | 164.5 | 1,094 |
| ss transistors, fast passives | 144.6 | 152.7 | 1,094 |
| ff transistors, slow passives | **201.4** | 218.3 | 1,336 |

At fast and hot every period from 2 to 8 UI reads 151 to 163 mV, so each edge's own current step sets the figure. Two decaps with a lower ESR near 1 GHz were run on copies of the project with the `sso` bench at that corner (2026-12-22):

1. A fifth branch of 304 pF behind 0.38 ohm, which lowers the die impedance at 1 GHz from 0.43 to 0.29 ohm (an ac run of the decap on the package at that corner), gave 160.4 mV.
2. Two such branches (1,641 pF, 0.21 ohm at 1 GHz) gave 159.2 mV, with VDDQ rising from 164.5 to 175.7 mV.

Neither was kept, because the bounce follows the pad edges far more than the decap. With the corner's own codes the tx bench's pad edges at fast and hot are 178 and 181 ps (a copy of the tx bench with `pu_code` 31 and `pd_code` 36, 2026-12-22), against 249 and 254 ps at tt.

The edges are set by the pre-driver's stagger, whose delay is a MIM ramp fed from an rppd bias into a diode, so it follows the product of rppd and MIM and the diode's threshold. The slew code follows the pull-down code, which sees the leg's rppd and transistor but not the MIM. The table gives the span from segment 0 to segment 5 on a development deck of the pre-driver alone (20 fF on each gate output, falling and rising data).

| Corner | `sr_code` 0 (ps) | `sr_code` 1 (ps) | `sr_code` 2 (ps) | Span on the ZQ step's code (ps) |
|---|---|---|---|---|
| tt | 406 | 280 | 187 | 280 |
| ss | | | 278 | 278 |
| ff | 282 | | | 282 |
| slow and cold | | | 301 | 301 |
| fast and hot at low supply | | 196 | | 196 |
| ss transistors, fast passives | | 286 | 214 | 214 |
| ff transistors, slow passives | 394 | 267 | | 394 |

Each step of the slew code changes the span by a factor of 1.4 to 1.5, while the passives alone move it by about a fifth, so no table from the pull-down code can hold the span at both fast-passive corners. The pull-down code at ff with slow passives (28) also lies two codes under the step to code 1.

A third attempt gave the slew bias a current of the diode's gate voltage over the rppd (a follower loop with a start-up device), so that the current falls with the threshold at ff and hot. On the development deck the span at fast and hot rose from 196 to 229 ps against 280 to 299 ps at tt, but slow and cold rose from 301 to 357 ps, and the rppd and MIM term stayed, so it was not kept and was not run on the bounce bench.

At ff with slow passives the 2 and 3 UI periods read 201.4 and 186.1 mV while the longer periods read 125 to 131 mV, although its stagger is the slowest of all corners. The cause has not been found. A span of about 390 ps leaves each segment's pull-down switching while the next bit's first segments already switch, so that case needs a run of its own before any fix is chosen.

### Pad edges at the crossed corners

The tx bench takes its codes from the supply, so at the crossed corners it still drives the ss codes at 1.14 V and the ff codes at 1.26 V, and its edge figures there mix the code with the corner. With each corner's own codes the development deck above predicts spans 30% short at fast and hot, 24% short with ss transistors and fast passives, and 41% long with ff transistors and slow passives.

A mend needs a slew calibration that sees the stagger's own MIM and rppd, which the pre-driver alone cannot give. It would need the following, outside the circuits of the pre-driver:

- a replica of the stagger's delay cells in `zq_cal`, on the same slew bias, timed against a period of the 1 GHz clock by a flop that reports one bit to the logic,
- a training step in `hazpod_train` that steps the slew code on that bit, after the ZQ steps and with its own time-out, in place of the table on the pull-down code,
- a slew code of 3 or 4 bits with binary-weighted bias branches in the pre-driver, so that a step moves the span by about 10% rather than 40 to 50%,
- the tx and bounce benches and the lane driving the slew code that this step finds.

### Crossed run of 2026-12-22

`make crossed CROSSED_JOBS=2` of 2026-12-22 on this branch's netlists (schematic transistors) gave the figures below. The turnaround was not run again on this branch, because the crossed run took the two cores until the end of the session, and the netlists that it simulates did not change here.

The tx bench at the two corners with crossed passives and the preamp bench at every crossed corner had not finished when these notes were written, so they carry no figure here. The tx edges at fast and hot at low supply come from the ss codes that the bench takes from the 1.14 V supply (sr 2), and the same corner's own codes give 178 and 181 ps, as above.

| Figure | slow and cold | fast, hot, low supply | ss, fast passives | ff, slow passives |
|---|---|---|---|---|
| VSSQ and VDDQ bounce (mV), limit 150 | 126.2, 123.3 | **163.0**, 164.5 | 144.6, 152.7 | **201.4**, 218.3 |
| Reset, spread of the pins' first `phy_clk` edges (ps) | 37.4 | 30.5 | 31.7 | 34.3 |
| Reset, least setup and hold at the pins' flops (ps) | 525.7, 412.4 | 709.8, 276.2 | 409.2, 444.5 | 726.6, 210.8 |
| Reset latency (ns) | 8.89 | 8.53 | 8.85 | 8.46 |
| Read delay range, settled (ps) | 980 | 542 | 696 | 725 |
| Largest and smallest delay step (ps) | 17.7, 10.9 | 10.0, 7.3 | 13.8, 9.2 | 12.7, 8.4 |
| Delay drift at the third edge after the clock starts (ps) | **13.7** | -0.7 | -0.9 | **1.6** |
| Slicer, 20 mV to 90% of its held output (ps) | 214 | 202 | 222 | 216 |
| Slicer's held swing (V) and tracking over held | 0.83, 1.18 | 0.80, 1.16 | 0.69, 1.30 | 1.04, 1.08 |
| Both-low gap of `rck` and `rckb` (ps) | -6.8 | -3.6 | -6.1 | -3.5 |
| Clock receiver's duty error (%) | 1.04 | 0.52 | 0.89 | 0.35 |
| DAC lowest and highest threshold (V) | 0.436, 1.140 | 0.436, 1.140 | 0.436, 1.140 | 0.482, 1.260 |
| Threshold error after trim, nominal sample (mV) | 4.7 | 3.9 | 3.6 | 5.1 |
| Pull-down and termination at VDDQ/2 (ohm) | 39.7, 59.4 | 40.0, 59.3 | 40.1, 59.5 | 40.2, 59.8 |
| Read words retimed wrongly, DFE and deserialiser errors | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Pad edge into the 45 ohm line, fall and rise (ps), on the supply's codes | 261, 275 | **123, 152** | not finished | not finished |
| Bits missed on the tx bench's lossless line | 0 of 56 | 0 of 56 | not finished | not finished |

## Link model: PAM3 and the statistical eye

The PAM3 read path (`model/pam3.py`) uses the NRZ read path's blocks with the DRAM sending three levels. The low and high levels are the NRZ ones from the pad-level run. The mid level comes from treating the pin's termination as a linear source found from those two levels, with the DRAM's mid state (80 ohm to each rail, 40 ohm to VDDQ/2) against it: 0.843, 0.802 and 0.886 V at tt, ss and ff (0.703 VDDQ at tt). An edge into the high state takes the shape of the NRZ rising edge (60 ohm source) and an edge into mid or low that of the falling edge (40 ohm), scaled to the change of level. The aggressors send their own 3b2s symbols. There is no DFE, so each path decides against its own threshold.

The nominal thresholds of 0.55 and 0.85 VDDQ fail at every delay code on this channel, because the smeared levels sit well above their settled values (at tt the low symbol lies between 0.57 and 0.71 V at the pad on PRBS7 symbols). The model bench therefore takes its PAM3 codes from the model's own tracked midpoints and passing window (`pam3_codes` in `lane/modelbench.py`), until the logic's PAM3 training replaces them.

### Statistical eye

The margin row now comes from `model/stateye.py`. It runs a chain over the symbols for every edge response in full (the 60 UI that the model keeps), so every data pattern counts with its probability. The chain follows 3b2s statistics in PAM3 (no low-low pair). Each aggressor runs its own chain on its own data, and its spread is convolved in. The preamp is taken as linear here: its pole and the slicer's aperture act on the edge responses, and each path's threshold includes the static transfer's own zero, with the noise referred to the input by the transfer's slope there. In NRZ each decision uses the path that its previous bit selects. The error ratio is averaged over the two clock phases, each moved by half the duty error, and then spread by the jitter.

The budget now holds these terms:

| Term | How it is found | tt |
|---|---|---|
| Random jitter | each clock stage's `.noise` over its slope, as before | 0.47 ps rms |
| Supply jitter | the read clock's closing edge moves by the measured sensitivity to `vdd_ck` (runs at ±1%), times 5 mV rms of supply noise, an assumed figure | 5.4 ps rms (1.08 ps/mV) |
| Duty error | odd decision (`rck` falling) after the even one (`rckb` falling), less one UI | −10.1 ps |
| Offset residue | half a DAC step at the trained thresholds, with the worse sign | 2.9 mV |

On the tt model file of `make model-cases` these terms take the NRZ 1e-12 opening from 0.79 UI (one PRBS7 period, the old bathtub) to 0.66 UI (random data with the old noise and jitter alone) and then to 0.56 UI. The eye's own tests check known answers on ideal edges (the noise's and jitter's reach, an aggressor's spread, the DFE's choice of path, the duty error's cost, both PAM3 eyes).

The long run now reads two blocks of 65,536 PRBS31 bits, each with the aggressors on their own seeded random data, with the nonlinear preamp bit by bit, so its coverage grows with its length. On the tt model file it read 65,528 bits without error, and 65,528 3b2s PAM3 symbols at the model's PAM3 codes with 136 symbol errors, which agrees with the PAM3 eye's error floor of about 1e-3.

### Preamp memory

The preamp's pole and delay now come from its own run between the read levels (the DRAM's low and high level through 25 ohm, against the nominal threshold, into its slicer and converter), fitted over both edges. The fit gives 63.2, 72.5 and 52.6 ps at tt, ss and ff against 62.5, 64.7 and 60.6 ps from the bench's small-signal bandwidth, with an rms error of 9 to 11 mV on a swing of 1.1 V. A second pole fitted to the same run at tt went to zero, and the output drifts by only 7 mV over 3 ns after an edge, so the block shows no slow memory that a second pole could carry. The lane at tt (`signoff sim ... lane --corner tt`, 2026-12-22) read the model's worse half-opening 13.6% and its width 8.7% from the transistors' (13.8 and 8.8% before), with the model's eye at 406.6 ps against 374.0 ps. The model's extra width is therefore not in the preamp block alone. It most likely lies in what the lane adds around it (the slicers' kickback when they clock, and the pad's swing on the preamp's common mode), which no block run holds yet, so this part of the review finding stays open.

### PAM3 eye closed

With the stated noise and jitter both PAM3 eyes are closed at 1e-12 at the preamp output. The channel's post-cursors, which the DFE cancels in NRZ, leave an error floor of about 1e-3 on random 3b2s data. A preamp peaking mode is therefore needed before any transistor PAM3 run, as the plan foresees. It is circuit work and has not been started.

The model bench now printed 724, 751 and 739 CPU s at tt, ss and ff (`signoff sim ... model --corner tt,ss,ff -j 3`, 2026-12-22, on a loaded machine), against 503 s at tt for the bench before these changes on the same day. The clock's three edge runs, the statistical eyes (about 20 s NRZ and 40 s PAM3) and the long runs (about 16 s) make up most of the increase, so the bench is over its budget of 2 to 6 minutes a corner. The edge runs are the first cut, since one deck could step the supply within a single transient.

With the preamp's output wire loads at 50 fF instead of 5 fF on a patched copy (`signoff sim ... model --corner tt`, 2026-12-22), the step fit gives a pole of 181 ps, the logic still trains (delay code 31), the long run reads 0 errors in 131,056 bits and the 1e-12 opening falls from 0.557 to 0.458 UI. The margin row moves by 0.10 UI but stays above its stretch figure of 0.25 UI, and no gating row catches the 50 fF slip, so the planted fault stays at 100 fF.

## Channel logic: PAM3

The PAM3 logic described here was built and run on the logic bench, but it is not in `rtl/` yet, because its flow misses the slow setup row that the NRZ logic meets (item 6). Until it closes, the lane's PAM3 codes come from the model's midpoints and passing window, and the logic's PAM3 mode is on the pending list.

The MODE register's `pam3_en` bit switches every pin and the logic to PAM3 between bursts. Each DQ pin then takes 24 bits a word clock, `wr_data` as bits 0 to 15 and the new `wr_ext` as bits 16 to 23, and returns them on `rd_data` and `rd_ext`. The NRZ ports keep their widths and layout, so NRZ users see no change. The transmit gear carries 12 bits a `phy_clk` edge, four 3b2s pairs that each pin's encoder turns into eight `lower` bits on `tx_data` and eight `upper` bits on `tx_upper`. A second receive gear with the pin's own slip brings `rx_upper` into the word domain, and a decoder of eight pairs a pin takes the place of the DBI decoder. DBI-DC is bypassed in PAM3, and the DBI pins idle on high symbols unless the generator is selected on them. The PRBS generator and checker run on 24 decoded bits a word, and the checker adds one error for each invalid pair of the checked pin. INVALID counts the checked pin's invalid pairs outside training.

The symbol pairs must start on even UIs of the word, which the slip provides. PAM3 training therefore follows an NRZ training and keeps its slip. The delay sweep counts both eyes, and of the eyes over the 64 codes it sees only those that sample the same UI parity as the NRZ code, because at the others every pair is split. The window rule is that of NRZ. The threshold step tracks, on each high path (0 and 2), the high and then the mid level on its upper decisions, and on each low path (1 and 3) the mid and then the low level on its lower decisions, with the checker running free. Each step starts from the codes in VTH_PAM3.

The following failures were found on the logic bench (runs of 2026-12-22, RTL in Icarus against the link model files in `tests/cases`; the runs before e34e396 built the PAM3 path from the NRZ read path and the termination's mid level, as the characterisation does, and later runs read the files' own PAM3 section).

1. At tt the delay step's window on pin 0 was 9 codes where the model passes 8. Eight words a code hold 128 symbols, half of the 254-symbol period of PRBS7 in 3b2s, so the error at code 31 fell outside the count. In PAM3 each code is now counted over 16 words. The window then equals the model's 8 codes, and a pin's sweep takes 512 words more than in NRZ.
2. The threshold step timed out on pin 1 in the first bench run. The delay step had failed on pin 0, so pins 1 to 17 kept their NRZ thresholds and the checker never locked. The case now sets every pin's thresholds to the start codes, as a finished delay step leaves them. The RTL was not changed.
3. The PAM3 delay step fails at every corner because the model's PAM3 eye is narrower than a quarter UI. At the model's midpoint thresholds (87 and 52, 53 for the low paths at ss) the pair-aligned window is 8, 6 and 11 codes at tt, ss and ff against 10.5, 9.5 and 13 codes. The logic finds the same window as the model, so the rule was left as it is, and the row stays on the pending list. The nominal 0.85 and 0.55 VDDQ (codes 96 and 34, the reset value of VTH_PAM3) pass no code on this channel, so the start codes come from the model.
4. The mapped logic grew from 11,296 to 19,323 cells (`make synth`), about 3,800 flops, and to 19,684 with the read registers of item 5. The upper receive gears with their slip and whole-word delay are the largest part.
5. The first flow run of the PAM3 logic (flow bench, 2026-12-22, stopped after clock tree synthesis) left a setup slack of -0.477 ns at the slow corner after the post-CTS repair, on `rd_data`. The decoder's output had been selected against the DBI decoder's by a mux at the port, which put one more gate on the NRZ read path from `pair_q` through the slip and DBI-DC, a path that had closed at +0.06 ns. The decoded word is now registered a pin, and the receive gear's last mux takes it in PAM3 where it took the whole-word delay, so the NRZ read path has its old depth, and the decoder's path ends at a word-clock flop instead of the port's 0.8 ns budget. PAM3 read data come one word clock later than NRZ read data. The registers added 384 flops.
6. The second flow run (flow bench on fa423dc, 2026-12-22) cleared `rd_data` but left -0.493 ns of setup slack at the slow corner after the post-CTS repair, with 189 endpoints failing, the worst on `check_upper_q`. That register takes the selected pin's upper word from `pair_q` through the slip and the 18-way pin select, the same half-period path as `check_word_q`, which had closed in the smaller NRZ logic. The likely fix is to take both checker words one word later from registered stages of the gears and to lengthen the delay sweep's settling by one word to match. It has not been built or run, so the slow setup row stays open on the pending list.

With the delay code set at the centre of the model's window (27 at tt on the files' PAM3 section, logic bench on e34e396), the threshold step lands every pin's four thresholds within 1 LSB of the model's midpoints: (87, 53, 88, 52) against (87, 52, 87, 52) on pin 0. The planted fault `pam3_pair_swapped` sends each pair in swapped order, and on a patched copy the logic bench ends with `failures = 5` of 28 cases, every PAM3 case failing and every NRZ case passing.

The logic bench ran 28 cases with no failure in 220 s of wall time and 331 CPU s (signoff sim logic on e34e396, 2026-12-22, beside a flow run), against 122 s and 193 CPU s for the 23 NRZ cases before. Most of the growth is `pam3_training_tt` (about 100 to 117 s), whose threshold step adapts 18 pins over 32,500 word clocks with the model deciding every pin's bytes. The bench's run time was therefore not kept near its former value.

The PAM3 logic was brought onto the PAM3 circuits' netlists on its own branch and its flow run again (2026-12-23). The checker now takes the selected pin's symbol pairs before the slip, registers that pin's slip beside them and registers its error bits, so ERRORS and INVALID count one word late and the stuck-low cases wait five words. Taking the checker's words a whole word later, as first proposed, moved the PAM3 low threshold two codes from the model's and was dropped. The logic bench passes all 28 cases, the encoder slip fails exactly the five PAM3 cases, and Yosys maps 19,319 cells. The checker and sequencer paths now have at least +0.12 ns after clock-tree synthesis, but 42 endpoints on the write path, from `wr_data` through the DBI encoder, the pin select and the PAM3 mode mux to `tx_data`, miss by up to 0.138 ns there and 0.353 ns after global routing, and detailed routing began with 12,164 violations and was stopped in its second pass. Moving the mode mux off that path is the next attempt.

## Preamp peaking mode

The peaking mode described here was designed and run on the preamp bench, but it is not in `circuits/preamp.sp` yet, because it adds 11 ps to the NRZ pad-to-latch delay and neither the lane nor the link model has run with it. It is on the pending list.

In PAM3 the DFE stops, so the channel's first post-cursor reaches the slicers. The preamp therefore gains a peaking mode, set by its new input `peak` (CMOS level on VDD, high for peaking), which is placed after `outn` and before the supplies. Each input pair now has two half tails, one for each side, and the sources of each pair are joined by an rppd resistor and a cap_cmim capacitor, so the degeneration carries no bias current and the input range is kept. In NRZ (`peak` low) a transmission gate across each pair's sources shorts the degeneration. Every instance outside the preamp bench ties `peak` to ground, and `rx_path` must drive it from `pam3_en` when the PAM3 mode is wired in.

| Part | n pair | p pair |
|---|---|---|
| Degeneration resistor | rppd 1u x 18u, about 4.7 kohm | rppd 1u x 24u, about 6.2 kohm |
| Degeneration capacitor | cap_cmim 8u x 8u, 96 fF | cap_cmim 6u x 6u, 54 fF |
| Source switch | nmos 64u, pmos 128u | nmos 16u, pmos 96u |

The first sizing (rppd 10u and 6u long, switches of 8u) was tried on a scratch ac sweep at tt. The switches' on resistance cost 7% of the NRZ gain at 0.84 V and 26% at 1.26 V, where the n pair's sources sit near 0.8 V and neither switch device is well on, and the peaking was only 2 to 4 dB. The switches were widened to the table's sizes, which brought the NRZ gain within 1% at 0.84 V and 3.3% at 1.26 V, and the resistors were lengthened for more peaking.

The NRZ delay is the open part. The wide switches add their channel capacitance to the common source node, which must follow the input through the half tails' current on a 200 mV step, so the pad to latch delay grew from 50 ps to 66.4 ps at tt. A second sizing with narrower switches (nmos 24u and pmos 48u on the n pair, nmos 8u and pmos 48u on the p pair) gave 59.9 ps but cost 8% of the smallest gain over the range (2.276), so the wide switches were kept. In the third attempt each switch gate is fed through an rppd of about 20 kohm, so the gate follows the tail node on a step and the channel capacitance is no longer charged. This brought the delay to 60.9 ps at tt with the gain and peaking unchanged, still 22% over the former delay. A design that leaves the NRZ common source node unchanged, for example a separate degenerated pair enabled in place of the NRZ pair, has not been tried. The lane and link model have not been run again on the new preamp, so the NRZ rows that rest on its delay are not yet confirmed.

The preamp bench, run with `signoff sim signoff/hazpod.toml preamp --corner C` on 2026-12-22 (schematic), gives these NRZ figures before the change and with the final design.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| gain | 2.724 | 2.695 | 2.610 | 2.577 | 2.950 | 2.923 |
| bw_ghz | 2.547 | 2.543 | 2.462 | 2.454 | 2.627 | 2.623 |
| gain_min_over_range | 2.483 | 2.402 | 2.137 | 2.062 | 2.567 | 2.516 |
| bw_min_over_range_ghz | 2.444 | 2.441 | 2.324 | 2.321 | 2.623 | 2.620 |
| pad_to_latch_ps | 50.0 | 60.9 | 51.2 | 65.0 | 50.6 | 56.5 |
| supply_ua | 216.2 | 216.2 | 207.8 | 207.8 | 242.0 | 242.0 |

The same runs give these peaking figures. The thresholds are 0.7 VDDQ and the PAM3 thresholds 0.55 and 0.85 VDDQ.

| Figure | 0.55 VDDQ | 0.7 VDDQ | 0.85 VDDQ |
|---|---|---|---|
| Low-frequency gain, tt | 1.616 | 0.987 | 0.763 |
| Gain at 1 GHz, tt | 2.594 | 1.863 | 1.726 |
| Peaking (dB), tt / ss / ff | 4.2 / 3.7 / 4.8 | 5.7 / 6.0 / 4.5 | 7.4 / 7.5 / 7.1 |
| Peak (GHz), tt / ss / ff | 1.26 / 1.06 / 1.50 | 1.26 / 1.19 / 1.41 | 1.41 / 1.26 / 1.59 |

The peaking rises with the threshold because the n pair's transconductance, and with it the degeneration factor, grows as the pairs hand over. It stays within 4 to 6 dB at the nominal threshold at every corner, and reaches about 7.4 dB at 0.85 VDDQ.

The gain of the peaking mode was tried in the link model at tt, on a scratch script that is not part of the project. The pad's edge responses and the aggressors' were passed through a lead of unit dc gain whose zero and pole give the bench's ratio of peaking to NRZ gain at dc and at 1 GHz (zero 307 MHz and pole 987 MHz at 0.85 VDDQ, zero 457 MHz and pole 1020 MHz at 0.55 VDDQ), before the model's own preamp pole. The noise at the preamp output was kept at 1.24 mV rms and referred to the pad through the lower gain of the peaking mode. The lead was fitted on the bench figures from before the gate resistors, which they changed by under 0.1%. Each eye comes from the lead of its own threshold, with the thresholds and delay code trained again by `midpoints` and `passing_codes` on PRBS7 symbols and `model.stateye.pam3_eyes` at 0.47 ps rms jitter.

| Eye at tt (model) | Without peaking | With peaking |
|---|---|---|
| Upper, height at 1e-12 | closed | 91 mV, 0.63 UI |
| Upper, error ratio at the trained instant | 9.7e-4 | below 1e-200 |
| Lower, height at 1e-12 | closed | 86 mV, 0.57 UI |
| Lower, error ratio at the trained instant | 1.2e-3 | below 1e-200 |

The same script was run on the ss and ff model files, with the leads fitted on those corners' bench figures and 1.39 and 1.15 mV rms of noise. Its training found no passing delay code without peaking at ss and ff, so only the eyes with peaking are given.

| Eye with peaking (model) | ss | ff |
|---|---|---|
| Upper, height and margin at 1e-12 | 145 mV, 0.57 UI | 155 mV, 0.62 UI |
| Lower, height and margin at 1e-12 | 82 mV, 0.51 UI | 140 mV, 0.59 UI |

The lead is a fit to the bench's figures, not the full ac response, and the model's static transfer was kept at its NRZ shape, so the degeneration's wider linear range is not in it. No transistor PAM3 read has been run.

### Peaking mode in the read path, kept apart

The peaking mode was then wired into `rx_path` (every preamp's `peak` from `pam3_en`) and into the link model (in PAM3 only, a lead of unit dc gain ahead of the peaking preamp's static transfers, fitted at each PAM3 threshold to a transistor step through the three levels). With the source switches, the lane at tt read 0 PAM3 errors in 130 symbols (upper and lower eyes of 213.2 and 237.9 mV at the preamp outputs) and the model bench read 0 PAM3 symbol errors in 131,056 at tt, ss and ff. The NRZ model and AMI eye heights, however, fell to 27.8% from the transistors at tt against 13.6% before, so a row that was met would have been lost. On a full-swing step the two half tails part by up to about 0.35 V, the switches stop shorting them, and the preamp overshoots (530 mV 0.5 ns after the rising edge against 456 mV before) and settles over nanoseconds, which the one-pole model cannot carry. Wider switches made it worse (568 mV).

A separate degenerated pair (n 7u, p 6u with half tails) steered in place of the unchanged NRZ pair brought the NRZ step back within 2 mV of the preamp before the peaking mode. With 150 fF on the NRZ tail gates the lane's read deck found no operating point at tt, and without them the lane at tt read 2 errors in 154 NRZ bits and 17 in 130 PAM3 symbols, because the idle pair loads the outputs (NRZ bandwidth 2.10 against 2.55 GHz). Both versions stay on their own branch, and the receiver keeps the preamp without the peaking mode (lane and model runs of 2026-12-23, schematic).

## Preamp pole fit and the IBIS file in the CI run

The clean-clone CI run of 2026-12-22 on 3b245f4 stopped its ff lane and ff model in the preamp's pole fit. The simplex search started from a fixed 60 ps and 0 ps, and on the ff step run it wandered between shallow local minima of the error until it ran out of evaluations. The fit now starts the simplex from the best point of a coarse grid (5 to 300 ps of pole, -100 to 150 ps of delay, 5 ps steps) and takes the better of the two. At ff it then finds a pole of 52.9 ps and a delay of 12.2 ps with 11.3 mV rms of error (`signoff sim signoff/hazpod.toml model --corner ff`, 2026-12-22), and `tests/test_characterise.py` recovers a known pole and delay and fails on a garbled output.

The same run read `ibis_tables` at 48 to 71%, because the IBIS file had been written on the pin before the PAM3 leg groups changed the pre-driver's timing and supply current. `make ibis` wrote it again on the merged netlists, and the `ibis` bench then reads 0.00067% at tt.

## PAM3 write equalisation on the estimate

The write estimate lets you try a change to the PAM3 write drive before any transistor run of the lane. The `pam3write` bench (`make pam3write`, outside CI like `fit`) finds the ZQ codes on the corner's own tables and runs the pin's `pod_driver` with `pam3_en` set through the channel into the DRAM end. The driver steps through mid, low, high, mid, high, low and mid, each held for 24 ns, so that each of the six transitions occurs once. The pad carries the receiver's idle front as in the lane's write run, the aggressors sit high, and the pre-driver's inputs are 50 ps edges behind 1 kohm. `model/pam3write.py` takes each transition's response at the DRAM end as its departure from the level it leaves and superposes the responses over any symbol stream. The bench folds the lane's burst as the lane does and measures both eyes at 0.55 and 0.85 VDDQ.

For the search, the mean of the six normalised responses serves as a linear step. A linear program then finds the best table of driver levels, where each level lies between the driver's own low and high levels at the DRAM end. The table is indexed either by the current symbol alone, which places the three levels, or by the current and the previous symbol, which covers every one-symbol post tap whatever its legs and weights. The margin is the smallest distance of any symbol beyond either fixed threshold over one period of 3b2s PRBS7, at the best phase. A table needs no circuit, so its margin is an upper bound for every post tap of whole legs and every mid placement. Steps of 20 ps stall ngspice at the edge where both groups switch together at most slew codes, and such a run is repeated with 10 ps steps.

### Estimate against the lane

| Eye at 0.55 and 0.85 VDDQ (mV) | tt | ss | ff |
|---|---|---|---|
| Lower eye, lane and estimate | -99.3, -103.7 | -103.4, -95.3 | -85.3, -101.6 |
| Upper eye, lane and estimate | -32.4, -12.8 | -57.1, -20.9 | -41.0, -19.8 |

The lane figures are from the lane runs of 2026-12-22 named in the PAM3 lane section, and the estimate figures are from `signoff sim signoff/hazpod.toml pam3write --corner tt`, `--corner ss` and `--corner ff` of 2026-12-23 (schematic, at the calibrated slew codes 1, 2 and 0). The lower eye agrees within 4%, 8% and 19% at tt, ss and ff, but the upper eye does not agree to within 20%. Across the whole tt burst, the lane's DRAM-end levels lie about 12 mV below the estimate (15 mV at the burst's start and 7 mV at its end, 9.5, 10.8 and 15.6 mV for low, mid and high symbols), while the spread after the offset is removed is 7 mV rms. The upper eye's worst symbol is a high, so the offset alone accounts for the gap. Three causes were ruled out. Giving the estimate the lane's NRZ stream and idle word before the burst moved the offset by 0.3 mV. A scratch run of the same deck with the victim held at mid and the aggressors driven with the lane's patterns moved the DRAM end by at most 6 mV, with a mean within 0.3 mV of zero in every 10 ns. The lane's serialiser widens the lower bit's ones by 21 ps (`ser_out` in the tt run), which would raise the lane's levels, not lower them. The cause is not known, so the estimate is optimistic by about 12 mV on the upper eye. The conclusion below does not depend on it.

### Attempts

| Change at tt (estimate) | Lane's burst, lower and upper eye (mV) | Margin on PRBS7 (mV) |
|---|---|---|
| None (slew code 1, cursor 0.563) | -103.7, -12.8 | -93.8 |
| Post tap of one segment's legs (1/6 of the swing) | | -63.2 |
| Post tap of two segments' legs (1/3 of the swing) | | -82.7 |
| Best placement of the three levels | | -75.7 (0.402, 0.690, 0.970 VDDQ) |
| Best one-symbol post tap, any weights | | -40.8 |
| Slew code 0 (cursor 0.527), best post tap | -125.1, -28.0 | -119.4, best -57.6 |
| Slew code 2 (cursor 0.586), best post tap | -90.2, -6.7 | -79.0, best -32.1 |
| Slew code 3 (cursor 0.591), best post tap | -88.3, -6.0 | -76.8, best -31.3 |

The post taps of whole legs drive the mirror of the previous symbol (low after high, high after low, mid after mid) with the given share of the legs. The cursor is the pulse's largest sample at the best phase, as a fraction of a step. At ss (slew code 2 calibrated) the best one-symbol post tap leaves -40.8 mV at slew code 2 and -39.3 mV at slew code 3, and the post taps of one and two segments leave -61.2 and -77.2 mV. At ff (slew code 0 calibrated) the best one-symbol post tap leaves -40.1 mV at slew code 0 and -23.9 mV at slew code 3, where the cursor is 0.602. The stagger of each leg group moves with the slew code, and slew code 3 is the shortest stagger that the pre-driver has. It gains 9 mV on the best post tap over slew code 1.

No change opens both eyes. At the DRAM end the channel leaves a cursor of 0.56 to 0.60 of a step. With the levels held between the driver's own low and high, a one-symbol table then cannot put the lows below 0.55 VDDQ and the highs above 0.85 VDDQ with the mids between them. A scratch scaling of the slew code 3 step at tt, which shrinks every UI except the cursor's, puts the best one-symbol post tap at zero margin for a cursor of about 0.67 and at +19 mV for 0.71. That is about 30% less inter-symbol interference than any slew code leaves. An equaliser with two post taps gained only 4 mV over one post tap on a linear fit to the lane's own tt burst (-27 against -32 mV). The transistor work was therefore not built, and the lane was not run.

### What the write needs

Both eyes could be opened at the DRAM's fixed thresholds by a channel with less loss or by a stronger drive on each transition than the legs' DC levels allow, and neither is a small change. The DRAM end could instead train its thresholds on its own levels, as the pin's reader does, which the plan's fixed 0.55 and 0.85 VDDQ exclude. The estimate should be checked against the lane again once the upper eye's 12 mV offset is understood.

## PAM3 read thresholds against the pin

The lane's PAM3 read took its codes from the model, and the transistors' upper eye at the preamp outputs was closed on them at every corner (3, 3 and 2 errors in 130 symbols in the clean-clone CI run of 2026-12-22). The model took the pad's mid level from a linear termination fitted to the low and high levels, which was expected to put the upper threshold two to three codes low.

### Mid level from an operating point

`blocks.pad_levels` now reads all three DRAM read states in one operating point (data high and upper low for mid), and the model's PAM3 path and the lane's PAM3 codes take that mid level. At tt the pad's mid level is 0.854 V, where the linear termination gave 0.843 V, and the model's codes moved from (87, 52, 87, 52) to (88, 53, 88, 53) at delay code 27. The lane then read 1 error in 130 symbols with the upper eye at the preamp outputs closed by 23.2 mV (`signoff sim signoff/hazpod.toml lane --corner tt --out build/signoff/pam3read_lane`, 2026-12-23). The deck costs 8.0 to 8.3 CPU s against 4.8 to 6.5 s with two states (reruns of the tt deck on a loaded machine), so each of the lane and model benches takes about 2 to 3 CPU s more a corner.

The same run's pad waveform was compared with the model's pad, symbol by symbol over the 130 compared symbols, on a scratch script that is not part of the project. At the transistors' best phase for the upper eye (925 ps after launch), the mean departure of each of the nine transitions is within -6.9 to +2.7 mV, and the middle of the upper gap between the mid and high symbols sits at 0.965 V on transistors and 0.968 V on the model. With the linear mid level the departures were -4.0 to +6.1 mV and the middle 0.963 V. The model's pad therefore already followed the pin to a few millivolts, and no per-transition response was added.

### Cause: the DAC does not settle in the burst

At the preamp outputs the same comparison showed the transistors' outputs offset from the model's by about +80 mV on the upper paths (0 and 2) and about -45 mV on the lower paths (1 and 3), shrinking only slowly over the burst (from +83 to +57 mV and from -57 to -31 mV in blocks of 16 symbols). The offsets follow the code steps at the mode change. The upper paths step from the NRZ code 77 to 88 and the lower paths from 57 to 53, and each DAC output is an R-2R ladder of about 100 kohm into its 3 pF filter, a time constant near 300 ns. The burst's first compared symbol comes 8 ns after the step.

A scratch deck of the DAC alone at tt, its code bits stepped from (77, 57) to (88, 53) through 1 kohm, gave these outputs.

| Time after the code step | 0 | 8 ns | 40 ns | 80 ns | 300 ns | 600 ns | 2 us |
|---|---|---|---|---|---|---|---|
| Upper path `v0` (V) | 0.9104 | 0.9115 | 0.9178 | 0.9247 | 0.9499 | 0.9651 | 0.9743 |
| Lower path `v1` (V) | 0.7950 | 0.7949 | 0.7928 | 0.7903 | 0.7812 | 0.7758 | 0.7724 |

Over the compared symbols the upper threshold is therefore about 8 to 11 codes below code 88, and the lower threshold 3 to 4 codes above code 53. With the model's thresholds set near those voltages (codes 79 and 57), the model's preamp outputs follow the transistors' within about 15 mV over the compared symbols, which confirms the cause.

A scratch run of the pad front (termination, pad, DAC, the four preamps and slicers, channel and DRAM) sent the same 154 symbols with the DAC held at the model's codes from the start, so that it had settled (183 CPU s at tt). Its eyes at the preamp outputs agree with the model's within 20%.

| Eye at the preamp outputs, DAC settled, tt | Transistors | Model | Difference |
|---|---|---|---|
| Upper, height (mV) | 164.4 | 145.9 | 11.3% |
| Upper, width (ps) | 92.1 | 88.3 | 4.2% |
| Upper, halves (mV) | 43.6, 120.8 | 42.3, 103.6 | |
| Lower, height (mV) | 220.2 | 244.2 | 10.9% |
| Lower, width (ps) | 203.7 | 192.3 | 5.6% |
| Eye centres, upper and lower (ps from launch) | 266.9, 250.0 | 272.3, 257.5 | |

The ss and ff lane runs (`signoff sim signoff/hazpod.toml lane --corner ss` and `--corner ff`, each with its own `--out`, 2026-12-23) give the same picture. NRZ read and write pass with no error at all three corners.

| Lane figure, mid level from the operating point | tt | ss | ff |
|---|---|---|---|
| Pad mid level, operating point and linear termination (V) | 0.854, 0.843 | 0.810, 0.802 | 0.901, 0.886 |
| Delay code and thresholds from the model | 27; 88, 53, 88, 53 | 3; 88, 54, 88, 53 | 53; 88, 53, 88, 53 |
| PAM3 read errors in 130 symbols | 1 | 3 | 2 |
| Upper eye at the preamp outputs, transistors and model (mV, ps) | -23.2, 0 and 145.9, 88.3 | -21.7, 0 and 128.9, 79.5 | -39.8, 0 and 159.8, 101.4 |
| Lower eye at the preamp outputs, transistors and model (mV, ps) | 245.1, 84.3 and 244.2, 192.3 | 209.1, 63.8 and 194.3, 154.7 | 287.0, 81.0 and 284.5, 210.1 |
| Read and write run CPU (s) | 1,020, 715 | 846, 601 | 1,197, 848 |
| `pad_levels` deck CPU (s) | 7.5 | 8.6 | 12.9 |

The model's codes therefore sit where the model places them in the transistors' eyes once the DAC has settled. The lane's read rows still fail, because its burst is read on thresholds that are still moving. Two remedies are possible, and neither was built here. The DAC could gain a fast-settling mode that bypasses its filter for a few nanoseconds after a code change, or the interface could specify a mode-change time of about 1 us (three time constants leave about half a code of an 11-code step), which the lane cannot run on the whole pin within its CPU budget. The pending rows carry the new figures.
