.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and their tests
.. ---------------------------------------------------------------------------

=====================
toulane design review
=====================

1. Findings on the first plan
=============================

The plan was reviewed before design work by reviewers who had no part in
it. Their findings R1 to R11 are kept below with the case that failed, the
fix taken into the design, and the test or run that covers each. A test
marked "not yet" belongs to a part that is not built, and the part is listed
in the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - A pass window of 4 to 12 ones in 16 after trim failed every
       noiseless sampler, because a 3 mV step leaves a residual far above
       the input noise.
     - high
     - Calibration fails only when the search ends on code 0 or 31 and the
       count there still points beyond the range. The final count is
       reported, not judged.
     - Logic bench with noiseless, 0.5 mV and 2 mV model samplers and
       offsets across the range, and offsets of 60 mV flagged.
     - yes, bench logic
   * - R2
     - With cal high, twelve switches tied the pad to vref while the
       partner's driver held the pad at a rail through about 50 ohm, which
       pulled vref far outside the trim range.
     - high
     - A series transmission gate between inp and the comparator's gate
       opens on cal, and only the gate side is tied to vref.
     - Sampler calibration deck with inp at 0 V, at VDD and with PRBS7
       through 51 ohm, printing the vref shift and the trim codes found.
     - yes
   * - R3
     - The word hand-off into the serialiser sampled eight bits at eight
       instants, leaving a window of about 0.3 ns against a launch delay
       that spreads from 1.0 to 2.4 ns over corners.
     - high
     - tx_ser2 registers the whole word on one clk250 edge.
     - Serialiser deck sweeping the launch delay from 0.9 to 2.4 ns at the
       three corners, and the lane deck launching with the Liberty delay of
       its corner.
     - yes
   * - R4
     - The vote and four-vote filter hunt off centre when the eye is under
       about 0.7 UI, with error rates up to 1.5e-2 at 0.5 UI in a model.
     - high
     - The channel and receiver are designed for at least 0.8 UI at the
       sampler input at the slow corner, with 0.5 UI as the floor.
     - Lane bench eye width at the slow corner, and the model bench skew
       sweep with the stated jitter.
     - yes, lane and model benches
   * - R5
     - A pick on the crossing drew balanced votes and never moved, and a
       pick near a bit edge wrapped and slipped bits after alignment.
     - high
     - LOCK starts from an edge histogram, the pick re-frames only in
       LOCK, and tracking is clamped after ALIGN (widened by the change
       C1 in Section 2).
     - RTL cases in the pick testbench, one starting on the crossing, and
       the model bench skew sweep.
     - yes, pick testbench and model bench
   * - R6
     - The 3-bit sideband could not carry a repair map, and its bits could
       be seen changing one at a time.
     - high
     - A held request qualified by one synchronised toggle, an acknowledge
       toggle, and CHECK run again after REPAIR.
     - Logic bench with lane 5 dead and the sideband delay swept.
     - yes, bench logic
   * - R7
     - Per-lane dividers released at an arbitrary time could start in
       opposite phases.
     - medium
     - One tx_clkdiv and one rx_clkdiv per slice, each releasing the /2
       through two flops on its own phase.
     - Divider decks releasing rstb at twenty offsets across one period at
       the three corners.
     - yes
   * - R8
     - With the registers and time-outs on the received word clock, a dead
       clock lane hung APB accesses and stopped every time-out.
     - medium
     - Registers and time-outs run on the APB clock, and a missing
       rx_clk250 is reported as a failure of CAL.
     - Logic bench case with rx_clk250 stopped.
     - yes, bench logic
   * - R9
     - The trim range covered the kit's mismatch only for larger devices
       than the plan asked for.
     - medium
     - Input pair at least 8/0.15, latch pairs at least 2/0.15, trim range
       at least 45 mV each way.
     - Sampler deck for range and step, and the sampler mismatch bench
       with the untrimmed offset and final codes.
     - deck yes, mismatch bench built, row not met
   * - R10
     - Kickback of twelve samplers through 500 ohm moved vref by 15 to
       20 mV during the decision.
     - medium
     - rx_vrefcap places at least 2 pF of MIM on vref beside the samplers.
     - Vref ripple printed by the lane bench and by the sampler
       calibration deck.
     - yes
   * - R11
     - The CPU budget left out most of the load of the benches.
     - medium
     - The lane bench trains only its own lane, mismatch seeds decide
       once per step, and the budget is kept in CPU-minutes.
     - The CPU time of each bench, measured in CI and recorded in the
       datasheet.
     - partly

2. Cases from the second reading of the plan
============================================

A second reading of the plan found five cases, numbered here S1 to S5. Each
is stated in the project's words with the change it led to. The changes were
written up as C1 to C5 and reviewed as Section 3 describes before the parts
they touch were designed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 20 8

   * - Id
     - Failing case
     - Severity
     - Change
     - Test or run
     - Exists
   * - S1
     - With the crossings on the middle sample of a bit, the eye centre lies
       between pick 2 and the next bit's pick 0. Votes at either pick push
       against the clamp, nothing clears the count, and rare jitter takes
       the lane out of ACTIVE during user data.
     - high
     - C1: the pick is an offset p from the bit's centre sample. LOCK
       chooses p in -1 to 1, tracking moves it within -2 to 2, and only
       votes further out at -2 or 2 count against the clamp.
     - RTL pick testbench case with the crossings on that sample over 2,000
       words with rare jitter.
     - yes
   * - S2
     - Two lanes 1 UI apart across a word boundary train error-free with
       rotations 0 and 15 and deliver their words one word clock apart. A
       repeated alignment word gives the rotation only modulo 16.
     - high
     - C2, corrected by finding F1: rotations are unwrapped against one
       passing reference lane and the early lanes are delayed to the
       latest one.
     - Logic bench with a marker word on all lanes, the word start swept
       over 16 bit positions and skews on both sides of the wrap.
     - yes, bench logic
   * - S3
     - An open data trace times out LOCK or ALIGN, so REPAIR is never
       reached and the spare stays unused.
     - high
     - C3, corrected by finding F2: a lane flagged in CAL, LOCK or ALIGN is
       masked, the other lanes finish training, and REPAIR follows CHECK.
       A flagged spare disables repair.
     - Logic bench with lanes 0, 5, 15 and the spare open in turn.
     - yes, bench logic
   * - S4
     - With the acknowledge wire open or the partner in reset, each state
       waits for an acknowledge that never comes and training hangs with no
       report.
     - high
     - C4, corrected by finding F3: every request starts an acknowledge
       time-out on the APB clock, and only an acknowledge edge seen after
       the request is accepted.
     - Logic bench with the partner held in reset over three training
       restarts.
     - yes, bench logic
   * - S5
     - rx_demux retimed s6 to s11 of one cycle together with s0 to s5 of
       the next, so bit pairs left the demultiplexer out of time order.
     - high
     - C5: s0 to s5 pass a second ph9 register, so s0 to s11 of one cycle
       leave together and d0 to d23 are in time order.
     - Demultiplexer deck counting order errors over corners and over the
       clk250 delay after ph9.
     - yes

3. Review of the changes C1 to C5
=================================

The changes were reviewed by a reviewer with no part in them, who had the
specification, the plan and the changes. Cases were worked by hand and in
small behavioural models of the pick loop, the aligner and the sideband,
with fixed seeds. No circuit was simulated. C1 and C5 held for their own
cases. The findings below were taken into the design or, for parts not yet
built, into their description and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - F1
     - Aligning lanes to the median rotation fails when rotations straddle
       the wrap. With the zero-skew lane at rotation 15 and lanes at 0, +1,
       -1, +2, -2 and 1.9 UI, the late-wrapped lanes are delayed a second
       word. A behavioural sweep gave 3,018 of 32,000 configurations
       misaligned.
     - high
     - Unwrap each rotation against a passing reference lane, delay each
       lane by the difference to the latest word, and leave flagged lanes
       out. The same sweep then gave none misaligned.
     - Logic bench with a marker word, as for S2, with 17 lanes and with 16
       after a repair.
     - yes, bench logic
   * - F2
     - A dead spare is the only flagged lane, so REPAIR shifts logical lane
       15 onto it and a slice with sixteen good lanes reports failure.
     - medium
     - A flagged spare disables repair and sets a status bit. A flagged data
       lane is masked and REPAIR follows CHECK.
     - Logic bench with the spare open.
     - yes, bench logic
   * - F3
     - After an acknowledge time-out the request and acknowledge toggles are
       out of step, so the next attempt is acknowledged at once, before the
       TX has seen the request.
     - medium
     - Accept only an acknowledge edge seen after the request is issued,
       and hold new requests until the sideband is resynchronised.
     - Logic bench with the acknowledge stuck over three restarts.
     - yes, bench logic
   * - F4
     - Numbering bit b's centre as sample 3b+1 makes p = +2 read sample 48
       of the next word, adding 4 to 8 ns to a latency budget that C2's
       wait already brings to 43 to 47 ns.
     - medium
     - Bit b uses sample 3b-1+p, so no sample of the next word is needed.
       The framing offset is absorbed by the aligner's rotation.
     - Lane bench latency, and a logic bench case with p forced to -2 and
       +2.
     - yes, lane bench and bench logic

4. Review of the first lane
===========================

The first lane, as it landed, was read against the specification, the plan
and its own runs. The findings L1 to L7 below were fixed in this design,
each with the test or run named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - The trim step was listed as out of reach at 3.8 to 7.6 mV, while a
       wider code meets both the 3 mV step and the 45 mV range.
     - medium
     - The trim is widened to six bits with mid code 32, the unit leg is a
       0.64/0.15 over a 0.64/0.33 device, and the threshold decks read the
       second decision of each run.
     - Sampler deck rows trim_range, trim_step and trim_monotonic at the
       three corners.
     - yes
   * - L2
     - The lane's vref ripple was 3.8 to 5.3 mV against the 3 mV budget.
       vref followed the data pattern, about 1.5 mV above mid-rail while
       the pad was high and below it while low, so the path ran from the
       pad into vref through the samplers.
     - medium
     - rx_vrefcap is raised to ten 18 by 18 um MIM plates. The ripple
       deck's earlier 3.12 to 3.45 mV was the samplers' start-up dip, read
       from 6 ns before it settled. The deck now opens with the pad low
       and reads 12 to 36 ns, which holds the longest PRBS7 runs, and
       prints the start-up on its own.
     - Row lane_vref_ripple of bench lane and row vref_ripple of bench
       rx_sampler_ripple at the three corners (1.76, 1.64 and 2.09 mV on
       commit 9a00e26), with known-answer tests of the deck's figures.
     - yes
   * - L3
     - The lane cost 16 to 22 CPU-minutes per corner, and a clean-clone CI
       took 1,995 s before the model, mismatch and logic benches existed.
     - medium
     - The lane takes its pick and codes from the model and runs 244 UI
       with its phases and aggressors as B-sources without breakpoints.
       The sampler deck lost a second sampler that served only its load
       measurement, and pytest runs on four workers beside signoff run.
     - CPU time of every bench in the clean-clone CI run, recorded in the
       datasheet.
     - partly, see the datasheet
   * - L4
     - On a machine whose Python is the system's, the README's set-up
       failed at pip install.
     - medium
     - The Makefile builds a virtual environment under build/, and
       ``.ci/run`` installs python3-venv.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - yes
   * - L5
     - The eye was measured at the pad, while the comparator decides
       behind the series calibration gate loaded by the input pair.
     - medium
     - The model forms the eye at the comparator's gate and at the
       decision, and the lane bench prints the eye at sampler 0's gate
       beside the pad eye, each compared with the model.
     - Figures gate_eye_height_mv and model_gate_eye_error_pct of bench
       lane.
     - yes
   * - L6
     - The receive pad overshot the supply, 2.00 V at the typical corner
       and 2.10 V at the fast corner, with troughs near -0.23 V. The lane
       deck also had no pad and ESD capacitance on its channel.
     - medium
     - The lane runs on the padded channel, and the pad peak and trough are
       held to the kit's 1.95 V operating limit of the 1.8 V devices. The
       pad_overshoot deck separates the causes: the neighbours' edges,
       reflected at their open far ends, couple onto the victim, while the
       victim's own launch adds only 3 to 13 mV. Three driver attempts
       within its rows left the fast corner above the limit. With every
       line ending in the new samplers' 850 fF the deck reads 1.898, 1.801
       and 1.996 V.
     - Rows pad_peak and pad_trough of bench lane and pad_overshoot_peak
       and pad_overshoot_trough of bench pad_overshoot at the three
       corners.
     - rows yes, peak missed at the fast corner
   * - L7
     - The latency and eye height were named pad to word and centred, but
       end at the aligner's register and take the tallest phase.
     - low
     - Datasheet and README name each by its rule.
     - Bench lane figures latency_ns and eye_height_mv.
     - yes

5. Review of the voltage-domain trim
====================================

The sampler's trim was moved off the integration nodes onto the reference
side, and the new arrangement was reviewed before design work by a
reviewer with no part in it, who ran its own decks on the kit's models.
The candidate it was given had gn_in fed straight from the DAC divider
and its 300 fF decoupling capacitor, an 8/0.15 low-threshold pair and
3/4 um series gates. Its findings V1 to V9 are below, with the fix taken
and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 19 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - V1
     - At ss, -40 C and 1.71 V the code-0 side of the trim range was 29.8
       to 38.1 mV with 0 to 20 fF on x1 and x2, against the 45 mV row,
       with 67.5 to 71.0 mV on the other side. gp_in sat behind the pad
       switch while gn_in was stiff, and the series gates barely conduct
       above about 0.9 V there, so 30 ps before the next edge gp kept 48
       to 62 mV of the precharge kick against 33 to 35 mV on gn at code 0,
       and under 0.5 mV at code 127.
     - high
     - A copy of the pad switch (on) and of the tie (off) stands between
       the DAC node gt and gn_in, so both gates settle through the same
       path. The reviewer's trial gave 53.2 and 63.2 mV at that corner.
     - Rows trim_range and trim_step of signoff/rx_sampler.toml at five
       corners, each at -40 and 125 C, on the extraction.
     - yes
   * - V2
     - The same asymmetry left a mid-code offset of +21 to +32 mV at every
       corner, so the lowest reachable threshold was -32.5 mV at ff,
       125 C, and an offset above 3.4 sigma could not be trimmed.
     - high
     - The fix of V1. The mid-code offset of the schematic is now -3.9 mV
       at the typical corner (rx_sampler deck, second decision).
     - Figure sampler_mid_code_offset_mv of the rx_sampler deck and row
       cal_codes_at_limit.
     - yes
   * - V3
     - The threshold decks read the second decision after the operating
       point, while the kick leaves gn_in 9.5 to 12.8 mV above its DC
       level after about 40 ns of clocking, so the mid-code threshold at
       ss, -40 C read 18.5 mV at the second decision and 27.5 mV at the
       thirtieth.
     - medium
     - The rx_sampler deck searches each code in one 104 ns run by a
       servo that reads only decisions after a forced one, and takes the
       timed decisions and a settled check (input held 10 mV above and
       below the mid-code threshold for 30 decisions each) in the same
       runs once the servo is frozen (design failure note on the servo
       search). The calibration and mismatch decks still read the second
       or fifth decision after the operating point, so the settled shift
       of gt is in neither of their readings, and a settled reading of the
       offset after trim is not built.
     - Rows trim_range, trim_step, decision_low, decision_mid,
       decision_high and settled_errors of signoff/rx_sampler.toml, and
       tests/test_rx_sampler_deck.py.
     - yes
   * - V4
     - With the 20 fF that the plan allows on x1 and x2, the decision at
       ss, -40 C and code 127 took 443 ps, and 399 ps at fs, -40 C.
     - high
     - The pair went to 10 um, the x precharge to 1.5 um. The drawn x1
       and x2 carry about 4.5 fF of wiring. The rows at -40 C that still
       miss are listed in the pending list with their figures.
     - Rows decision_low, decision_mid and decision_high of
       signoff/rx_sampler.toml at five corners and both temperature ends.
     - yes
   * - V5
     - The trimmed threshold moved with the data history, by 2.7 to
       18.8 mV at the typical corner, which the mismatch bench cannot see.
     - medium
     - The fix of V1 cut the spread to 1.7 to 6.0 mV in the reviewer's
       trial. A rail-history case in the mismatch bench is not built.
     - Row settled_errors holds a constant input for 30 decisions; the
       history case of the mismatch bench is not built.
     - partly
   * - V6
     - Each sampler draws 1.5 to 2.1 uA from vref at the end codes, so
       twelve samplers at trimmed codes lowered vref by about 4.4 mV,
       which the calibration cannot see.
     - medium
     - The fix of V1 re-centred the trimmed codes near 64. The mismatch
       bench feeds vref through 6 kohm and a twelfth of rx_vrefcap, so a
       lane's trimmed samplers move vref in it as they do in the lane.
     - Row sampler_offset, whose offsets are read against mid-rail.
     - yes
   * - V7
     - Over 200 seeds at the typical corner the DAC's worst step was
       3.60 mV, and 53 seeds stepped backwards between codes 63 and 64.
     - low
     - None yet. Trimmed codes now sit near the mid code, so the mismatch
       bench holds the step on each side of the final code at every seed.
       A segmented top of the ladder or four times the resistor area is
       the way forward, and the row now misses: on the layout with the
       split tie, seed 29 at tt settles on code 63 and steps 3.29 mV to
       code 64. The row stands in the pending list.
     - Row trim_step_final of bench sampler, 30 seeds at three corners.
     - no
   * - V8
     - The plan stated a settle wait of 4 lines, where a 64 to 32 step at
       ss, -40 C leaves 6.8 mV after 16 ns.
     - low
     - The register default is 16 lines (64 ns), where 0.07 mV is left.
     - Trim unit testbench with a first-order trim voltage of 9 ns, which
       fails at 13 lines and passes from 14.
     - yes
   * - V9
     - The untrimmed offset sigma read 9.57 mV over 30 seeds against the
       plan's 9 mV (95 % interval 7.6 to 12.9 mV).
     - low
     - The pair went from 8 to 10 um.
     - Figure offset_untrimmed_mv of bench sampler over its 30 seeds.
     - yes

6. Review of the drawn sampler
==============================

The drawn sampler as it landed, with its trim legs on x1 and x2, was read
against the specification and its own runs. Its findings G1 to G6 are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 19 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - G1
     - The trim legs and their wiring were 36 to 44 fF of the 54 to 58 fF
       on each of x1 and x2 and cut the integration gain, and the core
       without them still needed 395 ps at ss with 5 fF of wiring per node
       and did not settle at ss, -40 C.
     - high
     - The trim moved to the reference side (Section 5). The pair,
       series gates and latch nfets are low-threshold, and the pair and x
       precharge were resized for the drawn loads.
     - Decision rows of signoff/rx_sampler.toml at three codes, five
       corners and both temperature ends, on the extraction.
     - yes
   * - G2
     - The drawn sampler's configuration held one figure at one code at
       three corners, so the cold failure, the 3.8 mV step and the 7.25 mV
       ripple of the drawn sampler stood in no row.
     - high
     - The sampler's block rows (decision at three codes, range, step,
       reversals, settled decisions, hold, vref ripple) moved to its own
       configuration and run on the extraction at both temperature ends.
     - signoff/rx_sampler.toml.
     - yes
   * - G3
     - The pending list said no row could hold the sf and fs crossings,
       and the trim step at -40 C had no row.
     - high
     - The sampler's configuration takes sf and fs at -40 C and 1.71 V as
       corners of its own, and every row runs at -40 and 125 C.
     - signoff/rx_sampler.toml, corners sf_n40C_1v71 and fs_n40C_1v71.
     - yes
   * - G4
     - The lane rows that the specification holds on the extracted
       sampler passed on a schematic with neither wire loads nor layout.
     - high
     - The sampler has its layout key in signoff/toulane.toml, so the
       lane, model, mismatch and calibration decks simulate the
       extraction.
     - Bench lane at the three corners.
     - yes
   * - G5
     - The layout's track router, unequal x1 and x2, code and fixed legs in
       separate tiers, latch nfets 12.7 um apart without dummies, no guard
       ring, the pad pfet in the latch's n-well and 0.5 um rails fed from
       one end.
     - medium
     - The layout was redrawn with explicit coordinates: ABBA pair and
       interleaved latches with dummies, guard rings, the pad-side and
       reference-side switches in their own well, supplies on metal 4
       stripes across the cell.
     - DRC and LVS of signoff/rx_sampler.toml, and the extracted node
       capacitances in the datasheet.
     - yes
   * - G6
     - Decision measures fell back to the other polarity when one failed,
       the model's sampler deck read its first decision at a fixed
       1.3 ns, and the hold deck moved its input mostly while the clock
       was high.
     - medium
     - Every timed output must be low with its partner high when its edge
       starts and high with its partner low before the next edge, or the
       code's figures are not printed and the run fails. The model deck
       decides twice and reads the second decision just before the next
       edge. The hold deck moves its input at twenty points of the
       precharge, five of each direction in its last 0.5 ns.
     - tests/test_rx_sampler_deck.py, tests/test_model.py and
       tests/test_decks.py.
     - yes

7. Review of the slice logic for the flow
=========================================

The slice logic was read again for its training loop and taken once through
the kit's stock OpenROAD flow as it stood. Findings G7 and G8 are below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 19 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - G7
     - A lane with no transitions while LOCK builds its histogram took
       pick 0 from eight empty words and reported a lock, and the LOCK
       dwell, counted from the state's start, had passed by the time its
       first transitions came, so LOCK could end on a pick that never
       settled.
     - medium
     - The histogram counts only words that carry at least one
       transition, so a silent lane stays unlocked until its own
       crossings have been seen.
     - Logic bench case g7_lane_silent_in_lock: the lane's driver is held
       low for 64 words into LOCK, it must not read locked while silent,
       its pick at the end of LOCK must be the one it keeps through CHECK,
       and CHECK must be error-free. On the RTL before the fix the case
       fails (lane 0 read locked while silent).
     - yes, bench logic
   * - G8
     - The logic as first written gave 80,000 cells and 11,329 flip-flops
       (0.763 mm2) in the stock flow, global routing did not converge, and
       setup slack after the clock tree was -13.54 ns at the slow corner,
       its worst path the PRBS checker's popcount and 32-bit add in one
       250 MHz cycle.
     - high
     - Partly built. The trim staging was removed, the PRBS counts are
       20 bits with a pipelined error count, one PRBS generator serves the
       TX lanes, the deskew's unused delay line was removed and the lane
       read selects static slices (68,537 cells and 9,731 flip-flops
       flat). Synthesis is flat, because the hierarchical run ran out of
       memory. The setup slack after placement is still -11.3 ns at the
       slow corner (design failure note on the logic in the stock flow).
     - ``make flow`` and benches/flow/flow.py, with tests/test_flow.py on
       known report texts; the bench is not in CI until the flow closes,
       so rows flow_route_violations, flow_setup_slack_slow and _fast,
       flow_hold_slack_slow and _fast and flow_derate stand in the
       pending list.
     - no
