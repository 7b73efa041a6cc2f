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
     - ``zq`` bench at tt, ss and ff, whose own search stands in for the logic, and the planted fault ``zq_replica_on_pad``, which wires the pull-down replica to the pad and moves the pull-down to 30.7 ohm at tt. The logic bench's ZQ case is not built yet.
   * - F2
     - Eight zeros switching with 150 ps edges at ff bounce VSSQ by about 158 mV peak to peak through 0.125 nH, and 150 pF of decap resonates with the package near a DBI-permitted pattern's fundamental.
     - serious
     - Pad edges of 230 to 280 ps set by ``sr_code``, pull-down legs fired one after another in six staggered segments, at least 1 nF of decap damped to Q under 1.5.
     - Not yet covered: the ``sso`` bench is not built.
   * - F3
     - A DAC span of 0.476 to 0.965 VDDQ meets the span rows by 0.1 mV, and the 0-after-0 level lies below its floor.
     - serious
     - DAC span 0.38 to 1.00 VDDQ, preamp input range 0.40 to 1.26 V, a level at an end stop is a fail.
     - ``dac`` bench span figures and the ``preamp`` bench at 0.43 V input at ss. The logic case is not built yet.
   * - F4
     - 9 ps delay steps with a 1.6 spread give 474 ps of range at ff, and a current-starved line with bcs MIM at 1.14 V gives 485 ps.
     - serious
     - 11 ps typical step, mean step 9 to 14 ps at every corner, at most 0.4 LSB of DNL at the thermometer joins.
     - ``delay`` bench at tt, ss and ff. The crossed corners are not run yet.
   * - F5
     - A DFE decision captured on the opposite phase has 500 ps, but the slicer, level converter, mux and setup need about 670 ps at ss.
     - serious
     - Each phase captures its candidates on its own next edge, and the select hop is one flop-to-mux-to-flop in one UI.
     - ``slicer`` bench prints ``clk_to_q_20mv_ps`` (122 ps at ss), ``rxdig`` prints ``select_hop_ps`` (162 ps at ss), and the ``lane`` read run at ss compares 168 bits with no error.
   * - F6
     - The model knows the delay per code but not the clock path's latency nor the pad-to-latch delay, so a code centred on the model samples 150 to 300 ps late on transistors.
     - serious
     - The lane measures ``ck_p`` to the latch clock at the codes with the slicers as load, fits the preamp's delay on the pad, and samples at their difference.
     - ``lane`` prints ``model_delay_code`` beside ``best_delay_code``: 27 and 27 at tt, 45 and 44 at ss, 53 and 52 at ff in the lane runs of 2026-12-20, with the read PRBS rows met at every corner.
   * - F7
     - A self-synchronising PRBS7 checker passes an all-zero stream at every code, so training picks code 31 and reports done.
     - serious
     - A run of seven zeros counts as errors, and a sweep that passes at every code is a fail.
     - Not yet covered: the logic is not built.
   * - F8
     - During adaptation the tracking slicer misdecides half its bits, so a self-synchronising checker's expected bits are about 12% wrong.
     - minor
     - After lock the checker runs free from a seed.
     - Not yet covered: the logic is not built.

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
     - A last training step with a time-out steps each pin's slip until a marked 16-bit word matches on all nine wires.
     - Not yet covered: the logic is not built. The rule is part of the training sequence's description.
   * - R2
     - ``sr_code`` set from the simulation corner leaves a fast, cold die on the slow code, with edges near 130 ps and about 185 mV of bounce.
     - serious
     - ``sr_code`` is derived from the calibrated pull-down code by a fixed table, since the ZQ code tracks the die's speed.
     - The lane takes its slew code from its own ZQ search through that table. The ``sso`` bench is not built yet.
   * - R3
     - ``div_rst`` from the word clock is sampled by each pin's 1 GHz divider without retiming, so pins can leave reset on different edges and write 2 UI apart.
     - serious
     - Retime ``div_rst`` to the 1 GHz clock once per channel and distribute it with that clock, with setup and hold checked at every pin's divider.
     - Not yet covered: the logic and the channel-level clock distribution are not built.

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
     - Not yet covered: the write run does not carry the receiver's pad load yet. The read run has the whole ``pod_driver`` on its pad.
   * - W2
     - With one pull-up leg in a de-emphasis post tap, the run levels' midpoint sits under the DRAM's fixed 0.7 VDDQ, and an isolated one after zeros still fails at ff.
     - serious
     - ``tx_deemph`` selects one or two pull-up legs for the post tap, chosen on the model from the lane's own DRAM-end pulse.
     - Not built: the ``lane`` write rows are met without de-emphasis at tt, ss and ff (0 errors in 165 bits each), so it stays a later mode.
   * - W3
     - A post-tap pull-down carries 4.6 mA at ff for a whole run of ones, against a leg rppd sized for 2 mA.
     - moderate
     - Size every leg's rppd for the largest DC current of any state at the same number of squares.
     - Not built with de-emphasis. Without it a leg carries at most the 3 mA of read termination, which its 6 um rppd was sized for.
   * - W4
     - Moving the edge floor from 230 to 200 ps raises the eight-driver bounce at ff to about 119 mV and buys nothing.
     - moderate
     - The edge window stays at 230 to 280 ps.
     - ``tx`` bench edges at tt, ss and ff. The ``sso`` bench is not built yet.
   * - W5
     - The first pre-driver's slow gate ramps shrink an isolated bit at the pad by about 200 ps, which de-emphasis cannot restore.
     - serious
     - Stagger fast-switching leg segments on and off in the same order, with the spacing set by the slew bias and a MIM.
     - ``tx`` bench prints ``pad_zero_width_ps`` and ``pad_one_width_ps`` at every corner (477 to 489 ps and 455 to 508 ps over tt, ss and ff, against 312 and 331 ps at tt before), and the ``lane`` write rows, met at tt, ss and ff.
