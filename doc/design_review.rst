Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second time by reading the plan and the specification. Each finding below was worked by hand from a concrete failing case. The table gives the fix and the test or run that covers it now. A finding whose part is not built yet says so, and its cover stays on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With one pull-up replica on the ZQ pad, the pull-down leg sits in parallel with the 240 ohm reference, so the node reaches only VDDQ/3 at the target and the pull-down step times out or stops at its weakest code.
     - serious
     - A second pull-up replica and the pull-down replica share an internal node, and a transmission-gate select lets one comparator serve both steps (``zq_cal``, ``zq_comp``).
     - ``zq`` bench at tt, ss and ff on the codes that the logic finds on the ZQ block's own tables, with ``toggle_misses`` checking on transistors that the comparator toggles at both codes. The logic bench's cases ``zq_tt``, ``zq_ss`` and ``zq_ff``, where the pull-down step must end done on the replica node. The planted fault ``zq_replica_on_pad`` wires the pull-down replica to the pad, so the logic's pull-down search ends in fail at code 63 and the ``zq`` bench reads the pull-down at 30.7, 37.9 and 26.6 ohm at tt, ss and ff (the fault run of the clean-clone CI run of 2026-12-21), outside the row at tt and ff. The planted fault ``zq_timeout_restarted`` restarts the ZQ time-out at every decision, and the logic bench's ``missing_resistor`` case then counts no time-out.
   * - F2
     - Eight zeros switching with 150 ps edges at ff bounce VSSQ by about 158 mV peak to peak through 0.125 nH, and 150 pF of decap resonates with the package near a DBI-permitted pattern's fundamental.
     - serious
     - Pad edges of 230 to 280 ps set by ``sr_code``, pull-down legs fired one after another in six staggered segments, at least 1 nF of decap damped to Q under 1.5.
     - ``sso`` bench at tt, ss and ff: eight transistor drivers with their pre-drivers on the shared package and the ``decap`` block (1,215, 1,337 and 1,094 pF), switching together in DBI-permitted periods of 2 to 8 UI and stepping ``tx_en`` and the codes at once. The worst VSSQ bounce is 134.4, 134.5 and 146.0 mV peak to peak in the clean-clone CI run of 2026-12-22, in the 2 UI period at every corner (``vssq_bounce``). At two crossed corners it reaches 163.0 and 201.4 mV (L1). ``tests/test_sso.py`` tests the bench's peak-to-peak measurement, its choice of the worst case in both orders and its reading of garbled runs.
   * - F3
     - A DAC span of 0.476 to 0.965 VDDQ meets the span rows by 0.1 mV, and the 0-after-0 level lies below its floor.
     - serious
     - DAC span 0.38 to 1.00 VDDQ, preamp input range 0.40 to 1.26 V, a level at an end stop is a fail.
     - ``dac`` bench span figures and the ``preamp`` bench at 0.43 V input at ss. The logic bench's case ``dac_end_stop`` raises the model's DAC by 19 codes, so the low paths' lower level lies below code 0, and the threshold step must end in fail.
   * - F4
     - 9 ps delay steps with a 1.6 spread give 474 ps of range at ff, and a current-starved line with bcs MIM at 1.14 V gives 485 ps.
     - serious
     - 11 ps typical step, mean step 9 to 14 ps at every corner, at most 0.4 LSB of DNL at the thermometer joins.
     - ``delay`` bench at tt, ss and ff on settled delays (range 750, 831 and 605 ps, mean step 11.9, 13.2 and 9.6 ps), and ``make crossed`` at the four crossed corners, where the range is 542 to 980 ps and the largest step 17.8 ps (2026-12-21).
   * - F5
     - A DFE decision captured on the opposite phase has 500 ps, but the slicer, level converter, mux and setup need about 670 ps at ss.
     - serious
     - Each phase captures its candidates on its own next edge, and the select hop is one flop-to-mux-to-flop in one UI.
     - ``slicer`` bench prints ``clk_to_q_20mv_ps`` (141 ps at ss after a full-swing bit), ``rxdig`` prints ``select_hop_ps`` (167 ps at ss), and the ``lane`` read run at ss compares 141 bits with no error.
   * - F6
     - The model knows the delay per code but not the clock path's latency nor the pad-to-latch delay, so a code centred on the model samples 150 to 300 ps late on transistors.
     - serious
     - The model takes ``ck_p`` to the master's closing edge at the codes with the slicers as load, the preamp's delay from the preamp bench and the slicer's sampling instant from its own decision runs, and samples at their sum.
     - ``lane`` prints the code that the logic trains on the model (``model_delay_code``) beside ``best_delay_code`` on transistors: 24 and 20 at tt, 39 and 35 at ss, 49 and 44 at ff in the clean-clone CI run of 2026-12-21 with the extracted slicer, with the read PRBS rows met at every corner. ``make codescan`` runs the codes on transistors around the chosen one (error-free from 4 to 34 at tt).
   * - F7
     - A self-synchronising PRBS7 checker passes an all-zero stream at every code, so training picks code 31 and reports done.
     - serious
     - A run of seven zeros counts as errors, and a sweep that passes at every code is a fail.
     - The logic bench's cases ``silent_dram`` (pad at the termination level) and ``stuck_low_line`` (pad at 0 V), where the delay step must end in fail or time-out, ``delay_fails`` (all-ones, all-zero and always-clean streams on the digital bench) and ``prbs_checker`` (320 errors for 20 stuck-low words).
   * - F8
     - During adaptation the tracking slicer misdecides half its bits, so a self-synchronising checker's expected bits are about 12% wrong.
     - minor
     - After lock the checker runs free from a seed.
     - The logic bench's case ``whole_training_tt``: every threshold of every pin lands within 1 LSB of the midpoints that the model gives at the trained delay code.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Read training on PRBS7 sets no bit slip, so two pins of a byte can capture bits one UI apart while both pass, and DBI bits invert the wrong UI.
     - serious
     - A last training step with a time-out steps each pin's slip until a marked pattern matches on all nine wires of a byte, 32 UI long since T7.
     - The logic bench's cases ``pins_one_ui_apart`` (alternate pins and a DBI pin one UI late, every pin then reads its marked word and neighbouring slips differ by one) and ``gears_slip`` (a digital loopback with per-pin delays of 0 to 17 UI, written and read back on every pin after the slip step). Skew of a whole word or more is left to the controller.
   * - R2
     - ``sr_code`` set from the simulation corner leaves a fast, cold die on the slow code, with edges near 130 ps and about 185 mV of bounce.
     - serious
     - ``sr_code`` is derived from the calibrated pull-down code by a fixed table, since the ZQ code tracks the die's speed.
     - The lane and the ``sso`` bench take their slew code from their own ZQ search through that table.
   * - R3
     - ``div_rst`` from the word clock is sampled by each pin's 1 GHz divider without retiming, so pins can leave reset on different edges and write 2 UI apart.
     - serious
     - Retime ``div_rst`` to the 1 GHz clock once per channel and distribute it with that clock, with setup and hold checked at every pin's divider.
     - The ``reset`` bench (``signoff sim signoff/hazpod.toml reset --corner tt,ss,ff`` of 2026-12-22): the channel's ``reset_retimer`` and 18 pins at a 60 um pitch on wire estimates of the clock pair and the reset line, with ``div_rst`` released midway in the ck1 period, at the retimer's decision instant and at the instant where flops inside the pins would decide. Every pin's first ``phy_clk`` edge lies within 34.6, 31.7 and 34.3 ps of the others at tt, ss and ff (one period off would give about 1,000 ps), with at least 409 ps of setup and 211 ps of hold at the pins' flops. The logic drives ``div_rst`` from a word-clock flop and holds it for four word clocks.

Write equaliser review
----------------------

The first transistor write lane missed isolated bits, so the plan gained the staggered pre-driver and, in reserve, a one-tap transmit de-emphasis. The amended plan was reviewed by hand (W1 to W4), and a switch-level simulation of the write path found W5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Building both lane directions on the whole pin puts about 1,330 transistors in each deck, over 2 s a bit, and the serialiser in the read run and the slicers in the write run never touch the pad.
     - serious
     - The read run keeps the whole ``pod_driver`` as termination, and the write run adds the four preamps with ``vref_dac`` on the pad, their static current left out of the TX energy.
     - ``lane`` write run with the preamps and the DAC on the pad (first lane review, L3), and its CPU per bit in the run log (5.2 to 5.7 s at 10 ps steps). The read run has the whole ``pod_driver`` on its pad.
   * - W2
     - With one pull-up leg in a de-emphasis post tap, the run levels' midpoint sits under the DRAM's fixed 0.7 VDDQ, and an isolated one after zeros still fails at ff.
     - serious
     - ``tx_deemph`` selects one or two pull-up legs for the post tap, chosen on the model from the lane's own DRAM-end pulse.
     - Not built. Without the receiver on the pad the ``lane`` write rows were met at tt, ss and ff (0 errors in 165 bits each). With it, ss first missed 2 of 141 bits, a miss that came from the serialiser's clocking (T4). With that mended the write is error-free at every corner, so de-emphasis is not needed and is not built.
   * - W3
     - A post-tap pull-down carries 4.6 mA at ff for a whole run of ones, against a leg rppd sized for 2 mA.
     - moderate
     - Size every leg's rppd for the largest DC current of any state at the same number of squares.
     - Not built with de-emphasis. Without it a leg carries at most the 3 mA of read termination, which its 6 um rppd was sized for.
   * - W4
     - Moving the edge floor from 230 to 200 ps raises the eight-driver bounce at ff to about 119 mV and buys nothing.
     - moderate
     - The edge window stays at 230 to 280 ps.
     - ``tx`` bench edges at tt, ss and ff, and the ``sso`` bench's bounce of at most 142.7 mV at ff with those edges.
   * - W5
     - The first pre-driver's slow gate ramps shrink an isolated bit at the pad by about 200 ps, which de-emphasis cannot restore.
     - serious
     - Stagger fast-switching leg segments on and off in the same order, with the spacing set by the slew bias and a MIM.
     - ``tx`` bench prints ``pad_zero_width_ps`` and ``pad_one_width_ps`` at every corner (477 to 489 ps and 455 to 508 ps over tt, ss and ff, against 312 and 331 ps at tt before), and the ``lane`` write rows, met at tt, ss and ff.

First lane review
-----------------

The first lane, read and write, was read against its netlists, benches and measurements as a design review would, and each fault below was worked from its failing case. W1 of the table above belongs to the same work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The eye width let the threshold float at each phase (lowest one less highest zero), so a DFE-conditioned eye read 509 to 520 ps on transistors and 542 ps on the model against a 500 ps UI, and the delay code was centred on that eye.
     - moderate
     - Each path's eye is measured at its own decision level, 0 V differential at the preamp output, and the width is the span of phases open on all four paths, because one delay code serves them all. The height is given as the two half-openings about that level.
     - ``tests/test_measure.py``: a conditioned eye with a 0.2 post-cursor whose shared width is 440 ps to a picosecond, the same eye reading 561 ps with a floating threshold, and no width over a UI on five random cases. The ``lane`` runs of 2026-12-20 read 411, 400 and 410 ps at tt, ss and ff on transistors and 427, 423 and 422 ps on the model, with the model's height 10.7, 11.4 and 4.3% and its width 3.8, 5.7 and 3.1% off.
   * - L2
     - The deserialiser's divide-by-4 had no reset, so its phase against ``phy_clk`` was whatever the operating point found, and ``rx_edge_sel`` held at 0 in the lane proved nothing for silicon. ``div_rst`` reached each divider unretimed (R3).
     - serious
     - ``div_rst`` is retimed once on ck1 (the channel's ``reset_retimer`` and one flop a pin on its own ck1), resets both dividers, and reaches the deserialiser's divider through a two-flop synchroniser on rck. ``rx_edge_sel`` follows a rule from the delay code and the clock latency.
     - ``rxdig`` sweeps the read clock's latency from 0.4 to 2.6 ns and all eight reset phases at each corner and prints ``retime_failures`` for ``read_retiming``: 0 of 9 cases (33 to 34 words) at tt, ss and ff, with the nearest word change 1.20, 1.05 and 1.31 ns from a retiming edge. ``tests/test_retime.py`` tests the rule and the word checks. The channel-wide distribution of the retimed reset is covered by the ``reset`` bench (R3). A delay change after the reset is not covered.
   * - L3
     - The write run left the receiver off the pad.
     - moderate
     - The write run carries the four preamps and ``vref_dac`` on the pad, with their current metered apart from the transmitter's (W1).
     - ``lane`` write rows with the receiver on the pad. The miss at ss that this first showed came from the serialiser's clocking, not from the receiver's load (T4), and the write is now error-free at tt, ss and ff.
   * - L4
     - No run changed mode, so a threshold kicked by the write burst or a slow termination turn-on was never seen.
     - moderate
     - ``make turnaround`` reads, writes a burst and reads again on the whole pin.
     - ``make turnaround`` at tt, ss and ff (2026-12-21): no error in the first 32 read bits after the burst and thresholds within 0.67 mV of their level before it at every corner. The burst's first zero, which missed at tt and ss, is whole since the pre-driver's code rails follow the codes alone (T5), and the burst is written with no error at every corner.
   * - L5
     - Energy was reported only as two totals, so the clock path, the receiver's idle power during writes and the termination could not be told apart, and the level converter's tail took its gate from VDD.
     - minor
     - The lane meters each supply and the DAC string's and pre-driver's VDDQ apart, and prints the read and write energy split. The level converter's tail mirrors the bias block.
     - ``lane`` prints ``rx_core_energy_pj_per_bit`` (3.67, 2.80 and 4.63 at tt, ss and ff), ``tx_core_energy_pj_per_bit`` (4.10, 3.93 and 4.89) and the line, clock and idle figures of each run, recorded in the README. ``tests/test_lane.py`` tests the split on known currents.
   * - L6
     - The slicer bench held 10 mV of either sign through tracking from a linear source, so the master never saw a full-swing previous bit, the preamp's recovery or the real clock buffer.
     - serious
     - The bench drives the real preamp from the pad and clocks the slicer through ``clk_buf``, with the small bit arriving 250 ps before the edge after a long one or a long zero. It found the preamp's fold diodes cutting off (L7) and a converter at 137 ps, which was resized.
     - ``slicer`` bench at tt, ss and ff: ``settle_90_ps`` 256, 328 and 227 ps, ``cml2cmos_delay_ps`` 92, 119 and 78 ps.
   * - L7
     - After a long one the preamp's p-pair fold diode cut off and took over a UI to recover, so a small zero at the pad level for 20 mV reached the slicer with the wrong sign (+2.0, +1.6 and +14.9 mV at tt, ss and ff).
     - serious
     - A quarter bias unit (about 13 uA) stands in each fold diode.
     - ``slicer`` bench ``dc_level_input_mv`` +12.9, +11.8 and +13.8 mV, and the ``preamp`` bench's gain, bandwidth and supply current over the input range.
   * - L8
     - The best delay code on transistors was computed from the eye's centre and never run.
     - moderate
     - ``make codescan`` steps the code on transistors each way to the first error.
     - ``make codescan`` at tt (15 read runs of 142 bits, 2026-12-20): error-free from code 4 to code 34 (340 ps, under 363 ps to the first errors) against codes 0 to 36 (408 ps) inside the model's eye, with the model's code 18 one code below the window's centre. Recorded in the README.
   * - L9
     - ``test_channel`` skipped without ngspice, the model held equations that the lane never called beside its own copies, some switching nodes had no wire load, and the lane's CPU per bit was not printed.
     - minor
     - The test fails without ngspice, the lane's preamp, code choice and eye live once in the model, the clock path and flops carry wire loads, and the lane prints ``read_cpu_s_per_bit`` and ``write_cpu_s_per_bit``.
     - ``tests/test_channel.py``, ``tests/test_link.py``, the pending list's ``wire_loads`` entry for the stack nodes left, and the lane log.

Trained lane review
-------------------

The lane trained by the logic on the link model was read block by block with short runs at one corner each, and a second reading broke four of the first fixes (T13 to T16). Figures below come from ``signoff sim`` runs of 2026-12-21 on the schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The slicer bench took its "settled" output 40 ps before the master reopened and looked for the 90% crossing only up to there, so ``settle_90_ps`` could not exceed about 396 ps at ss however slow the slicer was. Timed to its held output, the slicer never reached 90% at ss.
     - serious
     - The bench times 20 mV to 90% of the held output after a large input at the same corner, searching from the sampling edge to the next one, and prints the swing in both phases and the smallest input decided after a long run of the other bit. The slicer was resized (master data pair 2 um on a 6 um switch, slave data pair 4 um, slave regeneration pair 2 um).
     - ``slicer`` bench at tt, ss and ff: ``settle_90_ps`` 198, 236 and 183 ps, where the old slicer read 599 ps at tt, 568 ps at ff and no figure at ss. ``min_input_mv`` 2.1, 2.0 and 2.1 mV. ``tests/test_slicer_bench.py`` feeds the timing block known waveforms, a slow and a wrong decision that must fail, both orders and garbled inputs. At the four crossed corners the slicer settles in 204 to 219 ps.
   * - T2
     - Each ``clk_buf`` output rose one gate after the other fell, so ``rck`` and ``rckb`` were both low for 64, 45 and 32 ps at ss, tt and ff, and the master stopped tracking early by a different time at each corner.
     - moderate
     - A pull-down on each side of ``clk_buf``'s output stage starts the rising output as the other input rises, and the lane takes the sampling instant at the master's closing edge (``ck_p`` rising to ``rckb`` falling) in its delay table and in its read run.
     - ``clock`` bench ``clock_gap_ps`` -5.4, -6.1 and -3.6 ps (an overlap) at tt, ss and ff with the drawn slicers' clock wiring on ``rck`` and ``rckb`` (``signoff sim`` of 2026-12-21), with ``tests/test_clock_bench.py``. ``lane`` prints the model's delay code beside the best code on transistors. ``tests/test_lane.py`` checks that the read run's clock latency is taken at ``rckb`` falling.
   * - T3
     - The delay line's 28 current-source gates hung on one 50 uA diode behind 5 kohm, so the delays relaxed for 30 to 50 ns after the clock started or the code changed, while the bench and the lane's table read the third edge.
     - serious
     - The gates hang on local nodes, each on a wide diode fed by a copy of the bias current (2.4 mA more at tt). The delay bench and the lane's table read settled delays, and the bench prints the drift.
     - ``delay`` bench at tt, ss and ff: settled range 750, 831 and 605 ps and largest step 13.7, 15.3 and 10.5 ps. ``drift_jump_ps`` 32 ns after a jump from code 63 to 0 is 0.06, 0.08 and 0.05 ps. ``drift_start_ps`` at the third edge after the clock starts is 0.04, 4.5 and 0.38 ps, so the 1 ps budget is missed at ss and stays on the pending list with the attempts in the design notes. ``tests/test_delay_bench.py`` tests the settling rule, the drift figures in both orders and the table's readings. The sequencer waits 32 ns after a code jump of more than one code, and the logic bench's case ``delay_window_tt`` gives one pin bytes that are wrong for that long after each jump.
   * - T4
     - The write missed at ss (2 of 141 bits) with a cause other than the receiver's pad load.
     - serious
     - The lane's write run prints the even and odd bit widths at the serialiser output and at the pad. They showed the even bits cut to 471 ps at the serialiser and 446 ps at the pad at ss, because ``ck2`` from the divider trailed ``ck1`` by up to 500 ps after its buffers, so the even stream changed after ``ck1`` fell. ``ck2`` is now retimed on ``ck1`` inside the serialiser. The tx bench runs on the real clock path.
     - ``lane`` write rows at tt, ss and ff and its width figures (``ser_even_width_ps`` and the others): at ss 500.5 and 499.5 ps at the serialiser and 492.3 and 507.7 ps at the pad, with no error in 141 bits (write runs of the lane script on the final circuits). ``tests/test_phase_widths.py`` tests the width measurement. ``tx`` bench at tt, ss and ff on the real clock path: edges and isolated bits inside the plan's budgets. De-emphasis was not needed and is not built.
   * - T5
     - The pull-down code rails were gated by ``tx_en`` and charged 4.8 pF of MIM only after it rose, so the burst's first zero reached the DRAM 335 ps late at ss.
     - serious
     - The pull-down code rails follow the codes alone, ``tx_en`` gates the data node, and the pull-up rails hold on ``tx_en`` or ``odt_en``.
     - ``make turnaround`` at tt, ss and ff with ``tx_en`` rising on the burst's first word boundary: 0 write errors in 80 bits, 0 errors in the reads before and after. The ``sso`` bench steps ``tx_en`` and the codes on eight drivers at once, which bounces VSSQ by about 72 mV at tt, under the data patterns' figure.
   * - T6
     - The DAC trim figure took the better of the trim code and the next one, from decisions one edge after an operating point, at 0.7 VDDQ.
     - serious
     - The error at the code that the trim search chooses, each decision made after three UI of a one and after three UI of a zero, at the trained threshold levels (codes 74 and 55), the worse of the two thresholds.
     - ``dac`` bench over 20 mismatch samples at tt: ``trim_error_mv`` 5.8 mV worst, against 2.2 mV by the old rule on the same sample. ``tests/test_dac_bench.py`` tests the chosen-code rule, both orders and a search that never toggles.
   * - T7
     - The bit slip aligned each pin alone, modulo 16 UI, on a marked word that repeated every 16 UI, so with every pin 15 UI late and one pin 16 UI late the step ended done with slips 15 and 0, and the odd pin read a word late (155 of 384 bits wrong with DBI on).
     - serious
     - The marked pattern is 32 UI long (``0x179F17AF``, 32 distinct 16-bit windows). The slip runs from 0 to 31, where slips 0 to 15 read the word one word later, and each byte's first wire searches slips 8 to 23 and fixes which word of the pattern is the first, so the other eight wires of the byte are aligned to it within 8 UI before and 7 UI after.
     - The logic bench's case ``slip_straddle``: every pin 15 UI late and pins 5 and 17 16 UI late, DBI on, ends slip done with slips 15 and 16 and reads 24 random words on both bytes with no wrong bit at one latency. ``slip_no_match`` holds pin 11 at ``0x5a``, and the step ends in fail with ``PIN`` naming pin 11 and its slip at the reset value. ``gears_slip`` and ``pins_one_ui_apart`` still pass.
   * - T8
     - The delay window that touched code 0 or 63 was centred as if it were whole, and a single passing code ended done.
     - moderate
     - The code is the centre of the widest whole window. Where the sweep cuts every window, the failing gap between the cut windows is whole, and the code lies half a UI from the gap's middle, in the cut window that holds it. A window under a quarter UI fails. The UI in delay codes is the register ``UI_CODES`` (reset 42, 500 ps over the delay bench's mean step at tt).
     - The logic bench's cases ``delay_window_tt`` (18 pins, a UI of 45 codes, whole and cut windows and ties), ``delay_window_ff`` (a UI of 54 codes, T8's window 38 to 63 ends at code 57 against its eye centre 57, and a window of 13 codes, under a quarter UI, fails and names its pin) and ``delay_fails`` (all ones, all zeros and every code clean each end in fail). The expected code of every pin comes from the rule in ``tb/train.py``, which ``tests/test_tb_link.py`` tests on windows with known centres.
   * - T9
     - The gears crossed on the ``phy_clk`` edge chosen by the register bit ``gear_phase``, and with the model's divider latencies of 7.99 to 8.37 ns the other edge lay 9 to 370 ps from the word edge.
     - serious
     - ``gear_phase`` is removed. The crossing edge is found at reset from a word-clock toggle sampled on ``phy_clk``'s falling edges (T13).
     - The logic bench's cases ``crossing_low``, ``crossing_between``, ``crossing_high`` and ``crossing_corners`` at latencies of 7.99, 8.08, 8.18, 8.28 and 8.37 ns and those of the tt, ss and ff model files, with ``wr_data`` unknown from 0.5 ns before to 1 ns after each word edge: the gears cross 3.63 to 3.99 ns from the nearest word edge, and every word reads back whole at one latency. In the flow, ``flow/constraint.sdc`` gives ``phy_clk`` the divider latency less one word period as its source latency, so the default setup edge from ``word_clk`` is the crossing edge, and each direction of the crossing has a hold multicycle of one. The ``flow`` bench meets setup and hold with it at the slow and fast Liberty corners.
   * - T10
     - The reset test sampled once, four words after ``div_rst`` fell, with every input at 0, so a mutant with the resets removed from two gear registers read no unknown output.
     - moderate
     - The reset test drives every data and bus input unknown while ``rst_n`` is low, checks every output at the release and every nanosecond after it to the end of the case, across a second reset, and lists any ``always_ff`` block without an asynchronous reset.
     - The logic bench's case ``reset`` (``logic_reset``). The planted fault ``gear_reset_dropped`` removes the resets of ``rx_gear``'s held byte and byte pair in a copy, and ``logic_reset`` then reads 256 unknown output bits (the fault run of ``signoff run --only faults`` of 2026-12-21).
   * - T11
     - The model's pad pulse came from a transistor probe of the same front end, channel and DRAM, and its preamp pole and delay were fitted to that probe, so the agreement rows compared the transistors with themselves. The zero half-opening disagreed by 20 to 26%, hidden by summing the halves.
     - serious
     - The model is built from block runs alone: the channel's six-port S-parameters from an ngspice ``.ac`` of the ladder with its pad loads, held and transformed with scikit-rf, the DRAM driver's rising and falling edges apart, the two aggressors' crosstalk as separate responses, the preamp's static transfer at seven thresholds with the pole of the preamp bench's bandwidth and the rest of its pad-to-latch delay, the slicer's sampling instant and aperture from its step and pulse decisions, the DAC levels and the settled delay table. The probe now only checks the model's pad and prints the difference. The height agreement is the worse of the two half-openings.
     - ``lane`` rows ``model_eye_height`` and ``model_eye_width`` (worse half-opening within 13.8, 11.1 and 13.2 % and width within 8.8, 11.3 and 7.6 % at tt, ss and ff, in the clean-clone CI run of 2026-12-22). The probe check prints the model's pad within 12.8, 10.3 and 16.7 mV of the transistors' over 20 bits. The ``model`` bench runs 500,118 bits with no error at tt, ss and ff in the same CI run, whose fault check also caught this fault. ``tests/test_model_channel.py``, ``tests/test_characterise.py`` and ``tests/test_readpath.py`` test the S-parameter responses, the preamp and slicer models and the edge responses on known inputs. The planted fault ``preamp_wire_load`` enters the preamp's output wire loads as 100 fF instead of 5 fF, which reaches the model through the preamp bench (a pole of 277 ps at tt), and the model bench then counts every one of its 500,118 bits as an error, because the logic's delay step fails on the model (model bench run of 2026-12-21 on a patched copy).
   * - T12
     - The lane's decks ran the default solver and simulated 188 UI to compare 142 bits.
     - moderate
     - KLU in every lane transient, and a read stream that starts 4 ns earlier and is compared from the second word after the divider reset.
     - CI prints each bench's CPU. The read run simulates 160 UI to compare 136 bits.
   * - T13
     - T9's detector crossed on "the edge that first sees the change", which at the two ends of the latency range picked opposite edges and crossed on the near one at 8.37 ns.
     - serious
     - The toggle is sampled on the falling edges of ``phy_clk``, which lie at least 1.6 ns from its change at every latency, through two synchroniser stages and a third to compare with, and the gears cross on the rising edge after the falling edge that first sees the change.
     - The T9 cases above, at both ends of the range and between.
   * - T14
     - T8's rule "half a UI from the inner edge of a cut window" picked code 63 at tt with a 300 ps eye and windows 0 to 21 and 40 to 63, against a true centre of 54, and clamped at 63 on T8's own ff case against 57.
     - serious
     - Centre the widest whole window, or else half a UI from the middle of the whole failing gap.
     - The logic bench's ``delay_window_tt``, where pin 0 carries that case and ends at code 53 against the eye centre 54, and ``delay_window_ff``, where pin 0 ends at 57 against 57.
   * - T15
     - A budget of 0.55 V in both phases still allowed a slicer that tracks at 0.49 V and holds 0.856 V, whose slave reaches 90% of its held level only after it closes.
     - serious
     - The tracking swing is held to at least 95% of the held swing, both at least 0.55 V.
     - ``slicer`` bench ``hold_swing_v``, ``track_swing_v`` and ``track_hold_ratio``: 0.92, 1.03 V and 1.12 at tt, 0.78, 0.94 V and 1.20 at ss, 1.00, 1.09 V and 1.10 at ff, and at least 0.69 V and 1.07 at the crossed corners.
   * - T16
     - With no ZQ resistor the pull-up search ran to its end stop within 63 decisions and ended in fail, while the specification asks for the time-out flag.
     - moderate
     - A step whose comparator never changes holds its code at the end stop and ends in time-out. A comparator that changes at code 0 or 63 ends in fail.
     - The logic bench's case ``missing_resistor`` (``logic_zq_timeout``, 4 time-out flags over its searches) and ``dac_end_stop``. The planted fault ``zq_timeout_restarted`` restarts the time-out at every decision.

Fourth review: the IBIS and AMI views
-------------------------------------

Both files were parsed in pyibis-ami, the tables were checked numerically, and the AMI library was built and driven through pyibis-ami on PRBS7 waveforms that the review made itself. The tables held, but the AMI comparison ran the model's own equations on the model's pad, so it proved only the port. Figures below come from ``tests/test_ami.py`` and ``tests/test_ibis.py`` on the tt model file of ``tests/cases`` and from the ``signoff sim`` runs of the ``ibis`` bench of 2026-12-22, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The AMI receiver compared absolute pad voltages, so the same swing centred on 0 V, as a channel tool hands it over, gave 0 ones in 253 decisions.
     - serious
     - ``AMI_Version`` 7.1 with the reserved parameter ``DC_Offset``, which ``AMI_GetWave`` adds to every sample before the thresholds. The library refuses to start without it. The lane hands the library the centred pad with its offset.
     - ``test_a_centred_input_decides_the_stream``: the tt pad centred on 0 V with ``DC_Offset`` 843.1 mV decides 43,036 bits without error, and gives no ones without the offset. ``test_the_dc_offset_is_added_before_the_thresholds`` checks the sum on a known level.
   * - V2
     - ``Clock_Edge`` was a fixed time from the project's own channel and the thresholds were the tt codes, so 250 ps of extra flight time gave 39 errors in 180 bits.
     - serious
     - With ``Training`` at ``Impulse`` (the file's default), ``AMI_Init`` trains as the logic does on the pulse response of the impulse it is given: the clock at the centre of the widest window of phases decided right with every threshold at the middle level, then each DFE threshold half the first post-cursor above or below ``DC_Offset``, less the slicer offset. It returns what it found as Out parameters. ``Fixed`` keeps the given clock and thresholds.
     - ``test_training_follows_extra_flight_time``: at 250 and 750 ps of extra flight time the trained clock moves by 250 ps and the stream has no error, where the fixed clock gives 1,426 errors in 43,036 bits. ``test_training_lands_near_the_logics_codes``: 902.1 and 784.1 mV against the logic's 910.5 and 795.2 mV, clock 1.5 ps from the logic's. Training fails, as the logic does, when the widest window is under a quarter UI.
   * - V3
     - ``AMI_Init`` was linear with the small-signal gain and had no DFE, so its statistical eye was about 1.75 times the time-domain one.
     - serious
     - ``AMI_Init`` takes the preamp's chord gain over the eye's inner levels (the DFE eye at the pad, at the trained or given phase), and takes the DFE's feedback out of the through response as a one-UI step of the first post-cursor. Aggressor columns keep their post-cursors.
     - ``test_the_init_eye_agrees_with_the_getwave_eye``: at tt, 662.4 mV from ``AMI_Init`` against 731.0 mV from ``AMI_GetWave`` on the same pad (0.906). The same comparison gives 0.878 at ss and 0.937 at ff. ``test_init_returns_the_impulse_through_gain_pole_and_delay`` and ``test_the_dfe_takes_the_post_cursor_out_of_the_through_response_alone`` check the gain and the tap on known inputs.
   * - V4
     - ``[Package]`` put the shared VDDQ and VSSQ path (50 mohm, 0.25 nH) in series with DQ with a C_pkg of 0 pF, and the file had no ``[Pin Mapping]`` or power-aware data, so the bounce row could not be reproduced from it.
     - serious
     - The DQ trace's package values are 0, because the project's channel model starts at the pad and holds no package trace. The shared path is given on the VDDQ and VSSQ pins. ``[Pin Mapping]`` ties the driver, its clamps and the termination to VDDQ and VSSQ, and a ``[Composite Current]`` after each waveform gives the current that the pin draws from VDDQ, with the fixture on its own source.
     - ``test_supply_pins_carry_the_shared_path_and_the_pin_mapping``, ``test_composite_currents_follow_their_waveforms``, and the ``ibis`` bench, which compares the composite currents with a fresh run as it does the other tables. There are no ``[ISSO PU]`` or ``[ISSO PD]`` tables yet (pending list, ``ibis_isso``).
   * - V5
     - Vinl and Vinh (0.830 and 0.850 V) were called the bound of each trimmed threshold, while the trained thresholds at tt are 0.795 and 0.910 V.
     - serious
     - ``[Receiver Thresholds]`` in both models: Vth at 0.7 VDDQ, Vth_min and Vth_max at the DAC's ends (0.463 and 1.200 V at tt), the 10 mV trim bound as Vinh and Vinl, a sensitivity of 0.7 to ``Power_clamp_ref``. The header says that Vinl and Vinh bound the nominal threshold at which the clock is trained, and that the DFE thresholds lie outside them.
     - ``test_receiver_thresholds_give_the_nominal_level_and_the_dac_span``.

Of the smaller points, the waveform fixture is still 60 ohm to VDDQ alone, there is one drive and termination setting, the ``.ami`` file holds the tt model only, and the device data are In parameters that a user can change. With impulse training the file no longer depends on the project's clock or codes.

Fourth review: the drawn slicer
-------------------------------

The extracted and schematic slicer were run behind the real preamp with a slow pad ramp, deciding at each edge, and the layout script, the extraction and the DRC and LVS logs were read. Figures below come from ``signoff sim signoff/hazpod.toml slicer`` runs of 2026-12-22 on Magic's extraction of the redrawn slicer, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The master and slave output buses ran side by side on Metal3, coupling ``mp`` to ``outp`` with 0.89 fF and ``mn`` to ``outn`` with 1.04 fF, the polarity of the neutralisers, so the drawn slicer decided against its own last decision inside about 6 to 7 mV.
     - serious
     - The slave data row is strapped below, where the master buses reach its gates, and the slave loads have their outputs at the top, so the master buses end below the slave data row and the slave buses start above it, with no parallel run (0.056 and 0.063 fF). The neutralisers were re-sized on the extraction from 2 to 1.95 um. The slicer bench gained a memory case, a slow pad ramp up and back down that prints the threshold after a one and after a zero.
     - ``slicer`` bench ``threshold_after_one_mv`` and ``threshold_after_zero_mv``: -0.55 and -0.31 mV at tt, -0.53 and -0.31 mV at ss, -0.19 and -0.31 mV at ff, a memory (``memory_mv``) of -0.24, -0.22 and +0.13 mV, against +4.64 and -7.85 mV at tt on the old layout. ``tests/test_slicer_bench.py`` feeds the memory block known decisions with both orders of the thresholds, a ramp that never reverses, unheld decisions and no clock. ``slicer_resolution`` 207.5, 255.0 and 189.6 ps. The smallest input decided after a long run of the other bit is 5.1 mV at ss (2.0 mV before), which the over-neutralised slicer had hidden.
   * - S2
     - Each common-centroid row gave one device both end strips, so ``outn`` carried 3.40 against 2.50 pm2 of drawn drain and ``mn`` 1.70 against 0.95 pm2, and the offset changed sign across corners.
     - serious
     - Each pair is a row of two two-finger devices, each with its own inner drain, mirrored about the axis.
     - ``tests/test_slicer_layout.py`` reads each net's drawn strips through the layout's own connectivity (``layout/diffusion.py``): 2.466 pm2 on both slave outputs and 0.950 pm2 on both master outputs, the schematic's junction areas. The mean of the two thresholds is -0.43, -0.42 and -0.25 mV at tt, ss and ff.
   * - S3
     - The extraction gives each neutraliser, whose source and drain are one net, the whole node's diffusion on top of its own.
     - moderate
     - Confirmed on a two-device case (``tests/cases/shorted_device``): 2.00 pm2 and 18.68 um listed against 1.02 pm2 and 8.04 um drawn. The fault lies in the extraction, so it stands on the pending list with a reason that starts with 'tool:', and the drawn diffusion check stands in.
     - A slicer bench run at tt on a copy of the extraction with the neutralisers' areas as drawn gives the same thresholds and settles in 200.8 ps against 207.5 ps. The pending list's ``slicer_neutraliser_diffusion``.
   * - S4
     - ``inp`` carried 0.69 against 0.53 fF with unequal kickback paths, the inputs were Metal1 deep in the rows, and nothing modelled the wire from the slicer to ``cml2cmos``.
     - minor
     - The inputs leave the data row on Metal2 to the cell's sides, each crossing the bus of its own side. The slicer bench loads each output with 2 fF for about 20 um of Metal3 until the converter is placed.
     - Extraction: ``inp`` and ``inn`` 1.060 and 1.054 fF, ``inp`` to ``mp`` 0.142 fF against ``inn`` to ``mn`` 0.127 fF. The lane's ``rx_path`` does not carry the outgoing wire yet.

Fourth review: lane circuits at the crossed corners
----------------------------------------------------

The fourth round ran the crossed corners on the landed netlists and read the lane's read waveforms. Figures below come from the lane run of 2026-12-22 at tt (``signoff sim signoff/hazpod.toml lane --corner tt``, schematic with the extracted slicer) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L3
     - The lane's read deck left the deserialiser outputs ``q0`` to ``q7`` bare, while the rxdig bench loads them, and they swung from -0.38 to 1.31 V by clock feedthrough.
     - moderate
     - The read deck loads ``q0`` to ``q7`` and ``rx_upper0`` to ``rx_upper7`` with the logic's input as the rxdig bench does (an inverter of 0.5 and 1 um devices and 5 fF of wire), on a supply of its own so that no pin energy includes it. A static output stage for the nodes that leave the macro is a change of the deserialiser and was not made here.
     - ``lane`` read at tt, ss and ff: 0 errors in 154, 153 and 154 bits, eye 308.3 and 350.4 mV and 373.9 ps at tt, unchanged from the CI run. ``tests/test_lane.py`` checks that every output carries the load.
   * - L4
     - The trained delay code sat 4 to 5 codes after the best transistor code (24 and 20, 39 and 35, 49 and 44), while the design notes said 2.
     - moderate
     - The best transistor code puts ``rckb`` falling plus the slicer's own instant, as the model takes it from the slicer runs, on the eye's centre at the preamp outputs, and the lane prints its difference from the trained code (``delay_code_difference``). The design notes are corrected.
     - ``lane`` at tt, ss and ff: best codes 22, 37 and 46 against the trained 24, 39 and 49, a difference of 2 to 3 codes. ``tests/test_lane.py`` checks that the slicer's instant moves the best code each way.
   * - L5
     - The write energy (4.3 pJ/bit) left out the write clock path (3.6) and the idle receiver (1.1), which stays powered in a write, while the read energy included its clock.
     - moderate
     - The lane prints each direction all-in (``read_energy_pj_per_bit`` and ``write_energy_pj_per_bit``) beside the split, and both are stretch rows. The preamps and converters were not powered down in a write, and the write run still carries MIM in place of the slicers, so their clocked energy is not yet in the write figure.
     - ``lane`` at tt: write 9.14 pJ/bit (line 3.83, serialiser and pre-driver 0.56, clock path 3.61, idle receiver 1.14), read 11.14 pJ/bit. At ss and ff the write takes 8.54 and 10.66 and the read 9.69 and 13.30 pJ/bit. ``tests/test_lane.py`` checks the split's sums.

PAM3 circuits review
--------------------

The PAM3 additions to the transmit and receive circuits were checked against the NRZ benches at tt and with the tx bench's PAM3 levels at tt, ss and ff. Figures come from ``signoff sim`` runs of 2026-12-22 on the schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The PAM3 levels at the ZQ codes give a level mismatch of 0.867, 0.890 and 0.850 (operating point, the bench not run at ff) at tt, ss and ff against the plan's 0.95. The mid level sits near 0.73 VDDQ because the pull-down legs near saturation at 0.88 V and the pull-up legs run deep in their linear region at 0.32 V.
     - serious
     - Not built. A rppd share near 80% of each leg with wider segments meets 0.95 at every corner on a DC deck of the legs, but moves the ZQ codes, the slew table, the gate drivers and the IBIS tables.
     - ``tx`` bench ``level_mismatch``; the pending row ``pam3_level_mismatch``.
   * - P2
     - Each leg group keeps its NRZ segments, so the upper group switches 165 ps after the lower one, and on a staircase of the six steps the upper eye's crossings spread over about three steps.
     - serious
     - Not built. A shorter stagger for each group in PAM3, in the segment delays of the bias and stagger part.
     - The pending row ``pam3_group_stagger``. No transistor run of a PAM3 pattern has been made.
   * - P3
     - The tx bench with its PAM3 levels on a third ``tx_path`` and its own clock path ran past its 30-minute time-out at tt.
     - minor
     - The levels are read on a ``pod_driver`` fed from sources behind 1 kohm on its own VDDQ, and the bench's time-out is 20 minutes (60 with the patience).
     - ``tx`` bench at tt, ss and ff.
   * - P4
     - With ``pam3_en`` low, the select hop grew from 108.9 to 127.8 ps at tt (pass gate on each high candidate), and the VSSQ bounce moved from 136.7 to 134.4 mV (two select gates on the data node).
     - minor
     - Accepted. The hop was 167 ps at ss before, against one UI, and every other NRZ figure checked is unchanged.
     - ``rxdig`` ``select_hop_ps``; ``sso`` ``vssq_pp_mv``.
   * - P5
     - The idle receiver still draws its 1.1 pJ/bit during writes (L5 of the fourth round).
     - moderate
     - Not built. Power-down needs ``tx_en`` in ``rx_path`` and a switch on each bias line, and only the turnaround lane can show that the first read bits after a write survive it.
     - The pending row ``rx_write_power_down``.
   * - P6
     - With ``pam3_en`` low the isolated one at the tx bench's width pin is 390 ps at ss (462 before), below 440 ps, and 488 ps at tt (505 before). ``upb`` now drives two select gates and its aoi21 slows unevenly on its two edges.
     - serious
     - Not built. Double the aoi21's devices or buffer ``upb``, then run the tx bench again at tt, ss and ff.
     - ``tx`` bench ``pad_one_width_ps``; the pending row ``tx_width_pam3_select``.

Fourth review: the bounce row at a crossed corner
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``sso`` with ff transistors, 1.14 V, 125 C and bcs passives, on that corner's ZQ codes (pu 31, pd 36, sr 1), gives 163.0 mV of VSSQ bounce against 150 mV, and ``sso`` was not among the crossed benches.
     - serious
     - Not mended. ``sso`` and ``reset`` now run in ``make crossed``. A fifth and a sixth decap branch with a lower ESR near 1 GHz gave 160.4 and 159.2 mV, because the pad edges (178 and 181 ps at that corner on its own codes) set the bounce. The stagger follows the rppd and MIM, which the slew code from the pull-down code does not see, and a gate-voltage-referenced slew bias left that term. A slew calibration against the clock, which needs the channel logic, is described in the design notes. The row stays open on the pending list.
     - ``sso`` in ``make crossed`` of 2026-12-22: 126.2, 163.0, 144.6 and 201.4 mV at slow and cold, fast and hot at low supply, ss with fast passives and ff with slow passives. The ``sso`` row at tt, ss and ff is unchanged (136.7, 136.0 and 142.7 mV), because no circuit of the bench changed.
   * - L2
     - ``reset`` at slow and cold finds no operating point, so the retimer's skew, setup and hold rest on tt, ss and ff alone.
     - serious
     - The reset deck carries the 1 Tohm operating-point shunt of the rxdig and tx decks.
     - ``reset`` in ``make crossed`` of 2026-12-22: the pins' first ``phy_clk`` edges lie within 37.4, 30.5, 31.7 and 34.3 ps at slow and cold, fast and hot at low supply, ss with fast passives and ff with slow passives, with at least 409.2 ps of setup and 210.8 ps of hold at the pins' flops and a latency of 8.46 to 8.89 ns.

Fourth review: the model's margin
---------------------------------

The model's margin, its preamp and its long run were read against an independent statistical eye on the model files. Figures below come from ``signoff sim signoff/hazpod.toml model --corner tt,ss,ff -j 3`` and ``signoff sim signoff/hazpod.toml lane --corner tt`` of 2026-12-22, from the model built on the schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The 1e-12 margin folded one PRBS7 period while the edge responses still held 72 mV at 7 UI, so it read 0.79 UI where random data gives about 0.70.
     - serious
     - ``model/stateye.py`` runs a chain over every edge response in full (60 UI) on random data, 3b2s statistics in PAM3, with each aggressor on its own data and its spread convolved in. The margin row takes it.
     - ``model`` row ``model_margin``: 0.557, 0.475 and 0.598 UI at tt, ss and ff with the terms of M3. ``tests/test_pam3_eye.py`` checks known answers on ideal edges (noise and jitter reach, an aggressor's spread, the DFE's choice of path, both PAM3 eyes).
   * - M2
     - The model's eye was wider than the transistors' (406.8 against 374.0 ps at tt).
     - serious
     - The preamp's pole and delay are fitted to its own large-signal step between the read levels, both edges (63.2, 72.5 and 52.6 ps at tt, ss and ff). A second pole fitted to the same run went to zero, and the block drifts by only 7 mV after an edge, so the block holds no memory that explains the gap. The gap stays open.
     - ``lane`` at tt: height 13.6% and width 8.7% from the transistors (13.8 and 8.8% before), model width 406.6 against 374.0 ps. ``tests/test_characterise.py``. Open: the lane's kickback and common-mode swing are in no block run.
   * - M3
     - The jitter budget left out the clock's duty error and supply-induced jitter, and the slicer offset was 0.
     - moderate
     - The read clock's closing edges give the duty error (−10.4, −12.9 and −6.3 ps at tt, ss and ff) and, at ±1% of ``vdd_ck``, the sensitivity that turns an assumed 5 mV rms of supply noise into 5.4, 8.3 and 3.9 ps rms. Half a DAC step at the trained thresholds (2.9, 2.8 and 3.0 mV) is added with the worse sign.
     - ``model`` figures ``duty_error_ps``, ``supply_jitter_ps_rms`` and ``offset_residue_mv``. ``tests/test_pam3_eye.py`` checks the duty error's and the residue's cost on ideal edges.
   * - M4
     - The long run replayed the same 254 decisions with fresh noise, so it could not fail.
     - serious
     - Two blocks of 65,536 PRBS31 bits, each with the aggressors on their own seeded random data, decided bit by bit through the nonlinear preamp.
     - ``model`` rows ``model_read_errors`` and ``model_read_bits``: 0 errors in 131,056 bits at tt, ss and ff. ``tests/test_pam3_eye.py`` checks the error rate against the noise for NRZ and PAM3.
   * - M5
     - The preamp fault tripped its row only through failed training at 100 fF, and 75 fF still gave 0.67 UI.
     - moderate
     - With M1 to M4 in place, the 50 fF slip was run on a patched copy at tt. It moves the margin from 0.557 to 0.458 UI (preamp pole 181 ps) with 0 errors in 131,056 bits, so only the stretch row sees it. The planted fault stays at 100 fF on ``model_read_errors``.
     - ``model`` bench at tt on a patched copy, 2026-12-22. Open: no gating row catches a 50 fF slip.

PAM3 write equalisation review
------------------------------

The PAM3 write burst was studied on an estimate built from the driver's transition responses at the DRAM end. Figures come from ``signoff sim signoff/hazpod.toml pam3write`` at tt, ss and ff of 2026-12-23 on the schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The PAM3 write misses 30, 33 and 32 of 130 symbols at tt, ss and ff, because the channel's tail lifts and smears the levels at the DRAM's fixed 0.55 and 0.85 VDDQ.
     - serious
     - Not built. On the estimate no one-symbol post tap of any weights, slew code or level placement opens both eyes. The best one-symbol table of levels leaves -31.3 mV at tt with slew code 3. A cursor of about 0.67 of a step is needed, and the channel leaves 0.56 to 0.60.
     - ``pam3write`` figures ``*_best_table2_margin_mv`` and ``*_cursor``. ``tests/test_pam3write.py`` checks the search on known channels. The pending row ``pam3_write_corners``.
   * - W2
     - The estimate's upper eye for the lane's tt burst is -12.8 mV against the lane's -32.4 mV, because the lane's DRAM-end levels lie about 12 mV lower across the burst. The lower eye agrees within 4%.
     - moderate
     - Not found. The aggressors (scratch run, mean within 0.3 mV) and the NRZ stream before the burst (0.3 mV) were ruled out. The estimate is optimistic on the upper eye, so W1's conclusion stands.
     - ``pam3write`` figures ``estimate_upper_error_pct`` and ``estimate_lower_error_pct`` at tt. The pending row ``pam3_write_estimate_upper``.
   * - W3
     - The step runs stall ngspice with 20 ps steps at the edge where both leg groups switch together, at most slew codes.
     - minor
     - The bench repeats such a run with 10 ps steps and stops if that run fails too.
     - ``pam3write`` bench logs.

PAM3 read thresholds review
---------------------------

The lane's PAM3 read, on codes from the model, was compared with the model at the pad and at the preamp outputs. Figures come from ``signoff sim signoff/hazpod.toml lane --corner tt --out build/signoff/pam3read_lane`` of 2026-12-23 on the schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - The model took the pad's PAM3 mid level from a linear termination fitted to the low and high levels (0.843 V at tt), while the transistors settle at 0.854 V.
     - minor
     - ``blocks.pad_levels`` reads the DRAM's three read states in one operating point, and the model file and the lane's PAM3 codes take the mid level from it. The codes move from (87, 52, 87, 52) to (88, 53, 88, 53) at tt.
     - ``lane`` at tt: mean departure of the model's pad from the transistors' within -6.9 to +2.7 mV for each of the nine transitions (scratch comparison of the run's waveforms). ``tests/test_characterise.py`` checks the three states and refuses a missing, unparsed or out-of-order level.
   * - PR2
     - The threshold DAC's outputs (about 100 kohm into 3 pF, near 300 ns) are stepped at the mode change 8 ns before the burst's first compared symbol, so the upper thresholds sit about 8 to 11 codes low and the lower ones 3 to 4 codes high over the whole burst.
     - serious
     - Not built. A fast-settling mode of the DAC after a code change, or a mode-change time of about 1 us in the interface. With the DAC settled at the model's codes, the transistors' eyes at the preamp outputs agree with the model's within 11.3% (upper height), 4.2% (upper width), 10.9% (lower height) and 5.6% (lower width) on a scratch run of the pad front at tt.
     - Pending rows ``pam3_read_corners``, ``pam3_model_upper_height``, ``pam3_model_upper_width`` and ``pam3_model_lower_width``: 1 error and the upper eye closed by 23.2 mV at tt on the lane.
