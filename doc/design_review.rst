Design review
=============

The plan was read by reviewers who had no part in it. They worked concrete cases through it by reading and calculation and reported only faults they could show. The table keeps each failing case, its severity, the fix taken into the plan, and the test or run that covers it now. Where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Gears sized from the open-loop crossover gave a closed-loop tracking bandwidth of 37.5 MHz with one cycle of latency, and an unstable acquisition gear with two.
     - Gears sized in z with one cycle of latency (9/32 and 1/64, 1/4 and 3/256, 27/128 and 3/512). Bandwidth is the closed-loop -3 dB of the reference-to-output phase transfer.
     - Model rows ``bandwidth_min``, ``bandwidth_max`` and ``peaking`` at every corner over FCW 12 to 18, and ``tests/test_model_loop.py``, whose known gains give these figures.
   * - R2
     - high
     - TDC_Q was registered on the same edge that changes it, so hold failed and the word mixed two cycles.
     - TDC_Q and CNT_Q are captured on the falling edge of FREF_L, the codes leave on the next rising edge.
     - The controller captures on the falling edge (``rtl/phase_det.sv``), and the transistor loop at tt runs with the TDC and counter driving the cosimulated logic through bridges. The flow rows ``setup_slack`` and ``hold_slack`` with input delays from the benches are pending with the flow.
   * - R3
     - high
     - Taking the integer part of the phase error nearest its prediction folded away an error of exactly 1 UI a cycle, so a wake from FCW 17 to 18 locked at 4.25 GHz.
     - The integer part comes from the count alone. A correction by one is allowed only where a falling edge lies within 2 taps of the retimer's sampling instant.
     - The count unwrap in ``rtl/phase_det.sv`` has no fold, tested in ``tb/``. Lock needs the count over 32 cycles to equal 32 FCW. The logic bench's cases (FCW changed during sleep, sleep during band search) and the ``retimer_sweep`` bench.
   * - R4
     - high
     - The full gear schedule plus wake and 8 locked cycles needs 45 cycles, about 43 minutes a corner on transistors.
     - The loop bench writes gear lengths of 8 and 4. It runs ten cycles on transistors and lets a run on stand-ins fitted to the corner settle to 8 locked cycles (the specification's two-run form).
     - ``loop`` bench prints ``cycles_run``, ``settling_cycles_run`` and ``time_points``. The full schedule on transistors, a recorded make target, is not built and stands in ``signoff/pending``.
   * - R5
     - high
     - After wake the first phase error could be near zero, so the loop bench tested nothing. A 0.5 UI error in a steep gear clips FINE.
     - The bench sets a step of 0.5 to 0.8 UI. A band hop needs I alone at a FINE limit for 16 cycles.
     - ``loop`` bench prints ``step_ui``, and the step is now an advance chosen from the start run. The band hop waits for the integral alone at a FINE limit for 16 cycles (``tb/cal_test.sv``, the logic bench's band-edge case).
   * - R6
     - medium
     - A largest-difference agreement metric failed on TDC quantisation alone in 29 % of pairs.
     - ``model_error_pct`` is the RMS difference over the run as a share of the step, with the corner's measured tap table in the model.
     - ``model_error_pct`` and its known-answer tests in ``tests/test_model_replay.py``. The loop bench replays the model on its own run, and row ``model_agreement`` judges the figure at tt, ss and ff (see R29).
   * - R7
     - medium
     - alpha_N walked from reset by 4 LSB a cycle and took 170 cycles at ss, so G was calibrated with a 14 to 22 % error.
     - A successive-approximation search sets alpha_N during band search, and gain calibration waits for it.
     - ``rtl/tdc_norm.sv``, the logic bench's cold-lock cases at the tap delays of ss and ff, and row ``cold_lock``. The search settles within 2.6 % rather than 1 % (``doc/design_failures.rst``).
   * - R8
     - medium
     - With the all-off DCO at only 4.7 GHz at ss, band search ended at code 0 and set CAL_FAIL although band 1 covered 4.5 GHz.
     - CAL_FAIL is judged on the chosen band and its neighbour at both fine limits. The DCO is sized for 4.9 GHz all off at ss and 2.7 GHz all on at ff.
     - ``dco`` bench rows ``dco_fmin``, ``dco_fmax`` and ``dco_overlap`` at every corner and at 0 and 100 C. The ``make tables`` ratio of ss to ff inverter delay. The logic bench's case with a target outside the range.
   * - R9
     - medium
     - A change of FCW while locked reran search and calibration, at least 0.55 us.
     - A table of BAND, I, G and alpha_N for each of the seven words.
     - ``rtl/cal_table.sv``, stretch row ``retune_stretch`` of the model bench, and the logic bench's FCW change cases.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Case
     - Status
     - Failing case
     - Fix
     - Covered by
   * - 1
     - fixed
     - At 4.5 GHz the retimer misses a falling edge that comes after FREF_T but before FREF_R, about 50 ps later, so the rule "one edge when dT_R < dT_F" takes off one edge too few and phi_E reads -0.8 UI instead of +0.2.
     - The controller takes off two edges when alpha_N dT_R exceeds 0.5 UI minus the skew held in the ``SKEW`` register (``rtl/phase_det.sv``, decode tests in ``tb/``). The count correction toward the prediction was removed (design failure note "Count correction near the retimer").
     - SKEW and FLIP now come from the retimer sweep at each corner (``benches/retimer_sweep.py``), and a sample inside the flip window is replaced by its prediction. See R10 below.
   * - 2
     - fixed
     - With one cycle of latency and an integral path charged during pull-in, a 0.5 UI step had not settled within 2 steps after 24 cycles.
     - The integral gain of each gear is a register, and the loop bench writes zero for acquisition, since the preset codes already hold the frequency.
     - Row ``lock_tt`` of the transistor loop at tt.
   * - 3
     - fixed
     - At ff and FCW 12 the TDC often shows only the falling edge, and phi_E and the period estimate need both.
     - With the rising edge missing, phi_E uses dT_F plus half a period. The period sum over cycles with both edges belongs to the alpha_N search, which is not built.
     - The decode test in ``tb/`` with a missing rising edge. ``rtl/tdc_norm.sv`` sums T_D only over cycles with both edges.
   * - 4
     - fixed
     - Slow drift across a band edge saturates FINE, and loss of lock fires with the band hop or before it.
     - Saturated FINE counts toward loss of lock only after a hop has been made, or with no band left. A drift case goes into the logic bench.
     - ``rtl/lock_detect.sv`` and the logic bench's band-edge drift case.
   * - 5
     - fixed
     - A phase offset written to make the loop bench's step moved the lock point away from 0.6 T, so lock and spur were judged at a phase the design avoids.
     - The offset stays at zero. The bench moves the reference edge at the first sample so that it meets the lock point, then delays the following reference edges by 0.55 UI.
     - The ``loop`` bench prints ``step_ui``, and its trace shows the first sample within one TDC step of zero.

Review of the first transistor loop
-----------------------------------

The landed loop was read as a whole: netlists, benches, logic, the loop's trace and the sign-off run. The revised plan was then read once more. Each finding is listed with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - high
     - SKEW was written from the FREF_R-to-FREF_T delay at the buffer outputs, 2 to 3 taps above the retimer's instant as the TDC sees it, so a last rising edge 0.28 to 0.37 UI before FREF read +1 UI.
     - SKEW (Q6.2 taps) and the flip width FLIP are measured at each corner on refbuf, tdc, retimer and counter. A sample inside the flip window is replaced by its prediction for that cycle, and a re-zero in the window waits.
     - ``retimer_sweep`` rows ``retimer_count_errors`` and ``retimer_skew_spread`` at every corner, FCW 12 and 18. The loop and model benches write SKEW and FLIP from the split retimer search (``benches/skew_parts.py``), which gave SKEW within 0.13 taps of ``find_skew`` at tt, ss and ff in runs on commit f2be311. ``tb/decode_test.sv`` tests the window and the re-zero wait.
   * - R11
     - high
     - Gear lengths 4 and 4 left 1.2 to 2.9 TDC steps over the last 8 of 24 cycles.
     - The loop bench writes acquisition 8 cycles (rho 0) and middle 4.
     - Rows ``lock_tt`` and ``lock``, and ``model_agreement``: the loop bench replays the model on its own codes, step and gear schedule.
   * - R12
     - high
     - The loop bench took 34 minutes at tt, half of it in the parked register preamble.
     - Writes equal to reset values are left out, SLEEP falls with the CTRL write, the reference runs at 2 GHz while the DCO is parked, and the band is found from the period in 6 DCO runs. The bench takes the two-run form: ten cycles on transistors started in lock, with rows on the count, the sign of the correction and the lock over the last 4 cycles, and a settling run on fitted stand-ins for the lock error and spur over 8 locked cycles. SKEW comes from the split retimer search.
     - ``loop`` prints ``time_points`` and ``cpu_minutes``, and rows ``loop_count``, ``loop_correction_sign`` and ``loop_transistor_lock`` judge the transistor run. Runs O of ``doc/loop_bringup.rst`` took 36.5, 35.4 and 50.8 CPU-minutes at tt, ss and ff. With the tracking-gear step of R29 the clean-clone CI of 0cd4fbb took 27.4, 24.3 and 51.5, so ff is over 30, listed in ``signoff/pending`` (``loop_time``). The bench logs the CPU of each stage.
   * - R13
     - high
     - A clean-clone sign-off took about 320 CPU-minutes.
     - The DCO bench times only the bands its rows need (full sweep in ``make dco_sweep``), and the TDC bench is shortened.
     - ``/usr/bin/time`` around ``.ci/run``, because ``build/signoff/pll/report.json`` keeps the wall seconds of each check and no CPU time, and the benches' own CPU logs. The clean-clone CI of 2ab7532 took 163 CPU-minutes in all, tests and faults included, within the 200 of the goal, and that of 0cd4fbb 221, over it again (``cpu_budget`` in ``signoff/pending``). Before them, the CI of 473f492 took about 350 and that of d20f658 293.
   * - R14
     - high
     - No row judged the counter, retimer, refbuf or outbuf, so signoff never ran their benches, and an early stop printed nothing.
     - The plan's block budgets are rows of the project's own at every corner, and a deck that stops early prints figures that fail them.
     - Rows ``counter_count``, ``counter_settle``, ``retimer_delay``, ``retimer_resolve``, ``refbuf_fref_t_edge``, ``refbuf_skew``, ``outbuf_edge``, ``outbuf_duty``, ``dco_duty_fcw12``, ``dco_duty_fcw18``, ``tdc_clock_skew``. ``tests/test_block_benches.py`` tests the early-stop path.
   * - R15
     - medium
     - 63 equal fine units give 82 MHz of range at ff and a 3.76 MHz step at ss.
     - Fine bank of about 140 units or two thermometer banks. The logic's fine word width is the parameter FINE_BITS.
     - 127 thermometer varactor units (R39), rows ``dco_fine_range`` and ``dco_fine_step`` met with both wire loads. ``tb/cal_test.sv`` also runs at FINE_BITS 8.
   * - R16
     - medium
     - SLEEP reached the state flops unsynchronised and could freeze any fine code.
     - Two-flop synchronisers on SLEEP and the write toggle.
     - ``tb/reg_test.sv`` (40 offsets), the cocotb case with SLEEP and the toggle at random offsets, and a Yosys check in the logic bench that both pass two flops.
   * - R17
     - medium
     - The lock error subtracts the mean phase, so a moved lock point passed.
     - The loop bench prints the lock point from DCO_T and FREF_T edges over the last 4 cycles of its transistor run, corrected for the TDC's sampling offset.
     - Row ``lock_point`` (0.6 UI within 2 TDC steps), with known-answer tests in ``tests/test_loop_measure.py``.
   * - R18
     - medium
     - The README quoted figures from a run other than the one its plots came from.
     - One run is quoted for each figure, and each figure names its run.
     - README results table. The loop plots are drawn from the tt run of the clean-clone CI that the README's loop table quotes. The DCO tuning plots come from ``make dco_sweep`` (``doc/dco_sweep.rst``).
   * - R19
     - medium
     - The DCO's frequencies and the tap measurement had no test.
     - dco_post recomputes every frequency with the tested waveform code and fails beyond 0.5 %. measure_tap has a known-answer test.
     - ``tests/test_dco_post.py``, ``tests/test_pll_bench.py``.
   * - R20
     - medium
     - The DCO bench parked 40 ps, measured duty at one band into a stand-in, and hid a non-monotonic code by sorting.
     - The ring parks 20 ns before the fine staircase, duty is measured at the FCW 12 and 18 bands into the TDC's input, and order is checked by code.
     - Rows ``dco_band_order``, ``dco_fine_order``, ``dco_duty_fcw12``, ``dco_duty_fcw18``.
   * - R21
     - medium
     - The counter bench ran at 4.5 and 5.0 GHz while band search visits up to 8.3 GHz.
     - The counter counts the DCO itself with every capacitor out, the corner's highest frequency.
     - Row ``counter_count`` at every corner and temperature.
   * - R22
     - low
     - FREF_T was loaded by 96 fins and 12 fF, and the comparator clock edges were not timed.
     - FREF_T drives the TDC cell in the refbuf bench, and the TDC bench times the comparator clocks.
     - Rows ``refbuf_fref_t_edge``, ``refbuf_skew`` (met at every corner since R41) and ``tdc_clock_skew``.
   * - R23
     - low
     - Missing pending rows, wording, kit paths and a plot label.
     - Rows ``wireload`` and ``datasheet`` added, scripts take the kit from PDK_ROOT, the plot label follows the run.
     - ``signoff/pending`` printed by CI.
   * - R24
     - high
     - SKEW read as the dT_F of the flip would take two edges off always.
     - SKEW = N/2 - dT_R at the flip, the same at FCW 12 and 18 within a tap.
     - Row ``retimer_skew_spread``.
   * - R25
     - high
     - At ff a 20 C drift needs a band hop after 16 cycles at the fine limit, 0.52 to 0.81 us.
     - On wake the logic counts 8 cycles at the frozen codes and hops the nearest whole number of band steps before acquisition.
     - Row ``relock`` of the model bench at every corner, and the logic bench's relock cases at ss and ff on measured corner files. The hop keeps FINE 16 LSB inside either end and never turns back. A hop of two or more bands leaves out its last step, counts again at the new band and then takes it, because a step that carries into a high band bit is up to 1.44 times BAND_STEP (``tb/wake_hop_test.sv``, ``tests/test_model_hop.py``).
   * - R26
     - medium
     - An advancing step put a sample in the flip window for only a few step sizes.
     - The bench chooses the advance from the start run so that a sample lands in the window.
     - Row ``replaced_samples`` (at least 1). It was met at tt and ss and missed at ff in the clean-clone CIs of c889f12 and 473f492, where the start and loop runs at ff ran at different steps. With both runs at one step it is 1 at ff (run M of ``doc/loop_bringup.rst``).
   * - R27
     - medium
     - A multi-bit input synchronised bit by bit could read FCW 15 to 16 as any word between.
     - Address, data and the write bit are held by the tile and captured on the synchronised edge of one write toggle.
     - ``tb/reg_test.sv`` (FCW stepped between 15 and 16), the cocotb case with the toggle and data at random offsets, and ``doc/registers.rst``.
   * - R28
     - medium
     - A 2 ps sweep over a period at two words cost about 86 CPU-minutes over three corners.
     - One-tap steps over the period and 2 ps steps near the flip, as a make target. The sign-off bench spreads 12 phases over the period at FCW 18 and 8 at FCW 12, with 2 ps steps across the flip.
     - ``make retimer_sweep_full``, recorded in ``doc/retimer_sweep_full.rst`` (no count error at tt, ss or ff). The short bench took 3.4, 3.0 and 7.7 CPU-minutes of ngspice in the clean-clone CI of 2ab7532. The full record predates the B sources and the reference buffer's retrim and is listed in ``signoff/pending`` (``retimer_sweep_full``).

Review of the self-calibrating loop
-----------------------------------

The landed controller, model, logic bench, two-run loop bench, block benches and doubled-wire-load table were read again, one reader each on the analog blocks, on the loop, model and logic, and on verification and CI cost. A second reading of the changed plan added R44 to R48. Rows marked open are not built yet and stand in ``signoff/pending`` or in the list below the table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R29
     - high
     - ``model_error_pct`` compares samples of the acquisition gear with rho 0, one of them equal by construction, so it passes a model whose loop gain is off by -35 to +50 %.
     - The transistor run takes its step in the tracking gear, leaves out samples fixed by construction, and fits a loop gain to both sequences (``model_gain_error_pct``, at most 10 %).
     - The loop bench's transistor run takes its step in the tracking gear over 13 samples and fits one loop gain to each sequence over samples 4 to 13, with the drift from the start run. Project row ``model_gain_error``: 0.54, 4.21 and 2.03 % at tt, ss and ff in the clean-clone CI of 0cd4fbb, beside ``model_agreement`` (3.78, 10.32 and 5.62 %). ``tests/test_model_replay.py`` reads 20 % for a model of gain 0.8 against transistors of gain 1.0 and 25 % with the two swapped, within a point, because the share is of the transistors' gain, and refuses a sequence too short or not finite.
   * - R30
     - medium
     - The settling run's counter and retimer stand-ins, the stand-in duty cycle and two offsets found at tt are used at every corner.
     - Every stand-in parameter comes from the bench's own runs at its corner, and the log names its source.
     - The loop bench log names the source of every stand-in parameter. DCO period, band and fine steps and DCO_T duty cycle come from the scans and the start run, the tap from the line run, the TDC clock and FREF_R delays from the transistors' TDC offset and retimer instant, and the counter's stage delay from the settle time of the transistor counter in the loop run. The buffers' common delays, the flops' clock-to-output delays and the bridges stay generic, as the README's loop section says.
   * - R31
     - medium
     - alpha_N is held while locked, and the TDC span moves 8.7 % from 0 to 100 C.
     - A model case drifts the DCO and taps from 0 to 100 C while locked. Where a row fails, alpha_N is updated again in each wake's acquisition.
     - The model bench's drift case at tt, ss and ff, with the taps measured at both ends of 0 to 100 C, and project rows ``drift_bandwidth_min``, ``drift_bandwidth_max``, ``drift_peaking``, ``drift_lock_error`` and ``drift_lock_held``. Bandwidth, peaking and lock error hold with alpha_N held, so alpha_N is not updated on wake. LOCKED was lost after tracking hops across band carries, which an integral trim two steps after each hop now cures (``tb/track_hop_test.sv``, ``tests/test_track_hop.py``). The logic bench's ``drift_range_ss`` and ``drift_range_ff`` hold LOCKED over the whole range and back.
   * - R32
     - medium
     - The logic bench's ss and ff cases share the tt stand-in DCO and differ only in tap delay.
     - Case files generated from the model bench's measured corner files.
     - ``tests/cases/logic_ss.json`` and ``logic_ff.json`` are copied by ``tests/cases/logic_corner_make.py`` from the model bench's corner files (``measured_ss.json``, ``measured_ff.json``, ``make logic_corners``), and ``tests/test_logic_corners.py`` fails when ``analog/dco.sp`` differs from the netlist measured. The relock cases at ss and ff check the band count of the wake hop, and at ff FCW 12 the hop crosses three bands.
   * - R33
     - medium
     - ``tb/run_tests.sh`` turns wrapper failures into misses.
     - The switch goes.
     - ``tests/test_missing_parts.py`` runs ``tb/run_tests.sh`` in a copy without ``benches/cosim/pll_cosim.sv`` and expects it to fail.
   * - R34
     - high
     - The model bench falls back to SKEW 0 when the retimer search cannot be imported.
     - The fallback goes, and a missing search fails the bench.
     - ``tests/test_missing_parts.py`` runs the model bench in a copy without ``benches/skew_parts.py`` and expects a non-zero exit and no figure.
   * - R35
     - medium
     - The decks' own measurements of refbuf skew, outbuf edge and the retimer's worst phase have no known-answer tests.
     - Each is run on PWL sources with known edges.
     - ``tests/test_deck_measures.py`` runs each deck's own control block on PWL edges: skew farther from 50 ps in either order, the slower edge in either order, the worst of 24 phases wherever it lies, and an edge that never comes.
   * - R36
     - medium
     - ``benches/wireload.py`` judges rows itself and disagrees with signoff on ``dco_fine_step``, which holds at ss only.
     - ``make wireload`` runs ``signoff run`` in both copies and only tabulates the two reports.
     - ``make wireload`` runs ``signoff run --only spec`` in both copies and tabulates the two ``report.json`` files with signoff's verdicts (``doc/wireload.md``, every DCO, TDC and counter row passed with both loads on 08d88e2). ``signoff run --only`` takes checks and groups but not rows, so each copy gets a configuration with only the dco, tdc and counter benches.
   * - R37
     - medium
     - The pending list quoted runs on a loaded machine and missed the 30-minute CI aim.
     - Pending rewritten from the last clean-clone run.
     - ``signoff/pending``, rewritten from the clean-clone CI of 0cd4fbb, with the rows ``loop_time``, ``ci_time`` (the specification's 30-minute aim, 73.6 minutes), ``cpu_budget`` (221 CPU-minutes against 200), the stale record of ``make retimer_sweep_full`` and the plan's transistor make targets that are not built.
   * - R38
     - high
     - Band capacitors trimmed against one 0.15 fF switch node open a gap of -31.7 to -50.4 % between bands 31 and 32 with doubled loads.
     - Bits 4 to 6 are built from 16-unit cells on every node, bit 3 is one plate a node, and every plate is sized against 0.225 fF of wire, between the two loads.
     - ``make wireload`` on 486da18 (``doc/wireload.md``): least overlap 41.3 % with normal and 42.3 % with doubled loads, both at ss and 0 C.
   * - R39
     - high
     - A fine unit smaller than its switch node keeps 46 % of its step, and 63 such units cannot meet the range at ff and the step at ss.
     - 127 thermometer pmos varactors (one fin, 30 nm) with the gate on the ring node and source and drain on the FINE line. The logic's fine word is 7 bits.
     - ``make wireload`` on 486da18: fine range at least 163.2 MHz (ff, 0 C) and fine step at most 2.01 MHz at ss, with both loads. Duty rows 49.1 to 50.5 %.
   * - R40
     - high
     - fmax is 4.77 GHz at ss and 100 C with doubled loads, and the counter is never run with doubled loads.
     - Ring and bank rebuilt for at least 4.95 GHz there. ``make wireload`` also reruns the counter.
     - ``make wireload`` on 486da18: 5.05 GHz at ss and 100 C with doubled loads, and every counter row met with both loads (worst settle 74.5 ps).
   * - R41
     - medium
     - FREF_R trails FREF_T by 63.1 ps at ss, because the FREF_T stage was sized for 48 comparators.
     - FREF_T stage sized for the TDC's clock inverter, and a TDC-branch delay whose spread over the corners follows the FREF_R delay.
     - Row ``refbuf_skew``: 50.1, 52.7 and 50.2 ps at tt, ss and ff, and 49.0 to 52.5 ps at the crossings (``doc/crossings.rst``).
   * - R42
     - medium
     - The DCO's second tap buffers drive a fan-out of 0.25, which gives 1 to 2 ps edges at ff and stalls the solver.
     - Tap buffers of 1 and 2 fins (3-fin pmos in DCO_T's second stage to centre its duty cycle).
     - Duty rows of the ``dco`` bench. The ff runs at 4 ps are open: the loop bench's start run still stalls at 4 ps and both transistor runs take 2 ps, and the retimer sweep's first settings still stop at ff and finish on its retries (7.7 CPU-minutes of ngspice at ff in the clean-clone CI of 2ab7532, within its time). ``loop_time`` in ``signoff/pending``.
   * - R43
     - low
     - Bandwidth read as the open-loop crossover fails the 12 to 18 MHz row.
     - The documents state that bandwidth is the -3 dB point of the closed-loop reference-to-output phase transfer.
     - ``doc/controller.rst`` and the README. The model test of known gains is ``tests/test_model_loop.py``.
   * - R44
     - high
     - Pointing signoff at doubled-load copies of the blocks alone would leave the TDC bench's own ``cwire`` at normal loads.
     - Two copies of the tracked files, the second with every ``cwire`` doubled. The run fails where a bench's doubled figures all equal its normal ones.
     - ``benches/wireload.py`` doubles every default in the blocks, decks and bench scripts and fails where a wired file has none, or where a bench's doubled figures all equal its normal ones (``tests/test_wireload.py``). The TDC step moves from 11.88 to 15.67 ps at ss and 100 C.
   * - R45
     - high
     - CI cannot pass in 120 minutes on 2 cores.
     - CI runs on 8 cores within 90 minutes, and the 200 CPU-minute goal stays pending.
     - CI log: ``.ci/run`` on a clean clone of 0cd4fbb took 73.6 minutes of wall time and 221 CPU-minutes on 8 cores, tests and faults included. The 30-minute aim stands in ``signoff/pending`` as ``ci_time``, and the 200 CPU-minute goal as ``cpu_budget``.
   * - R46
     - medium
     - A mismatch budget of 5 CPU-minutes a corner is too little to time 48 comparators.
     - At most 25 CPU-minutes over the three corners, one line run and one comparator run a seed.
     - ``tdc_mismatch`` bench: 5.2, 4.7 and 4.8 CPU-minutes at tt, ss and ff (``signoff sim`` on a8f8d87), rows ``tdc_span_mismatch`` and ``tdc_step_mismatch`` met.
   * - R47
     - medium
     - A fine bank sized for 120 MHz at ff leaves about 12 % of overlap at ss.
     - The fine bank is sized against 1.3 times the widest band spacing of each corner under both loads.
     - The fine range covers at least 1.41 times the widest band spacing at every corner and load (``dco_overlap`` in ``doc/wireload.md``).
   * - R48
     - medium
     - A one-tap dither in tracking adds about 3.4 ps rms at ss.
     - No dither, and alpha_N stays held in tracking.
     - The controller has no dither, and alpha_N stays held in tracking because the drift case of R31 meets its rows without an update. The random jitter estimate (``jitter`` row) is 2.03 ps at ss.
