Design review
=============

The plan was read by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. The table keeps each failing case, its severity, the fix taken into the plan, and the test or run that covers it now. Where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - Not built yet. The model rows ``bandwidth_min``, ``bandwidth_max`` and ``peaking`` and a model test with known gains need the model bench, which is pending.
   * - R2
     - high
     - TDC_Q was registered on the same edge that changes it, so hold failed and the word mixed two cycles.
     - TDC_Q and CNT_Q are captured on the falling edge of FREF_L, the codes leave on the next rising edge.
     - The controller captures on the falling edge (``rtl/phase_det.sv``), and the transistor loop at tt runs with the TDC and counter driving the cosimulated logic through bridges. The flow rows ``setup_slack`` and ``hold_slack`` with input delays from the benches are pending with the flow.
   * - R3
     - high
     - Taking the integer part of the phase error nearest its prediction folded away an error of exactly 1 UI a cycle, so a wake from FCW 17 to 18 locked at 4.25 GHz.
     - The integer part comes from the count alone. A correction by one is allowed only where a falling edge lies within 2 taps of the retimer's sampling instant.
     - The count unwrap in ``rtl/phase_det.sv`` has no fold, tested in ``tb/``. The cocotb cases (FCW changed during sleep, sleep during band search) and the retimer and counter sweep of FREF over one DCO period are pending.
   * - R4
     - high
     - The full gear schedule plus wake and 8 locked cycles needs 45 cycles, about 43 minutes a corner on transistors.
     - The loop bench writes gear lengths of 4 and 4 and runs at most 24 reference cycles.
     - ``loop`` bench prints ``cycles_run`` and ``time_points``. The full schedule on transistors is a recorded make target, not built yet.
   * - R5
     - high
     - After wake the first phase error could be near zero, so the loop bench tested nothing. A 0.5 UI error in a steep gear clips FINE.
     - The bench sets a step of 0.5 to 0.8 UI. A band hop needs I alone at a FINE limit for 16 cycles.
     - ``loop`` bench prints ``step_ui``. The step is made by delaying the reference edges (second review, case 5). The band hop is not built yet.
   * - R6
     - medium
     - A largest-difference agreement metric failed on TDC quantisation alone in 29 % of pairs.
     - ``model_error_pct`` is the RMS difference over the run as a share of the step, with the corner's measured tap table in the model.
     - Not built yet (model bench pending), with its test of the metric.
   * - R7
     - medium
     - alpha_N walked from reset by 4 LSB a cycle and took 170 cycles at ss, so G was calibrated with a 14 to 22 % error.
     - A successive-approximation search sets alpha_N during band search, and gain calibration waits for it.
     - Not built yet (``tdc_norm`` and the cocotb cold-lock cases are pending). The transistor loop at tt writes alpha_N from the measured taps.
   * - R8
     - medium
     - With the all-off DCO at only 4.7 GHz at ss, band search ended at code 0 and set CAL_FAIL although band 1 covered 4.5 GHz.
     - CAL_FAIL is judged on the chosen band and its neighbour at both fine limits. The DCO is sized for 4.9 GHz all off at ss and 2.7 GHz all on at ff.
     - ``dco`` bench rows ``dco_fmin``, ``dco_fmax`` and ``dco_overlap`` at every corner and at 0 and 100 C. The ``make tables`` ratio of ss to ff inverter delay. The cocotb CAL_FAIL cases are pending.
   * - R9
     - medium
     - A change of FCW while locked reran search and calibration, at least 0.55 us.
     - A table of BAND, I, G and alpha_N for each of the seven words.
     - Not built yet (``cal_table``, the ``retune_stretch`` row and its cocotb case are pending).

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
     - still open
     - At 4.5 GHz the retimer misses a falling edge that comes after FREF_T but before FREF_R, about 50 ps later, so the rule "one edge when dT_R < dT_F" takes off one edge too few and phi_E reads -0.8 UI instead of +0.2.
     - The controller takes off two edges when alpha_N dT_R exceeds 0.5 UI minus the skew held in the ``SKEW`` register (``rtl/phase_det.sv``, decode tests in ``tb/``). The count correction toward the prediction was removed (design failure note "Count correction near the retimer").
     - The loop bench writes ``SKEW`` from the FREF_T to FREF_R delay at the reference buffer's outputs. On transistors the retimer's sampling instant also depends on the TDC's own sampling delay (about 20 to 30 ps), the DCO_R to DCO_T skew and the flop's setup, so a count one too high was seen with the last rising edge 0.32 UI before FREF (design failure note "Step through the retimer's sampling instant"). The retimer and counter sweep that would set ``SKEW`` from simulation is not built and is listed in ``signoff/pending``.
   * - 2
     - fixed
     - With one cycle of latency and an integral path charged during pull-in, a 0.5 UI step had not settled within 2 steps after 24 cycles.
     - The integral gain of each gear is a register, and the loop bench writes zero for acquisition, since the preset codes already hold the frequency.
     - Row ``lock_tt`` of the transistor loop at tt.
   * - 3
     - fixed in part
     - At ff and FCW 12 the TDC often shows only the falling edge, and phi_E and the period estimate need both.
     - With the rising edge missing, phi_E uses dT_F plus half a period. The period sum over cycles with both edges belongs to the alpha_N search, which is not built.
     - The decode test in ``tb/`` with a missing rising edge. The alpha_N part is pending with ``tdc_norm``.
   * - 4
     - not built yet
     - Slow drift across a band edge saturates FINE, and loss of lock fires with the band hop or before it.
     - Saturated FINE counts toward loss of lock only after a hop has been made, or with no band left. A drift case goes into the logic bench.
     - Pending with ``lock_detect``, the band hop and the logic bench.
   * - 5
     - fixed
     - A phase offset written to make the loop bench's step moved the lock point away from 0.6 T, so lock and spur were judged at a phase the design avoids.
     - The offset stays at zero. The bench moves the reference edge at the first sample so that it meets the lock point, then delays the following reference edges by 0.55 UI.
     - The ``loop`` bench prints ``step_ui``, and its trace shows the first sample within one TDC step of zero.
