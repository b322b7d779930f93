Loop bring-up
=============

The loop was first closed with every analog block replaced by a behavioural stand-in, and then each block was swapped for its transistors. Every step below is a run of ``benches/pll_bench.py loop`` at tt (0.70 V, 25 C) with the controller cosimulated through d_cosim and Verilator, 24 reference cycles after wake, gear lengths 4 and 4, and the acquisition integral gain at zero. The stand-ins are in ``benches/behavioural.py`` (a ``d_osc`` oscillator whose period grows linearly with the capacitors switched in, an 8 ps XSPICE delay line with flops, and digital counter, retimer and buffers). Stand-in runs are given the stand-in's parameters instead of measured ones.

Each lock error is the largest phase error over the last 8 reference cycles, in TDC steps, taken from the controller's phase error and from the CLK_OUT edges, whichever is larger.

.. list-table::
   :header-rows: 1

   * - Step
     - Transistor blocks
     - Step size
     - Lock error
     - Time points
     - Outcome
   * - 1
     - none
     - +0.66 UI
     - 1.34 steps
     - 52,544
     - locked 7 cycles after the step
   * - 2
     - counter, retimer
     - +0.66 UI
     - 1.34 steps
     - 52,330
     - same sequence as step 1, 3 minutes
   * - 3
     - counter, retimer, tdc, refbuf, outbuf
     - +0.67 UI
     - 5.22 steps
     - 44,020
     - one count too many in cycle 5, kept by the integral path (see the design failure note "Step through the retimer's sampling instant"), 27 minutes
   * - 4
     - counter, retimer, tdc, refbuf, outbuf
     - -0.58 UI
     - 1.78 steps
     - 43,985
     - locked 7 cycles after the step, with the step now made by a reference delay, 29 minutes
   * - 5
     - all six blocks
     - -0.58 UI
     - 1.22 steps
     - 41,401
     - locked 8 cycles after the step, reference spur -62.3 dBc, analog power 0.64 mW, 34 minutes for the start run and the loop run together

Step 5 was the configuration that ``signoff run`` judged in the ``loop`` bench until the controller's register port changed. Its phase-error sequence and lock transient are drawn in ``doc/plots/loop_phase_error_tt.png`` and ``doc/plots/loop_lock_transient_tt.png`` by ``benches/plot_loop.py``. The start run of step 5 found the DCO 9 MHz slower in the loop than in the bench's own DCO measurement (a drift of +0.036 UI a cycle), and the main run's fine preset was moved by 4 steps to match. Note that these are noiseless runs, so the lock error and the spur show quantisation and settling only, never random jitter.

Loop bench at the three corners
-------------------------------

The ``loop`` bench (``signoff sim signoff/pll.toml loop --corner C``) measures the blocks it needs at its corner, closes the loop on transistors for 13 reference cycles after wake, and then lets the loop settle with every block replaced by a stand-in fitted to those measurements. This is the specification's two-run form, used because the single transistor run to 8 locked cycles took 41 to 78 CPU-minutes a corner. Its steps are listed below in the order in which they run.

1. The bench counts the FINE pins of the ``dco`` subcircuit (127) and stops unless the controller drives that many. A search on the band word at the middle fine word (64) times bands 63 and 95, then takes the period as linear in the band word through the two timed bands nearest 4.5 GHz and times the band it predicts, until two adjacent bands bracket the target. This takes four runs at each corner. The fine ends of the band whose middle word lies nearer the target give the fine gain, and the run at the top fine word (127) gives the duty cycle of DCO_T. Each scan run lasts for 6 timed periods (10 at the fine ends) at the frequency expected for its band. A scan run that finds no operating point with the supply up at time zero is run again with the supply ramped from zero in the first 50 ps.
2. The split retimer search (``measure`` of ``benches/skew_parts.py``) gives the mean tap, the TDC offset, SKEW, the flip width and the retimer's sampling instant. A flip deck of the reference buffer, retimer and counter, with copies of the TDC's clock tree and line input in place of the TDC, runs 12 reference phases over a DCO period at FCW 18 and then 2 ps steps across the bracket; a short deck samples four edges near the flip on the TDC itself and gives each tap's delay, and every point of the flip deck takes the word that this gives. Run beside the retimer sweep's full search (``find_skew`` of ``benches/retimer_sweep.py``) at tt, ss and ff on commit f2be311, it gave SKEW within 0.13 taps of the full search's at 26 to 32 % of its CPU time (design failure note "TDC reading taken with the line at one speed"); those runs are not kept in the repository. The settling run still uses the full search on the stand-ins.
3. The start run holds the codes at the controller's pin levels and raises DCO_EN from a flop on FREF_L at the third reference edge. It gives the age of the last rising edge at the first sample and the mean drift over the next four cycles, and the fine preset is moved by that drift. Four cycles are taken because at ss the ring is still settling after wake (see the design failure note "Model gain at ss after wake").
4. The transistor run writes the codes and gear lengths through the register port while the DCO is parked, leaves out every write that equals its reset value, and lowers SLEEP with the last write (CTRL with LOOP_EN and CAL_BYPASS). The acquisition and middle gears are given a length of 0, because the preset codes already hold the frequency, so the loop runs in the tracking gear (alpha 27/128, rho 3/512, both reset values) from the re-zero on. The first sample is moved onto the lock point (0.6 UI), so the run starts in lock, and the reference is then advanced by a step in 0.5 to 0.8 UI. The bench takes the smallest step for which the linear tracking loop, with the start run's drift, puts a later sample within 0.25 taps of the centre of the count flip. The run ends with the 13th sample after wake.
5. One rise and one fall down the idle TDC line give the delay of every tap. With the scans and the retimer search, this makes the model's corner file (``loop_corner.json`` in the run folder), and the model replays the transistor run from the same codes, first phase error, start-run drift and step. One loop gain is fitted to each of the two phase-error sequences (see below).
6. The settling run (folder ``settling``) replaces every block by the stand-ins of ``benches/behavioural.py``, fitted to this corner. Their parameters and sources are listed in the table below, and the bench log gives one line for each. The full retimer search (``find_skew``), run once on the stand-ins in ``settling/fit``, measures how far the stand-in chain moves the TDC offset and the retimer instant from the delays set, and the TDC clock and FREF_R delays are corrected by those amounts. The same search on the corrected stand-ins gives the SKEW and flip that the registers take. The run then repeats steps 3 and 4 with the same controller for 16 samples, 8 to lock after the step and 8 locked, with the acquisition gear for 8 cycles (rho 0) and the middle gear for 4, at a largest step of 1 ps, because the stand-ins' flops sample at the clock edge itself.

The stand-ins of the settling run take these parameters. The generic ones are delays that the settling figures do not depend on, for the reason given.

.. list-table::
   :header-rows: 1

   * - Stand-in parameter
     - Source
   * - DCO period at the preset codes
     - start run (step 3)
   * - DCO band step and fine unit
     - band scans (step 1)
   * - DCO_T duty cycle
     - scan of the chosen band at the top fine word (step 1)
   * - TDC tap
     - mean of the tap table (step 5)
   * - TDC clock delay
     - TDC offset of the split retimer search (step 2), corrected by the search on the stand-ins
   * - FREF_R delay of the reference buffer
     - retimer instant of the split retimer search (step 2), corrected by the search on the stand-ins
   * - counter stage delay
     - settle time of a full carry of the transistor counter in the loop run (step 4), over five stages
   * - TDC first tap (2 ps)
     - generic: only its difference from the TDC clock delay bears on the reading, and that delay is fitted
   * - FREF_L and FREF_T delay (20 ps)
     - generic: it moves every reference edge alike, and the start run places the first sample on the stand-ins' own edges
   * - flop clock to output (15 ps)
     - generic: the controller captures CNT_Q and TDC_Q at the FREF_L fall 2 ns later, and CKR samples the count well inside the DCO period in which it is settled (the log gives both margins)
   * - output buffer delay (25 ps)
     - generic: the lock error and the spur come from differences of CLK_OUT edges
   * - bridge delays (1 ps in, 8 ps edges out)
     - generic: they lie inside the TDC offset and retimer instant that the stand-in search measures

In the transistor run and its start run the reference is parked at 2 GHz up to the edge at which DCO_EN rises and runs at 250 MHz after it, so the DCO wakes with the same history in both. The reference source drives FREF_IN through 50 Ohm and 100 fF of route. Each transistor run is tried at a largest step of 4.0 ps, then 2.0 ps while the solver stalls, and the loop run starts at the step that completed the start run. Each loop run fails unless FREF_L rises through 20 % and 80 % of the supply once for every reference edge and the controller writes one trace line for each. At ss the reference buffer passes the 2 GHz reference rail to rail, with FREF_L, FREF_T and FREF_R each rising once every 500 ps (a check deck of the buffer, the TDC and the retimer at ss, schematic).

The transistor run gives the count and sign checks, the samples that the prediction replaced, and, over its last 4 cycles, the lock error, the lock point from DCO_T and FREF_T edges corrected by the TDC offset, and the analog power. ``count_errors`` counts the samples whose change of phase error differs by half a UI or more from FCW less the DCO_T periods between the TDC's sampling instants, so a count that misses or adds an edge shows. ``wrong_sign_samples`` counts the samples from the step up to the first change of sign of the phase error, 2 TDC steps or more from zero, whose fine code has moved from the first sample's against the phase error. After the first change of sign the integral path may rightly hold the code on the side of the step, so those samples are not judged. The first three samples do not depend on the loop gain (the start phase, then the step and the drift before the first correction lands), so the model comparison leaves them out. ``model_error_pct`` is the RMS difference of the model's phase errors from the transistors' over samples 4 to 13, as a share of the step. ``model_gain_error_pct`` is 100 |g_model - g_transistor| / g_transistor, where each g is the gain of the linear tracking loop (one cycle of latency) that fits that sequence best over samples 4 to 13 in the least-squares sense. The fit starts from the sequence's first sample and takes the step and the start run's drift as given, because a drift fitted as well trades against the gain over so few samples. The counter's settle time is the longest time from a DCO_C rise to the last ripple bit that it moves, over the full carries of the transistor loop run after wake. The settling run gives the lock error over its last 8 samples (the larger of the trace's and the CLK_OUT edges') and the spur. The bench also prints the time points of the transistor start and loop runs and the CPU minutes of all its runs.

Runs
----

Every run below is a schematic run with the controller cosimulated through d_cosim and Verilator. The figures are noiseless, so the lock error and the spur show quantisation and settling only. CPU minutes are the bench's own processes, scans included, on a machine whose 8 cores were shared with other runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Lock error
     - Spur
     - Step
     - Replaced
     - Lock point
     - Model error
     - Time points
     - CPU minutes
     - Outcome
   * - A
     - ss
     - 1.52 steps
     - -55.6 dBc
     - 0.607 UI
     - 1
     - 0.640 UI (0.76 steps)
     - 
     - 38,682
     - 57.2
     - within 2 steps from the sixth sample after the step, and the fourth sample from the step replaced
   * - B
     - tt
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - stopped in the loop run at 40.22 ns ("timestep too small")
   * - C
     - ff
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - start run stopped at 3.11, 11.11 and 3.11 ns at the three solver settings of the time
   * - D
     - ff
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - start run stopped at 11.11 ns at 4.0 ps and passed at 2.0 ps (14,942 time points), loop run at 2.0 ps stopped unfinished for lack of time
   * - E
     - tt
     - 1.22 steps
     - -60.9 dBc
     - 0.849 UI
     - 1
     - 0.664 UI (1.78 steps)
     - 
     - 42,350
     - 56.0
     - within 2 steps from the fifth sample after the step, and the fifth sample from the step replaced
   * - F
     - tt
     - 0.53 steps
     - -53.5 dBc
     - 0.561 UI
     - 1
     - 0.584 UI (0.41 steps)
     - 12.6 %
     - 27,525
     - 45.9
     - within 2 steps from the seventh sample after wake, and the fifth sample replaced
   * - G
     - ss
     - 0.52 steps
     - -92.3 dBc
     - 0.607 UI
     - 1
     - 0.626 UI (0.50 steps)
     - 6.3 %
     - 26,831
     - 42.7
     - within 2 steps from the seventh sample after wake, and the fifth sample replaced
   * - H
     - ff
     - 0.67 steps
     - -55.2 dBc
     - 0.571 UI
     - 1
     - 0.588 UI (0.40 steps)
     - 8.7 %
     - 52,235
     - 76.0
     - start and loop runs at 2.0 ps after a stall at 1.364 ns at 4.0 ps; within 2 steps from the seventh sample after wake, and the fifth sample replaced
   * - I
     - tt
     - 0.51 steps
     - -52.6 dBc
     - 0.561 UI
     - 1
     - 0.589 UI (0.27 steps)
     - 10.2 % (0.39 %)
     - 25,769
     - 46.5
     - within 2 steps from the seventh sample after wake, and the fifth sample replaced
   * - J
     - ss
     - 0.54 steps
     - -93.9 dBc
     - 0.606 UI
     - 1
     - 0.629 UI (0.55 steps)
     - 5.5 %
     - 25,084
     - 42.0
     - within 2 steps from the seventh sample after wake, and the fifth sample replaced
   * - L
     - tt
     - 0.57 steps
     - -57.1 dBc
     - 0.550 UI
     - 1
     - 0.603 UI (0.07 steps)
     - 5.0 %
     - 25,773
     - 49.7
     - within 2 steps from the seventh sample after wake, and the fifth sample replaced
   * - L
     - ss
     - 0.58 steps
     - -88.1 dBc
     - 0.549 UI
     - 1
     - 0.634 UI (0.65 steps)
     - 8.4 %
     - 25,079
     - 41.0
     - within 2 steps from the seventh sample after wake, and the fifth sample replaced
   * - L
     - ff
     - 2.69 steps
     - -56.1 dBc
     - 0.511 UI
     - 0
     - 0.635 UI (1.18 steps)
     - 9.3 %
     - 47,006
     - 77.5
     - start run at 3.0 ps, loop run at 2.0 ps; held 1.7 to 2.7 steps below lock for 5 samples by the fine preset error, lock row missed
   * - M
     - ff
     - 0.69 steps
     - -59.5 dBc
     - 0.541 UI
     - 1
     - 0.593 UI (0.25 steps)
     - 6.9 %
     - 48,746
     - 63.1
     - start and loop runs at 2.0 ps after a stall at 2.654 ns at 4.0 ps; within 2 steps from the seventh sample after wake, and the fifth sample replaced

Run A is ``signoff sim signoff/pll.toml loop --corner ss`` on a copy of commit 97edbe8 with the loop bench of commit 7984a51 (first solver setting 4.44 ps, 2 fF at FREF_IN). The retimer sweep gave SKEW 3.40 taps and a flip of 0.35 taps, the TDC tap was 11.62 ps and its offset 35.3 ps, and the preset was band 123, fine 29 (3.52 MHz a step). The start run found the first sample 0.100 UI after the last rise and a drift of +0.0138 UI a cycle, so the fine preset was moved to 30. The step of 0.640 UI put sample 4 after it 0.02 taps from the predicted flip centre, and the controller replaced exactly that sample. Run B is the same bench at tt on commit 889292c, before the retimer sweep was built. Run C is the same at ff on commit 794fb5e, with the retimer sweep (SKEW 4.31 taps, flip 0.95 taps). Run D takes the preset, tap, offset, SKEW and flip of run C and runs the start and loop runs of the bench of commit b9db931 through a short driver. At 2.0 ps its start run found the first sample 0.130 UI after the last rise and a drift of -0.0149 UI a cycle (fine preset moved by -3), and the step chosen was 0.515 UI. Run E takes the preset, tap and offset of run B (SKEW 2.60 taps from the buffer skew, flip 2 taps) and runs the start and loop runs of the bench of commit 799fa0a (4.0 ps, no capacitor at FREF_IN) through the same driver, with no stall. The start run found the first sample 0.113 UI after the last rise and a drift of +0.0156 UI a cycle (fine preset moved by +2), and the advance of 0.800 UI gave a first error of 0.849 UI, because the first sample sat 0.028 UI off the lock point. Its CPU minutes cover the start and loop runs only. The stalls of runs B, C and D are described in ``doc/design_failures.rst``.

Runs F, G and H are ``signoff sim signoff/pll.toml loop --corner tt,ss,ff`` on commit 5bede36, the first bench with 16 samples, the 2 GHz parked reference, the search on the period and the model replay, run side by side with other benches on the same machine. The controller was Verilated from the working tree about ten minutes into each run, after commit 150b257 (the wake hop) had been made. The band search took four runs at each corner and found the bands of the earlier runs (107 at tt, 123 at ss, 82 at ff). At tt and ss the start run gave the same first-sample age and drift as the start run of 20 ns parked at 250 MHz (0.099 UI and +0.0157 UI a cycle at tt). At ff both runs stalled at 1.364 ns at 4.0 ps and ran at 2.0 ps. In these runs the model was given the integral of the fine preset before the start run moved it, 2 LSB low at tt and 3 LSB high at ff, so its FINE parted from the transistors' at wake (20 against 22 at tt, 18 against 15 at ff) and the bench printed 12.57 % at tt and 8.67 % at ff. The replay now takes the registers that the loop run wrote (commit 03b50b2). Replayed with that code on the saved trace and corner file of each run, the figures are 3.88 % at tt, 6.26 % at ss (no fine move, the figure printed) and 4.23 % at ff. The model then follows the transistors at every sample within 0.039 UI at tt, 0.052 UI at ss and 0.029 UI at ff.

Runs I and J are ``signoff sim signoff/pll.toml loop --corner tt`` and ``--corner ss`` on commit 59c8e33, which parks the reference at 2 GHz up to the wake edge and loads FREF_IN with 100 fF. The retimer sweep's short search had grown meanwhile to 12 phases and 9 more across the bracket (345 CPU-s at tt). The start run shrank from 14.6 to 11.1 ns and the loop run from 87.8 to 84.3 ns, and the lock errors and lock points moved by less than 0.03 steps and 0.01 UI, and the spurs by less than 2 dB. Run I's model took the unmoved fine preset as in run F and printed 10.18 %, and the replay of commit 03b50b2 on its saved trace gives 0.39 %. The loop bench has not been run at ff on this commit. Every CPU figure was taken while other benches ran on the same machine, and none of the runs kept to the 30 CPU-minutes of a corner.

Run K is the ``loop`` bench at ff inside ``.ci/run`` on a clean clone of commit c889f12, the first run of the bench with 100 fF at FREF_IN and the 3 ps setting at ff. The start run stalled at 2.654 ns at 4 ps and completed at 3 ps. The loop run stalled at 34.1 ns at 3 ps and ran again at 2 ps (47,015 time points, 84.7 CPU-minutes for the bench). The advance of 0.550 UI was chosen to put the fourth sample after it 0.02 taps from the flip centre, but that sample read +0.18 UI (6 steps), and no sample of the run was replaced, so ``replaced_samples`` is 0 at ff. The loop locked from the seventh sample, with a lock error of 1.98 steps over the last 8, a spur of -60.9 dBc, a lock point of 0.622 UI and a model difference of 10.7 %. At tt and ss the same CI run gave the lock error, spur and lock point of runs I and J, and model differences of 0.39 % and 5.47 % with the replay of commit 03b50b2.

Run L is ``.ci/run`` on a clean clone of commit 473f492, whose retimer sweep drives the ring and reference from B sources and shares its search at FCW 18 with the loop and model benches. At tt and ss the start and loop runs completed at 4.0 ps. At ff the start run stalled at 2.654 ns at 4.0 ps and completed at 3.0 ps, and the loop run then started at 2.0 ps, one setting lower, and completed. The start run at 3.0 ps found a drift of -0.0017 UI a cycle and left the fine preset at 19, but in the loop run at 2.0 ps the ring ran about 3 LSB fast at that word, so the loop settled at FINE 14 to 16. Because acquisition is proportional only (rho 0), that offset was held as a phase error of -1.7 to -2.7 steps until the integral of the middle gear pulled it in, and the lock error over the last 8 samples was 2.69 steps, over the lock row. Run H, with both runs at 2.0 ps, had locked within 0.67 steps. The bench now runs the start and loop runs at the same step (4.0 ps, or 2.0 ps after a stall). No sample of the ff run was replaced.

Run M is ``signoff sim signoff/pll.toml loop --corner ff`` on commit 6419baf, whose start and loop runs share their step, with the retimer search at FCW 18 taken from run L. The start run stalled at 2.654 ns at 4.0 ps and completed at 2.0 ps, found a drift of -0.0149 UI a cycle and moved the fine preset by -3, and the loop run completed at 2.0 ps. The fifth sample was replaced, the loop was within 2 steps from the seventh sample, and the lock error over the last 8 samples was 0.69 steps. Its CPU minutes leave out the retimer search.

Runs of the two-run bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor columns come from the ten cycles on transistors: count errors, corrections of the wrong sign, the lock error and lock point over the last 4 samples, the samples replaced by the prediction and the model's RMS difference over the 9 samples after the step. The settling columns come from the settling run on the fitted stand-ins, over its last 8 of 16 samples. Time points are those of the transistor start and loop runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Count errors
     - Wrong sign
     - Lock error, transistors
     - Lock point
     - Replaced
     - Model error
     - Lock error, settling
     - Spur, settling
     - Time points
     - CPU minutes
   * - N
     - tt
     - 0
     - 0
     - 1.43 steps
     - 0.591 UI (0.22 steps)
     - 1
     - 6.1 %
     - 0.57 steps
     - -56.3 dBc
     - 19,324
     - 40.8
   * - N
     - ss
     - 0
     - 0
     - 0.91 steps
     - 0.616 UI (0.31 steps)
     - 1
     - 7.9 %
     - 1.29 steps
     - -70.7 dBc
     - 18,851
     - 39.1
   * - N
     - ff
     - 0
     - 0
     - 1.31 steps
     - 0.586 UI (0.48 steps)
     - 1
     - 7.8 %
     - 0.51 steps
     - -58.3 dBc
     - 36,572
     - 66.5
   * - O
     - tt
     - 0
     - 0
     - 1.43 steps
     - 0.586 UI (0.36 steps)
     - 1
     - 7.7 %
     - 0.57 steps
     - -54.6 dBc
     - 19,315
     - 36.5
   * - O
     - ss
     - 0
     - 0
     - 0.91 steps
     - 0.616 UI (0.31 steps)
     - 1
     - 7.9 %
     - 1.29 steps
     - -83.0 dBc
     - 18,852
     - 35.4
   * - O
     - ff
     - 0
     - 0
     - 1.35 steps
     - 0.580 UI (0.68 steps)
     - 1
     - 5.2 %
     - 0.51 steps
     - -55.2 dBc
     - 36,566
     - 50.8
   * - P
     - tt
     - 0
     - 0
     - 1.43 steps
     - 0.578 UI (0.56 steps)
     - 1
     - 3.3 %
     - 0.57 steps
     - -65.5 dBc
     - 19,333
     - 18.4
   * - P
     - ss
     - 0
     - 0
     - 1.58 steps
     - 0.634 UI (0.64 steps)
     - 1
     - 10.6 %
     - 0.71 steps
     - -61.5 dBc
     - 18,857
     - 15.3
   * - P
     - ff
     - 0
     - 0
     - 1.35 steps
     - 0.600 UI (0.01 steps)
     - 1
     - 6.8 %
     - 0.51 steps
     - -56.8 dBc
     - 36,565
     - 33.0
   * - Q
     - tt
     - 0
     - 0
     - 1.43 steps
     - 0.588 UI (0.32 steps)
     - 1
     - 6.9 %
     - 0.57 steps
     - -68.1 dBc
     - 19,324
     - 19.2
   * - Q
     - ss
     - 0
     - 0
     - 0.93 steps
     - 0.607 UI (0.14 steps)
     - 1
     - 6.5 %
     - 0.71 steps
     - -80.7 dBc
     - 18,856
     - 15.9
   * - Q
     - ff
     - 0
     - 0
     - 1.35 steps
     - 0.598 UI (0.06 steps)
     - 1
     - 6.8 %
     - 0.51 steps
     - -53.1 dBc
     - 36,554
     - 23.9
   * - R
     - tt
     - 0
     - 0
     - 1.37 steps
     - 0.595 UI (0.13 steps)
     - 1
     - 6.3 %
     - 0.57 steps
     - -56.5 dBc
     - 19,435
     - 20.3
   * - R
     - ss
     - 0
     - 0
     - 0.73 steps
     - 0.625 UI (0.48 steps)
     - 1
     - 7.8 %
     - 0.71 steps
     - -58.9 dBc
     - 18,847
     - 18.1
   * - R
     - ff
     - 0
     - 0
     - 1.48 steps
     - 0.602 UI (0.08 steps)
     - 1
     - 10.6 %
     - 0.53 steps
     - -60.8 dBc
     - 36,533
     - 36.5

Runs N are ``signoff sim signoff/pll.toml loop --corner tt,ss,ff`` on a working tree of the two-run bench before commit 6a6c287, which still took SKEW from the retimer sweep's full search (``find_skew``). Runs O are the same on commit 6a6c287, with SKEW from the split retimer search. Both were run side by side with other benches on the same machine. At ff the start run stalled at 2.654 ns at 4.0 ps, and the start and loop runs completed at 2.0 ps. At every corner the transistor run read no count error and no correction of the wrong sign, one sample was replaced by the prediction, and the settling run locked within 2 steps. In run O at ff the step was an advance of 0.530 UI, chosen to put the fourth sample after it 0.03 taps from the flip centre, and one sample of the run was replaced. The split search cut the bench by about 4 CPU-minutes at tt and ss; the ff figures of 66.5 and 50.8 CPU-minutes were taken under different loads of the machine (run O beside six DCO and TDC bench runs), so they don't measure the cut. None of the corners kept to the 30 CPU-minutes of R12 (``loop_time`` in ``signoff/pending``).

Runs P are ``signoff sim signoff/pll.toml loop --corner C``, one corner at a time, on commit 752beda with the varactor DCO of 127 fine units from commit db0e2be copied into the tree, the controller at FINE_BITS 7. The three corners ran two at a time beside other benches on the same machine. The scans found band 108 at tt (1.869 MHz a fine step, preset FINE 59), band 123 at ss (2.343 MHz, FINE 77) and band 84 at ff (1.667 MHz, FINE 70), and the start runs moved the preset by +4, +2 and 0. At ff the start run stalled at 1.368 ns at 4.0 ps, and the start and loop runs completed at 2.0 ps. At every corner the fourth sample after the step was replaced and the transistor run read no count error and no correction of the wrong sign. By stage the bench spent 128, 114 and 117 CPU-seconds on the band scans, 42, 28 and 77 on the retimer search, 777, 596 and 1,626 on the transistor start and loop runs, and 134, 142 and 136 on the settling search and run at tt, ss and ff.

Runs Q are ``signoff sim signoff/pll.toml loop --corner tt,ss,ff -j 2`` on commit 44a25be with the DCO of commit afa1e65 copied into the tree, beside other benches on the same machine. At tt the settling run stopped with its first sample inside the count flip (design failure note "First settling sample inside the count flip"), and the tt row is ``--corner tt`` on commit 2958fd8, whose settling run moved the reference 51.4 ps and ran once more. The scans found band 105 at tt (1.427 MHz a fine step, preset FINE 37), band 121 at ss (1.802 MHz, FINE 36) and band 80 at ff (1.282 MHz, FINE 69), and the start runs moved the preset by +4, +3 and -1. At ff the start run stalled at 1.868 ns at 4.0 ps, and the start and loop runs completed at 2.0 ps. By stage the bench spent 85, 106 and 98 CPU-seconds on the band scans, 32, 29 and 58 on the retimer search, 776, 658 and 1,116 on the transistor start and loop runs, and 241, 133 and 144 on the settling search and runs at tt, ss and ff.

Runs R are the ``loop`` bench inside ``.ci/run`` on a clean clone of commit 2ab7532, with the 127-unit DCO of afa1e65 and the retrimmed reference buffer of ee0091a, each corner beside the other benches of the sign-off run. The scans found band 105 at tt, 121 at ss and 80 at ff, as in runs Q, and the start runs moved the fine preset by +4, +3 and -1. At ff the start and loop runs again completed at 2.0 ps. By stage the bench spent 94, 111 and 106 CPU-seconds on the band scans, 796, 652 and 1,748 on the transistor start and loop runs, and 268, 254 and 250 on the settling search and runs at tt, ss and ff. The ff bench took 36.5 CPU-minutes against 23.9 in runs Q, where its transistor runs took 1,116 CPU-seconds beside fewer other runs.

Runs of the tracking-gear comparison
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From commit 4f55bfa the transistor run takes its step in the tracking gear and lasts 13 samples, and the bench prints ``model_gain_error_pct`` beside ``model_error_pct``. Both compare samples 4 to 13 only. The columns are those of the table above, with the model's gain error added.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Count errors
     - Wrong sign
     - Lock error, transistors
     - Lock point
     - Replaced
     - Model error
     - Model gain error
     - Lock error, settling
     - Spur, settling
     - Time points
     - CPU minutes
   * - S
     - tt
     - 0
     - 0
     - 1.63 steps
     - 0.630 UI (0.78 steps)
     - 1
     - 3.8 %
     - 0.5 %
     - 0.57 steps
     - -56.5 dBc
     - 25,474
     - 30.6
   * - S
     - ss
     - 0
     - 0
     - 1.60 steps
     - 0.638 UI (0.72 steps)
     - 1
     - 10.3 %
     - 4.2 %
     - 0.71 steps
     - -73.6 dBc
     - 24,687
     - 27.7
   * - S
     - ff
     - 0
     - 0
     - 1.69 steps
     - 0.624 UI (0.83 steps)
     - 1
     - 5.6 %
     - 2.0 %
     - 0.51 steps
     - -60.8 dBc
     - 41,868
     - 49.2

Runs S are ``signoff sim signoff/pll.toml loop --corner tt,ss -j 2`` on commit ab64bac and, at ff, ``signoff sim signoff/pll.toml loop --corner ff`` on commit 5ff1103, whose start run took the drift of one cycle. The same ff command on ab64bac gave a mean drift of -0.0072 UI a cycle (-0.0070 to -0.0074 over the four cycles, so the ring does not settle there as it does at ss), the same fine move of -1 and the same advance. Its transistor run gave the figures of the ff row (lock error 1.69 steps, one sample replaced, no count error), with a model error of 5.6 % and a model gain error of 2.0 % (gains 1.016 and 0.996), and its settling run had not finished when this record was written. The runs went side by side with each other and with other benches on the same machine. The start runs gave a drift of +0.0215, +0.0163 and -0.0070 UI a cycle and moved the fine preset by +4, +2 and -1. The advances were 0.565, 0.535 and 0.665 UI, and the fifth sample after the step (the sixth after wake) was replaced at every corner. The loop gains fitted over samples 4 to 13 were 0.980 and 0.975 at tt, 0.977 and 1.020 at ss and 1.017 and 0.997 at ff (model and transistors). The transistor counter settled a full carry in 47.1, 63.2 and 36.7 ps, and the stand-ins' own search put their SKEW at 2.72, 2.09 and 4.54 taps against the transistors' 3.03, 2.32 and 5.10, because the stand-in DCO drives DCO_T and DCO_R from one node. By stage the bench spent 1,366, 1,147 and 2,427 CPU-seconds on the transistor start and loop runs and 303, 304 and 290 on the settling searches and run at tt, ss and ff. At ff the start run stalled at 4.0 ps, and the start and loop runs completed at 2.0 ps.

The tt and ss runs on commit 5ff1103 gave a model gain error of 5.3 and 16.1 % (design failure note "Model gain at ss after wake"), with the other rows met and lock errors on transistors of 0.63 and 1.60 steps. Against runs R, the 13 samples and the longer start run add about 6,000 time points a corner (25,474 against 19,435 at tt). These CPU figures were taken beside other runs and are not a measure of the bench alone. A first run at tt on the working tree before commit 4f55bfa, with the 13 samples and the one-cycle drift, took 23.0 CPU-minutes.

Runs T are the ``loop`` bench inside ``.ci/run`` on a clean clone of commit 0cd4fbb, each corner beside the other benches of the sign-off run. Every loop row was met at tt, ss and ff: lock error on transistors 1.63, 1.60 and 1.69 steps, lock point 0.630, 0.638 and 0.624 UI, one replaced sample at each corner, model error 3.8, 10.3 and 5.6 %, model gain error 0.54, 4.21 and 2.03 %, settling lock error 0.57, 0.71 and 0.51 steps and spur -56.5, -73.6 and -61.1 dBc. The advances were 0.565, 0.535 and 0.665 UI, as in runs S. By stage the bench spent 106, 129 and 118 CPU-seconds on the band scans, 1,174, 986 and 2,579 on the transistor start and loop runs, and 294, 274 and 288 on the settling search and run at tt, ss and ff, 27.4, 24.3 and 51.5 CPU-minutes in all. At ff the start and loop runs again completed at 2.0 ps.
