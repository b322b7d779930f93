Controller
==========

The controller closes the loop once per reference cycle on FREF_L. It captures TDC_Q and CNT_Q on the falling edge of FREF_L, computes the phase error and the filter in the second half of the cycle, and sends BAND and FINE from registers on the next rising edge, so the loop has exactly one cycle of latency. The registers and the write-toggle protocol are listed in ``doc/registers.rst``. This page gives every rule, format and rounding that the model must mirror bit for bit.

In what follows an edge is a rising edge of FREF_L. The sample processed at edge k is the TDC word and count captured at the falling edge before it, which belong to reference edge k-1. Every register named below changes only on an edge.

Formats
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
   * - phase error phi_E, R_R
     - Q16.16 UI, 32 bits, two's complement, wrapping
   * - R_V
     - whole UI, 16 bits, wrapping
   * - alpha_N
     - Q0.15 UI per tap, 12 bits
   * - integral I
     - Q16.16 UI per cycle, signed, 32 bits
   * - G
     - Q10.6 fine LSB per (UI per cycle), 16 bits
   * - alpha, rho of the gears
     - Q0.8 and Q0.12
   * - SKEW, FLIP
     - Q6.2 and Q4.2 taps
   * - band step
     - Q0.16 UI per cycle per band LSB

The fine word has ``FINE_BITS`` bits (parameter of ``pll_ctrl``, 7 by default for the 127-unit fine bank), and ``fine_pins`` has 2^FINE_BITS - 1 thermometer pins. FINE_MAX below is 2^FINE_BITS - 1 (127), and the hop margin M is 2^(FINE_BITS-3) fine LSB (16), an eighth of the range. Word w drives ``fine_pins[i]`` high for i < FINE_MAX - w, so the units fill from pin 0 as the word falls.

Synchronisers
-------------

SLEEP and REG_TOGGLE each pass two flops on FREF_L before any other flop sees them. Both flops of the SLEEP synchroniser reset to 1, so the DCO starts parked. The synchronised SLEEP (``asleep``) is the only form of SLEEP that the sequencer reads, and DCO_EN is a flop loaded with its inverse. DCO_EN therefore changes on the third edge after SLEEP changes, and the sequencer changes state on that same edge. The logic tests (``tb/run_tests.sh``) check in Yosys that SLEEP and REG_TOGGLE each reach one flop only.

The toggle's synchronised copy is compared with a third flop. On the edge at which they differ (the third edge after the toggle) the controller samples REG_WRITE, REG_ADDR and REG_WDATA straight from the pins, which the tile holds steady, and no multi-bit input passes a synchroniser of its own. A write takes effect on that edge. REG_RDATA is a register loaded on every edge with the register at the captured address, and on the capture edge with the register at the new address.

Phase detection
---------------

The TDC word is first cleaned of single-tap bubbles by a majority of three taps (taps 0 and 47 are kept as they are). The first two transitions from tap 0 give the edges: when tap 0 is high the first transition is dT_R and the second dT_F, and the other way round when it is low. An edge that is not found is missing.

Phases inside the edge rule are Q.18 UI, in which a tap count with three fraction bits times alpha_N is exact:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Q.18 value
   * - rise phase r18
     - alpha_N x 8 dT_R; alpha_N x 8 dT_F + 2^17 when the rise is missing; 0 when both are missing
   * - retimer phase p18
     - r18 + alpha_N x 2 SKEW (SKEW as its Q6.2 code)
   * - window w18
     - alpha_N x (8 + FLIP) (FLIP as its Q4.2 code)

Two edges are taken off the count when p18 > 2^17, and one otherwise. The sample lies in the window when \|p18 - 2^17\| <= w18. The fraction r used in phi_E is r18 / 4 in Q.16, which is exact.

With cnt the 5-bit count, cnt_prev the count of the last processed sample, off the edges taken off now and off_prev those taken off at the last processed sample, the count is unwrapped as

R_V[k] = R_V[k-1] + ((cnt - cnt_prev) mod 32) - off + off_prev

R_R[k] = R_R[k-1] + FCW x 2^16

phi_measured = R_R[k] - R_V[k] x 2^16 - r

The loop uses phi_E = phi_measured, except for a sample in the window, which is replaced by its prediction 2 phi_E[k-1] - phi_E[k-2], where phi_E[k-1] and phi_E[k-2] are the two last values that the loop used. R_V, cnt_prev and off_prev take the sample's own values whether it is replaced or not, so the next sample outside the window undoes a wrong edge count through off_prev. The count is never moved toward a prediction. Note that a phase that rests inside the window, which only happens when the DCO runs on frequency with an error inside the window, leaves the loop on predictions until the integral moves the phase out.

Re-zero
-------

At a re-zero the count and reference accumulator restart from the sample:

R_V = cnt - off, R_R = R_V x 2^16 + 39322 + PHASE_OFFSET (sign-extended)

so the fractional part of R_R is 0.6 UI (39322 / 65536) plus the offset, and phi_E = R_R - R_V x 2^16 - r. The re-zero sample is never replaced, and both stored values of phi_E are set to it. A re-zero whose sample lies in the window waits for the next sample. A DCO that runs exactly on frequency can rest inside the window, so after seven waiting samples the eighth sample re-zeros whatever its position.

Sequencer
---------

The sequencer leaves PARKED on the edge that sees SLEEP low through the synchroniser, which is also the edge on which DCO_EN rises. START lasts one cycle, because its sample was taken while the DCO was parked. The next sample re-zeros (REZERO, above), and the re-zero edge picks the path:

- with CAL_BYPASS set, or after calibration or a wake hop, TRACK (acquisition starts with the re-zero sample);
- with a valid table entry for FCW, COUNT (the wake count and hop);
- otherwise SEARCH, a cold calibration: band search, coverage check (COVER), gain calibration (GAIN), a second re-zero and TRACK.

.. list-table::
   :header-rows: 1

   * - From
     - Event
     - To
   * - any
     - synchronised SLEEP high
     - PARKED
   * - any running state
     - accepted FCW write with a new word
     - REZERO
   * - any running state but FAIL
     - LOOP_EN clear
     - REZERO, where the sequencer waits
   * - SEARCH, COVER
     - coverage found / not found
     - GAIN / FAIL
   * - GAIN
     - gain measured / no gain
     - REZERO, then TRACK / FAIL
   * - COUNT
     - count done
     - HOP
   * - HOP
     - second count due (Wake count and hop, below)
     - COUNT
   * - HOP
     - no further hop
     - REZERO, then TRACK
   * - TRACK
     - loss of lock
     - COUNT

No code moves in PARKED, and FAIL holds every code until SLEEP or a new FCW. With LOOP_EN clear the sequencer stays in REZERO, re-zeroing on every sample outside the window, and the codes hold. Setting LOOP_EN again takes the path of a wake. The state is shown in STATUS[15:12], where COVER is shown while the band search checks coverage, and RUNNING (STATUS[0]) is set in TRACK.

Counts
------

Band search, coverage, gain calibration and the wake count all measure the phase that the DCO gains at fixed codes from phi_E, without a divider. They use phi_measured, never the prediction, because a prediction right after a re-zero or a code change carries the wrong slope. A count of N cycles runs on the edges of its own state, numbered from 0 at the first edge after the one that sent its codes:

- edge 0 settles (its sample was taken before the new codes took effect);
- edges 1 to 4 store four start phases and whether each sample lay in the window;
- edge N + j (j = 1 to 4) ends the count with delta = phi_measured - (start phase of edge j) at the first j for which neither sample lies in the window, because a sample inside the count flip may carry a wrong edge count, and edge N + 4 ends it wherever its samples lie.

The edge that ends a count sends the next codes, so a count of N cycles takes N + 2 to N + 5 edges. The phase gained is N FCW - delta, so the DCO is faster than the target when delta < 0 and slower when delta > 0. Wrong edge counts inside a count cancel through the unwrap.

Band search
-----------

FINE is held at 2^(FINE_BITS-1) while the band search runs, and BAND starts at 64. Seven counts of 8 cycles decide bits 6 down to 0: a trial band whose count gives delta < 0 loses its trial bit, and any other keeps it. The next trial is the result with the next lower bit set. The search takes 70 to 91 edges.

The chosen band is then counted at FINE 0 and at FINE_MAX (COVER). The target is covered when the count at FINE 0 gives delta >= 0 and the count at FINE_MAX gives delta <= 0. If it is not, the neighbour toward the target (one band up when the count at FINE_MAX was too slow, one band down when the count at FINE 0 was too fast) is counted the same way and chosen when it covers. The calibration fails (CAL_FAIL, state FAIL) when the neighbour does not cover either, when there is no neighbour (band 0 or 127), or when the two counts contradict each other. The DCO then holds the last code counted.

Note that the counter has 5 bits, so every band that the search visits must run below 31 FREF (7.75 GHz).

TDC normalisation
-----------------

tdc_norm forms T_D = 2 \|dT_R - dT_F\| in taps on every processed sample outside TRACK with both edges present, and sums eight such samples into a window sum S (a missing edge skips the sample). TRACK is left out, and clears the window, because the phase rests there, so T_D repeats one quantised value and the sign test would pull alpha_N by up to half a tap of the half period. The sample taken just after BAND moves by more than 4 LSB is skipped and restarts the window, so a window never mixes bands far apart. Smaller moves and FINE changes keep the window, because at the slow end of the range (a 333 ps period against a 240 ps TDC span at 5 ps taps) both edges are seen in only a fifth of the cycles, and a window must gather its samples over several counts. At the right alpha_N, alpha_N x S = 8 UI, which is 2^18 in Q.15.

The search runs in two parts:

- successive approximation: from bit 11 down to bit 0, two bits an edge (bit b, then bit b - 1 on the product that bit b left), bit b is kept when (value so far + 2^b) x S <= 2^18. The result is the largest alpha_N with alpha_N x S <= 2^18 and is written to alpha_N on the sixth edge. A cold calibration arms it. Every window completed in SEARCH (not COVER) starts it again with the new S, so alpha_N follows the bands that the search visits, which the edge rule needs. Where both edges are seen on every sample, a window ends on the edge before each count ends and the search ends on the fourth edge of the next count. The last window of the band search sets alpha_N during COVER. An armed search that saw no window in SEARCH starts on the first window after it.
- sign-LMS: on every later window, alpha_N falls by the step when alpha_N x S > 2^18 and rises by it when alpha_N x S < 2^18, within 1 to 4095. The step is 4 LSB until the sign differs from that of the last window that moved alpha_N, and 1 LSB from then on. alpha_N counts as settled from that reversal.

Each sample of T_D is quantised to two taps, so the result of one window scatters by about 1 % rms (a calculation for 8 ps taps at 4.5 GHz), and the sign-LMS that follows narrows it. A value written to ALPHA_N stops both parts until the next cold calibration, so a preset alpha_N stays as written. After reset neither part runs until a cold calibration. A table load sets alpha_N, marks it settled and runs sign-LMS at 1 LSB.

Gain calibration
----------------

GAIN keeps the chosen band b and sets FINE_A = 2^(FINE_BITS-2). It waits until alpha_N has settled (at most 63 edges) and then makes three counts of 16 cycles, the first numbered from the edge after the wait ends:

.. list-table::
   :header-rows: 1

   * - Count
     - BAND
     - FINE
     - Result
   * - A
     - b
     - FINE_A
     - delta_A
   * - B
     - b
     - FINE_B = 3 x 2^(FINE_BITS-2)
     - delta_B
   * - C
     - b + 1 (b - 1 when b is 127)
     - FINE_A
     - delta_C

All deltas are Q16.16 UI. With D = delta_A - delta_B, the phase that 2^(FINE_BITS-1) fine LSB add over 16 cycles:

- G is the largest 16-bit value with G x D <= 2^(FINE_BITS+25), found one bit an edge from bit 15 while count C runs, so it is G rounded down (Q10.6);
- I = (3 delta_A - delta_B + 16) >> 5 (Q16.16 UI per cycle), the integral that puts the DCO on the target at band b;
- BAND_STEP = (delta_A - delta_C + 8) >> 4, or (delta_C - delta_A + 8) >> 4 when b is 127, saturated to 0 .. 65535 (Q0.16 UI per cycle per band LSB).

G holds at most 1023 fine LSB per (UI per cycle), so a fine LSB must move the DCO by at least 0.25 MHz. The 127-unit bank, with at least 120 MHz of range, gives about 1 MHz. The calibration fails when D <= 0 or the band step is 0 or less. Otherwise the edge that ends count C returns BAND to b and loads I, G and BAND_STEP, and the next sample re-zeros before TRACK. FINE is reloaded from G x I on the edge after the load.

Loop filter
-----------

The filter runs on every sample of TRACK, the re-zero sample that enters TRACK included, unless FINE_OVR is set. With phi the phase error limited to +-128 UI (Q.16, 24 bits, saturating), alpha and rho of the gear (below), and I the integral:

- I += round(rho x phi / 2^12) + round((alpha_old - alpha) x phi / 2^8) + adjust, each term rounded by adding half an LSB and shifting right (towards minus infinity), the sum saturated to 32 bits;
- control = (alpha x phi + (I << 8) + 128) >> 8 with the new I, limited to +-256 UI (25 bits);
- y = G x control (Q.22 fine LSB), FINE = (y + 2^21) >> 22, limited to 0 .. FINE_MAX.

alpha_old is the alpha of the gear of the last filter step. At the first step after a re-zero it equals alpha, so no rescale is applied. adjust is 0 except at a band hop and at the end of a wake hop (below), and applies whether the filter steps or not. The Y register shows y >> 16 (Q10.6), saturated to 16 bits.

The gear follows a cycle counter that the re-zero into TRACK clears: acquisition for GEAR_ACQ cycles, the middle gear for GEAR_MID cycles, then tracking. With the default registers the gears are alpha 72, 64 and 54 (Q0.8) and rho 64, 48 and 24 (Q0.12). With a calibrated loop gain of 1 they give closed-loop bandwidths of 25.7, 20.9 and 15.1 MHz. Bandwidth here is always the -3 dB point of the closed-loop transfer from reference phase to output phase, with the loop's one cycle of latency, and never the open-loop crossover (8.6 MHz for the tracking gear).

FINE is saturated when the unlimited (y + 2^21) >> 22 is <= 0 or >= FINE_MAX. I alone is at a limit when the same rounding of G x I (I limited to +-256 UI) is <= 0 or >= FINE_MAX.

When the loop is not stepping, a write to I_LO, I_HI or G, a table load, a calibration result or the end of a wake hop reloads FINE from G x I on the next edge, so a DCO that wakes runs at the preset frequency.

Band hop in tracking
--------------------

In TRACK a counter counts filter steps on which I alone is at a limit, and clears on any other step. On the sixteenth such step in a row, with a non-zero BAND_STEP and a band left in that direction, BAND moves by one (up when I alone is at FINE_MAX, down when at 0) and adjust = -BAND_STEP (up) or +BAND_STEP (down) on that same step, so FINE jumps to the other side of its range in the same edge. The counter then starts again.

BAND_STEP is measured from the chosen band to the next, and a transition that carries into a higher band bit can step 1.1 to 1.6 times as far on the measured banks, so I alone would leave a frequency error after such a hop. The integral is therefore trimmed on the second filter step after the hop, whose sample is the first that the new band has moved. The change of the measured phase (phi_E before any prediction replaces it) from the sample before is the frequency error that the control of the hop step left, so I becomes that control plus the change.

.. list-table::
   :header-rows: 1

   * - Filter step
     - Trim
   * - h (hop)
     - u_h = alpha phi_E + I after the hop's adjustment, in Q16.16 UI and limited to +-256 UI, is kept, and the trim is cancelled when FINE is saturated on this step
   * - h + 1
     - the measured phase is kept as phi_ref
   * - h + 2
     - adjust = u_h + d - I, with d the low 16 bits of the measured phase less phi_ref, read as a signed number

The adjustment adds to the integral step of that edge, so I becomes the trim plus the usual rho phi_E. The trim takes the measured phase even where phi_E is a prediction, and d is wrapped to +-0.5 UI, because a sample in the flip window may be one edge off while the error left by a hop stays well under half a UI a cycle. The change is quantised to one TDC step a cycle, and the tracking gear removes what the trim leaves. Each hop makes one trim at most, and none when the sequencer leaves TRACK.

Lock detection
--------------

lock_detect runs on the processed samples of TRACK. A sample is inside the lock window when \|phi_E\| <= 2 LOCK_WIN[7:0] x alpha_N (Q16.16) and beyond the loss window when \|phi_E\| > 2 LOCK_WIN[15:8] x alpha_N. LOCKED is set at the 32nd sample of a run of samples inside the lock window when R_V after it, less R_V before the first of them, equals 32 FCW exactly (modulo 2^16). Every 32 samples the run starts again.

While locked, LOCKED clears (a loss of lock, which sets LOST) on the fourth sample in a row beyond the loss window, or on the sixteenth step in a row with FINE saturated when a band hop has been made in this stretch of saturation or no band is left (BAND 0 with FINE at 0, or BAND 127 with FINE at FINE_MAX). A band hop restarts the count of saturated steps, and the hop flag clears on the first step without saturation. On a loss the sequencer goes to COUNT, as at a wake, and with CAL_BYPASS clear it reloads the entry of FCW on that edge (BAND, I, G, alpha_N and BAND_STEP, with FINE from G x I on the next edge), because an integral wound up against a FINE limit would not agree with the frozen codes. LOST clears at the next lock. LOCKED also clears whenever the sequencer leaves TRACK.

Drift in tracking
-----------------

Nothing moves G or alpha_N in TRACK, so a temperature drift while locked changes the loop gain through the taps and the fine gain of the band the loop reaches. The model's drift case shows what that costs. It locks at 0 C and at 100 C at FCW 12 and FCW 18, ramps the DCO (``temp_coeff_per_c``) and the taps (``tap_temp_coeff_per_c``) together to the other end at 0.1 C/us, one step a reference cycle, and lets the loop settle for 200 cycles. At each end it takes the loop gain from the held G and alpha_N, the taps of that temperature and the fine gain of the band reached, and gives the tracking bandwidth and peaking of that gain. The lock error is the larger of \|phi_E\| and the spread of the DCO phase about its mean over the last 64 cycles, in taps of that temperature. The ramp covers the range in 1 ms, faster than a die's bulk heats, and the figures at the ends do not depend on it.

The model bench prints the figures below as ``drift_bw_min_mhz``, ``drift_bw_max_mhz``, ``drift_peaking_db``, ``drift_lock_error_steps`` and ``drift_unlocked_cycles``, and the project's rows hold them to 12 to 18 MHz, 2 dB, the lock window of 2 steps and no cycle with LOCKED clear. The figures are from ``signoff sim signoff/pll.toml model`` on the schematic corner files of commit 8beeb26 (tt and ss) and 5055624 (ff), in the model. The largest phi_E during the ramp is printed in the bench's log. You can run the case alone with ``model/run.py`` on a corner file that the bench writes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Taps over 0 to 100 C
     - Loop gain at the ends
     - Bandwidth (MHz)
     - Peaking (dB)
     - Lock error (TDC steps)
     - Largest phi_E in the ramp (TDC steps)
     - Cycles with LOCKED clear
   * - tt
     - +8.4 %
     - 0.956 to 1.080
     - 14.14 to 17.11
     - 0.93
     - 0.80
     - 3.99
     - 0
   * - ss
     - +8.6 %
     - 0.989 to 1.042
     - 14.89 to 16.15
     - 0.91
     - 1.46
     - 8.98
     - 0
   * - ff
     - +8.7 %
     - 0.931 to 1.077
     - 13.59 to 17.01
     - 0.95
     - 1.43
     - 4.40
     - 0

Bandwidth, peaking and lock error hold at every corner with alpha_N held, so the acquisition after a wake does not update alpha_N beyond the sign-LMS of the wake count. Note that the held alpha_N moves the lock point, because the loop keeps alpha_N x dT_R at 0.6 UI. At the far end the DCO phase sits up to 2.7 TDC steps from 0.6 UI (ff, FCW 12, 100 to 0 C). LOCKED holds in every run. The largest phi_E comes at ss, FCW 18, after the hops between bands 119 and 120, a carry into bit 3 that steps 1.4 to 1.6 times BAND_STEP. The trim after each hop leaves at most one sample beyond the 8-step loss window, where four in a row would clear LOCKED.

The logic bench cases ``drift_range_ss`` and ``drift_range_ff`` lock on the case files at their own temperature, ramp the DCO and the taps to the other end of the range and back at 1 C/us, and check LOCKED on every edge. On the measured ss and ff case files LOCKED holds on every edge, and phi_E reaches at most 8.99 TDC steps (ss, 100 to 0 C) in ``signoff sim signoff/pll.toml logic`` on 5055624.

Wake count and hop
------------------

COUNT is a count of 8 cycles at the frozen codes, which gives the frequency error err = (-delta + 4) >> 3 (Q16.16 UI per cycle, positive when fast). The end of HOP will set I to I - err, and HOP moves BAND so that this rest leaves FINE at least M LSB inside both ends of its range. The rest level is formed from I - err as the filter forms the level of I alone: the 33-bit difference is limited to +-256 UI, multiplied by G and rounded, (G x (I - err) + 2^21) >> 22. A rest is low when err > 0 and its level is below M, and high when err < 0 and its level is above FINE_MAX - M. With a non-zero BAND_STEP, each edge of HOP can make one move:

- BAND moves up and err += BAND_STEP when the rest is high;
- BAND moves down and err -= BAND_STEP when the rest is low.

After the first count of a wake, a move is made only while the rest after it would still be high (or low), so the last step is left out. The level after a move is taken as the rest level less (or plus) the level of BAND_STEP, (G x BAND_STEP + 2^21) >> 22, which can differ by one LSB from forming it anew. On the first edge without such a move, HOP goes back to COUNT if BAND has moved. The second count runs at the new band with FINE and I unchanged, and the HOP after it makes every move that the rule above asks for from the new err. If BAND has not moved, the last step is taken on the first count, and the HOP goes on under the same rule. A wake that needs one step or none therefore counts once, and a wake that needs two or more counts twice, which adds about 11 cycles.

The second count is needed because BAND_STEP is measured between the calibrated band and the next one, and a step that carries into a high bit of the binary band bank can be much wider. In the measured ff bank the step from band 31 to 32 is 1.44 BAND_STEP, and a hop that counts every step as BAND_STEP moves one band too far. A step that is wider or narrower than BAND_STEP is read by the second count before the last move is chosen, as long as the steps before it sum to within one BAND_STEP of their estimate.

A move never goes beyond band 0 or 127, and never opposes a move already made since the first count, not even after the second count. On the first edge with no move and no second count to come, adjust = -err moves I by the rest, and the next sample re-zeros before TRACK. With BAND_STEP 0 only I moves.

A rest that leaves FINE between the margins keeps its band even when err is larger than half a band step, and a rest near an end moves one band further than the nearest band. The number of hops can therefore differ by one from the drift divided by the band step. Note that the margins leave a window of FINE_MAX - 2M LSB (95). When BAND_STEP is wider than that window no band may suit, and the ban on turning back ends HOP after the move that crossed the window, with FINE within M LSB of the other end or beyond it. The tracking hop then takes over if the loop needs it.

Calibration table
-----------------

The table holds BAND, I, G, alpha_N, BAND_STEP and a valid bit for each FCW from 12 to 18. The entry of FCW is written on the edge at which LOCKED rises, with the values after that edge. CAL_CLEAR clears every valid bit. An accepted FCW write with a new word loads the new word's entry into BAND, I, G, alpha_N and BAND_STEP on the write edge when it is valid and CAL_BYPASS is clear, and a running sequencer goes to REZERO. The re-zero then takes the wake path for a valid entry and a cold calibration for an invalid one. A write while parked loads the entry the same way, and the wake that follows takes the same path. A word outside 12 to 18 is refused and changes nothing else.

Trace
-----

The cosimulation wrapper, the cocotb bench and the model each write one line for every FREF_L rising edge, as whitespace-separated integers in this order. Columns 1 to 13 are the signals ``trace_state`` to ``trace_locked`` of ``pll_ctrl``, read at the edge before it updates its registers.

.. list-table::
   :header-rows: 1

   * - Column
     - Name
     - Meaning
   * - 0
     - cycle
     - FREF_L rising edges since time zero
   * - 1
     - state
     - sequencer state before this edge, which processes the sample (table below)
   * - 2
     - gear
     - gear of this filter step, or of the last one when the filter does not step
   * - 3
     - phi_e
     - phase error of the sample at this edge after replacement, Q16.16 UI
   * - 4
     - dt_r
     - last rising edge in taps, -1 when missing
   * - 5
     - dt_f
     - last falling edge in taps, -1 when missing
   * - 6
     - edges_off
     - rising edges taken off the count (1 or 2)
   * - 7
     - r_v
     - R_V after this edge
   * - 8
     - fine
     - fine word sent at this edge
   * - 9
     - band
     - band word sent at this edge
   * - 10
     - integral
     - integral after this edge, Q16.16 UI per cycle
   * - 11
     - enable
     - DCO_EN after this edge
   * - 12
     - replaced
     - 1 when the sample at this edge is processed and lies in the window
   * - 13
     - locked
     - LOCKED status after this edge

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
   * - 0
     - PARKED
   * - 1
     - START
   * - 2
     - REZERO
   * - 3
     - SEARCH
   * - 4
     - COVER
   * - 5
     - GAIN
   * - 6
     - COUNT
   * - 7
     - TRACK
   * - 8
     - FAIL
   * - 9
     - HOP
