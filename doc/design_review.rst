..
   ------------------------------------------------------------------------------------------
   design_review.rst   design review of the plan, faults and their cover
   ------------------------------------------------------------------------------------------

=================================
tolringclock design review
=================================

1. Plan review
==============

The plan was reviewed against the requirements by working concrete cases through it at the worst
corner. Each fault below was shown by such a case and the plan was changed. The table gives the failing
case, its severity, the fix, and the row, test or run that covers it. A cover marked pending waits for the
part named and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - Identical segments on reciprocal lines turn either way. A backward wave makes the fraction run
       against the count and the phase error saw by 23 steps a period.
     - high
     - A direction stage in every segment senses the voltage across the upstream line section,
       whose phase flips with direction, and out-drives the PMOS half of the cross-coupled pair, so
       a backward wave turns forward. A weak stage was tried and could not reverse an established
       wave. The sequencer checks the direction and mirrors the decode.
     - Row ``ring_direction`` (forward, backward and symmetric starts, every corner). Mirror decode in
       the cocotb tests, and cocotb case ``backward_rotation`` (a backward plant at every corner sets
       the mirror during normalisation and locks). The reversed ten-cycle run is pending.
   * - DR2
     - Tap 0 clocks both the counter and the capture, so a 0111 to 1000 step is captured as a mix of
       old and new bits.
     - high
     - Every capture edge lands half a DCO period after the edge that updates its bits.
     - Rows ``capture_margin`` and ``capture_errors`` (retime bench, fref swept over a DCO period in
       2 ps steps, every corner).
   * - DR3
     - Retimers take fref before the tree while the samplers take it after, so the T/4 margin that
       selects the safe count shrinks to 10 to 45 ps at ss.
     - high
     - Retimers take fref from tree leaves beside samplers 0 and 12 with matched buffering. The
       selection boundaries are calibrated from where the two counts disagree.
     - Retime bench (least distance from the used retimer edge to fref). Count selection in the
       phase detector tests, and cocotb case ``retimer_delay_sweep`` (window calibration over a
       retimer delay of 0 to 23 steps).
   * - DR4
     - The first synchroniser stage of CKR goes metastable with 0.3 to 0.7 ns to resolve, a bad
       logic edge every few minutes.
     - high
     - CKR leaves its own synchroniser with at least three DCO periods to resolve. The model carries
       the latency.
     - Row ``ckr_mtbf`` (fitted resolution time, every corner).
   * - DR5
     - One missing reference edge gives a count step of 48 and rails the fine code. A returning
       reference after 2 us gives a step of 192 modulo 256.
     - high
     - Samples whose count step is not 24 +-1 in track, or whose TDC word is garbled, are dropped and
       both filter paths hold. Codes at least four cycles old are restored after two bad samples.
     - Cocotb cases ``missing_edge``, ``extra_edge``, ``three_missing_edges``, ``five_missing_edges``,
       ``two_garbled_words`` and ``gap_each_fraction`` (2 us gap returning at each of the 24 fractions, relock within 1 us),
       each closing the logic around ``model/plant.py`` with parameters that the model bench fitted.
       Row ``relock`` (model bench, every corner).
   * - DR6
     - Coarse steps and fine ranges grow as f cubed, so dividing the worst of each gives an overlap
       near 1.05.
     - high
     - Overlap judged per code against the larger adjacent step. The tt schematic spans 2.20 to
       2.75 GHz. Fine LSB budget 110 to 140 kHz.
     - Row ``fine_overlap`` (ring bench, all 32 codes, every corner) and ``sizing/bank.py``, which
       prints the ratio per code before netlisting.
   * - DR7
     - Five binary search steps leave up to a whole coarse step on one side, and a quarter of targets
       rail the fine code.
     - high
     - A sixth measurement of the nearer neighbour keeps the residual within half a step.
     - Cocotb case ``target_across_coarse_step`` (16 positions, lock within 4 us, fine code 32 to
       223), around the plant with the model bench's parameters.
   * - DR8
     - A drift of 0.2 % after a cold lock rails the fine code, and relock repeats it.
     - medium
     - Coarse re-centring in track with the measured coarse step in fine LSBs. Two failed relocks
       return to band search.
     - Cocotb cases ``drift_one_percent`` (1 % over 200 us), ``relock_fine_at_rail`` and
       ``band_search_after_failed_relocks``, around the plant with the model bench's tt parameters.
   * - DR9
     - A buffer on every tap costs 14 mW and breaks the power row.
     - high
     - Buffers on taps 0 and 12 only, matched non-switching loads on the other 22 taps.
     - Row ``power`` with each block's supply current (loop bench at tt).
   * - DR10
     - Benches share no results, and the loop deck at 2 to 4 ms a step per thousand devices takes
       66 to 132 minutes a corner.
     - high
     - Fine units switch in binary groups driven by the logic. Settling runs over 30 minutes are
       replaced by the two runs the specification allows.
     - Every bench prints ``cpu_minutes``. The README records them.
   * - DR11
     - At 50 steps a cycle each TDC transition is known to 0.48 LSB, against a 0.5 LSB limit.
     - high
     - Each transition is found by bisection over eight runs of 24 aimed reference edges.
     - TDC bench: a bracketing run and four bisection runs of 24 aimed edges a transition, 1.2 to
       1.9 ps resolution; row ``tdc_step`` at every corner. Row ``tdc_dnl`` over ten mismatch samples
       is pending on the samplers' offsets (``sampler_offset``).
   * - DR12
     - The TDC and fine terms of the jitter budget were set below what the bandwidth allows.
     - medium
     - Budget TDC 1.3, DCO 1.0 and fine 0.5 ps. Track bandwidth aimed at 1.3 to 1.5 MHz.
     - Known-answer test in the logic bench (white 17.36 ps quantisation through a first-order
       1.5 MHz response reads the closed-form 1.075 ps within 2 %). Row ``jitter`` (model bench at
       ss, with its TDC, DCO and fine terms printed).

2. Second review
================

A second reading of the plan and the specification raised the cases below. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - With an integer phase error, zero covers a whole 17.4 ps TDC step. The phase drifts across the
       step between fine-code updates, a wander of about 17 ps peak to peak near 1 MHz, while a linear
       model reports 1.7 ps.
     - high
     - The lock point sits on a TDC code boundary: the error is counted in half steps as
       2 (phase - target) + 1, so it is never zero. The jitter row is taken from the time-domain model
       with its real quantisers.
     - Phase detector tests. Row ``jitter`` from the model bench.
   * - R2
     - Five fine bits with 22 unit pairs cannot be binary groups of 16. A binary count of 16 would
       switch 7 pairs in, so tuning reverses above code 180.
     - high
     - Group weights 1, 2, 4, 8 and 7. Counts 16 to 22 set the 7-pair bit and put count - 7 on the
       binary bits.
     - ``fine_distribute`` test over all 256 codes (unit pairs switched equal the code). Ring bench
       at fine codes 64, 180, 181, 192 and 255 at every corner (monotonic; ``doc/runs.md``).
   * - R3
     - The bias reference has a stable zero-current state and no bench starts it from off, so a dead
       or slow bias would still give a cold-lock figure from the budget.
     - high
     - The bias has a start-up circuit. The ring bench starts it from zero by a supply ramp, loaded
       by the 12 headers, and prints its settling time.
     - Ring bench figure ``bias_settle_ns``. The model bench measures the settling from the bias
       enable and the sequencer counts it (SETTLE register) before band search; row ``cold_lock``.
   * - R4
     - Coarse re-centring during tracking with a fixed fine-code jump of 128 can be wrong by 21 LSBs,
       a phase hit of 7 TDC steps.
     - high
     - The coarse step is measured in fine LSBs at start-up over 32 cycles, and both codes change on
       the same clock edge by that ratio.
     - Cocotb case ``drift_one_percent`` through re-centring, and ``relock_fine_at_rail``.
   * - R5
     - After the reference stops, the hold logic on ckr cannot load the saved codes because its clock
       has stopped, so the output runs fast through the outage.
     - high
     - The reference watchdog on DCO/32 switches the bank outputs to the saved history codes when it
       declares the loss. The filter is reloaded from them when ckr returns.
     - Cocotb cases ``gap_each_fraction`` and ``three_missing_edges``; row ``relock``.

3. Review of the first loop
===========================

A reading of the first loop's netlists, benches, logic and one sign-off run raised the cases below.
The table gives the fix made so far and what stays open, each open part with its entry in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - FL1
     - The behavioural settling level replaced samplers, tree, tap buffers and retimers by ideal
       parts of another structure, so the 24-step count jumps of the transistor retimers could not
       show in its lock time.
     - high
     - The settling level keeps behavioural oscillator and counters and copies the transistor
       structure elsewhere (cnt0 retimed twice on ck12, cnt12 twice on ck0, CKR from three flops on
       CK0/4, tap clocks late by the tap buffers), with every delay fitted by a probe run of the
       whole transistor deck in the same bench. The samplers decide at the ideal tap crossings.
     - ``lock_typical`` and ``transistor_lock`` from the fitted settling run, whose note names the
       behavioural parts. ``make settle_transistor`` (hybrid level at every corner, then the whole
       transistor loop at tt) locked on the whole transistor deck at tt in 0.33 us; its hybrid
       runs gave no lock figure, so it stays pending (``settle_transistor``), as do sampler
       thresholds measured at the corner.
   * - FL2
     - The bench, not the logic, sets the count windows by turning the sampler word.
     - high
     - The logic calibrates its own windows where cnt0 - cnt12 steps as the fraction sweeps, at
       start-up and from preset codes. The loop bench drives only ref_in, rst_n and register writes:
       its settling run lets the logic calibrate the windows, and the ten cycles on transistors
       restore the windows read back from it through the register port.
     - Cocotb case ``retimer_delay_sweep``; rows ``transistor_count`` and ``model_freq_step`` at
       every corner. The comparison run checks that no reference period holds a whole DCO cycle more
       than the logic counts (``test_whole_cycle_in_a_reference_period_fails``).
   * - FL3
     - The tuning run needed four crossings in a 1.5 ns window and stopped at 2.33 GHz.
     - high
     - Frequency over every whole period of a dwell's settled 2 ns.
     - ``test_dwell_frequency_from_three_crossings``.
   * - FL4
     - The ten transistor cycles at 200 steps a cycle took 80 to 120 minutes and stopped with a
       time step too small.
     - high
     - Ten cycles at 50 steps a cycle. The time-step failure came from KLU's pivot order with the
       logic's bridges (pivrel 0.1 cures it), and XSPICE's trtol of 1 doubled the step count.
       Tuning runs on the ring and TDC level; the runs on the path to the ten cycles took 13 to
       17.5 CPU-minutes under load at 73d32c2, with the code run and the model comparison beside
       that path in a second ngspice. A restore takes eleven reference edges of register writes
       and start-up handshake before the ten cycles, which take 31 to 54 CPU-minutes under load,
       so the bench's limit is 120 minutes, not the 45 asked.
     - Loop bench at every corner within its limit, printing its CPU minutes. ``make lock_200`` gave
       its first figure at tt (37bcb08); ss and ff have not run at 200 steps (``lock_200``).
   * - FL5
     - The TDC bench samples before the ring turns cleanly forward.
     - high
     - The ring bench's forward 24-tap start, the first reference edge at 10 ns after a check of
       direction, swing and frequency that fails the bench as a ring start-up failure, and edges
       about 1.5 ns apart.
     - ``tdc_step`` at every corner (met); ``tdc_dnl`` pending on the samplers' offsets
       (``sampler_offset``); ``test_tdc_bench.py``.
   * - FL6
     - correction_sign could read +1 from a loop that never corrects.
     - medium
     - Threshold of half the reduction that the model predicts from the same start, and the first
       code change must have the error's sign.
     - ``test_correction_sign_of_held_codes_with_a_residual_is_zero`` and its neighbours.
   * - FL7
     - The measurement decoder mirrored about tap 11.5, the logic about tap 0.
     - medium
     - One definition, about tap 0.
     - ``test_decode_mirror_matches_the_logic_reference``.
   * - FL8
     - The TDC bench runs one fixed code at every corner.
     - medium
     - Each corner is tuned to 2.34 GHz (from -0.5 % to +0.3 %, where the unaimed edges of the
       bracketing run spread over the period) before the first edge.
     - The bench prints ``freq_ghz`` (2.3341 to 2.3399 GHz at the three corners) and stops when its
       widest starting bracket exceeds 2.5 steps; ``test_tdc_bench.py``.
   * - FL9
     - The direction injector's tail has little headroom at ss and no figure shows it.
     - medium
     - The tail ran in triode at ss, and the line's crest stops where the tail runs out of drain
       voltage. Every finger on VBP now runs at half the former current density (vdsat 0.30 to
       0.23 V at ss), and the ring bench prints the swing inside the output range, the injector
       current and the tail's headroom at every corner.
     - Ring bench at tt, ss and ff (``swing_min_v``, ``injector_ua``, ``tail_headroom_mv``).
   * - FL10
     - The line model's L and C have no geometry behind them.
     - low
     - A met5 pair, 3 um wide and 80 um apart, 1.05 mm a segment, gives lseg and cline by the
       functions of ``model/rotary.py``. Its series-loss Q at 2.4 GHz is 0.97, not the 10 to 12 of
       ``line_q``, so the line's Q is still open.
     - ``test_ring_line_section``. The Q is pending (``line_q``).
   * - FL11
     - Tap buffer and retime bench loads differ from the analog level's.
     - low
     - The loop bench runs the analog level itself. The ring and retime benches take CK0 and CK12
       loads from ``pll_analog``: the clock pins of the counter, retimer and divider, measured by
       their charge per edge at tt, and the 10 fF wires. The TDC bench copies the same loads (wire
       estimates, and the counter, retimer and divider as their measured input charge).
     - Ring and TDC benches at every corner, retime bench at ss (``doc/runs.md``).
   * - FL12
     - ngspice outside signoff ran without the kit's start-up settings.
     - high
     - One committed start-up file, used by the project's runner whenever signoff has not set one.
       The sizing tables were regenerated under it and every size comment that cites them was
       re-checked (``doc/runs.md`` section 6); the bias switch drops, the injector tail and the TDC
       pads' skew that no longer match their comments are rows of ``doc/design-notes.md`` section 13.
     - ``test_runner_gives_sign_off_current`` and ``tests/test_sizing_settings.py``.

4. Review of the corners landing
================================

A reading of the netlists, benches, logic and waveform files of a sign-off run of e4fb7a2, with short
decks of single blocks at tt, raised the cases below. Each open part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - CR1
     - The divide-by-2 and divide-by-4 stages toggle in divide-by-1 mode. Their alternating state
       loads ``ckx`` differently every DCO cycle, so clk_out's periods alternate by about 4 ps while
       the ring's own periods spread by 1.4 to 1.7 ps.
     - high
     - The divide-by-2 stage runs on its own clock, gated off outside the divided modes and stopped
       high, and the divide-by-4 stage takes its clocks from two inverters of its own. Divide-by-1
       periods spread 0.07 to 0.25 ps in the output bench; det. jitter 2.48, 3.67 and 2.17 ps in
       the loop bench at tt, ss and ff (design notes section 4, ``doc/runs.md`` section 12).
     - Row ``out_period_div1`` (output bench, every corner) and planted fault
       ``divider_clocked_in_div1``; row ``det_jitter`` with the ring's own spread printed beside it.
   * - CR2
     - The samplers' input capacitance follows the reference phase (2.39 fF with CK high, 1.62 fF
       with CK low, about 1.9 fC of kickback at each edge), so the ring's period steps twice a
       reference cycle.
     - high
     - Open. A sampler with a dummy input pair on the other clock phase (attempt 2 of
       ``sampler_offset``, study branch) shows 1.78 to 1.89 fF in either phase and under 0.004 fC net
       at an edge, and is not in the design yet.
     - ``sampler_offset`` (pending).
   * - CR3
     - The sampler's input pair runs in weak inversion at the taps' crossing common mode while its
       clocked regeneration paths carry about 210 uA, so its offset under mismatch reaches several
       hundred mV and most mismatch samples garble a TDC word.
     - high
     - Open. The LVT resize (attempt 1) cut the offset to 13 mV but loaded each tap with 15.9 fF.
       A PMOS pair in strong inversion with delayed regeneration (attempt 2) gave 38 to 40 mV at
       most over 32 samplers, but up to 1.07 ns of decision time at 1 mV and four times the
       energy a cycle.
     - ``sampler_offset`` and row ``tdc_dnl`` (pending).
   * - CR4
     - The ring fails at crossing corners inside the operating range: no clean start at ss, 1.71 V
       and -40 C, a backward wave kept at ff, 1.71 V and 125 C, and fine_over_coarse 0.799 with fast
       transistors against slow passives.
     - high
     - Open. Waits for the line of CR6, so that the ring mended there is the one that can be built.
     - ``crossing_overlap``, ``crossing_direction``, ``crossing_overlap_rc`` and ``crossings_left``
       (pending); the crossing corners' locked limits are copied and not yet included.
   * - CR5
     - A TDC bench run takes 12 to 16 CPU-minutes on idle cores, and the three corners with ten
       mismatch samples are over half the sign-off run's CPU time.
     - medium
     - The TDC bench runs one transient in ngspice's shared library, sets each reference edge as
       the ring runs, and searches each sampler's own turn, so a run takes 5.4 to 7.1 CPU-minutes
       here against 13.2 before, with the same steps within the resolution, and a mismatch sample
       runs to its end. The 6 CPU-minute budget is not yet met alone at tt.
     - ``tdc_cpu`` and ``ci_time`` (pending).
   * - CR6
     - The line geometry behind ``lseg`` and ``cline`` has a series-loss Q of 0.97, where the model
       takes 10 to 12.
     - medium
     - Open. Waits for a line geometry whose Q the power budget carries.
     - ``line_q`` (pending).

5. Review of the output-path landing
====================================

A reading of the netlists, benches and records of 3992f28, the study sampler of d311331 and the
waveform files of a sign-off run of 3992f28, with short decks of single blocks and a 45 ns cut of the
transistor deck at ss rerun with the taps' common mode saved, raised the cases below. Each open part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - OL1
     - A met5 line pair of Q 11 lowers the loaded Z0 from 49.7 to about 33 ohm. At the present swing
       (1.26 V differential peak) the ring would draw about 20.5 mW and the IP about 30.2 mW at tt.
     - high
     - Open. Waits for the ring re-sized to a line that can be drawn, at a swing of about 1.15 V
       or with power taken out of the output divider and driver.
     - ``line_q`` (pending), row ``power``.
   * - OL2
     - The study sampler's DC offset (19.5 mV rms, about 1 ps at 19 mV/ps) cannot give the 0.535
       LSB of its mismatch sample 1, which needs 2.3 to 2.7 ps rms of edge spread. Most of the spread
       is dynamic, and 0.5 LSB over 240 steps allows about 1.5 ps rms from every source together.
     - high
     - Open. The edge spread is to be measured by source (sampler, tree leaf, tap spacing) and
       each part sized to its share, within a tap load that does not follow the reference phase.
     - ``edge_spread`` and ``sampler_offset`` (pending), row ``tdc_dnl``.
   * - OL3
     - The sign-off run took about 425 CPU-minutes and 79.6 minutes on 8 cores, with nine runs of
       up to 2.7 GB side by side in 24 GB, so a slower host passes CI's 120 minutes.
     - high
     - The locked rows stand loop first, so the loop bench starts at once. Its run in lock starts
       in lock: the logic replays the restore that the settling level wrote through the register
       port in the deck's first picosecond, and each edge is aimed as the ring runs, 131 ns of the
       whole deck against 241 (loop bench 19.8 to 23.7 CPU-minutes a corner against 35 to 40).
       The ring, retime, model and output benches save only what they read and use KLU where no
       figure moves; the shared-library session keeps its save list, so a TDC run holds 1.4 GB
       against 2.2 to 2.7. ``make test`` sets one run per core and per 2.8 GB of memory, and every
       bench prints its CPU minutes and peak memory (``doc/runs.md`` section 14).
     - The ``.ci/run`` records of ``doc/runs.md`` sections 14.3 and 14.4; ``ci_time`` (pending) for the
       CPU minutes.
   * - OL4
     - The single-ended, AC-coupled tap buffers pass the taps' common-mode kick at each reference
       edge to clk_out: the output periods are up to 2 ps short 0.54 ns after each fl0 edge at ss.
     - medium
     - Open. Waits for a tap buffer that takes tap 0 against tap 12 and rejects their common mode.
     - ``tap_common_mode`` (pending), row ``det_jitter``.

6. Faults found in use
======================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - CB1
     - Coarse 15 to 16 stepped 1.22 bit-0 steps; re-centring across it lost lock and ran band search.
     - high
     - Unit-cell bank; history paused after re-centres.
     - Cases ``recentre_*_across_carry``, ``relock_across_carry``.
