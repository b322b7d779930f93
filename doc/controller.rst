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

The fine word has ``FINE_BITS`` bits (parameter of ``pll_ctrl``, 6 by default), and ``fine_pins`` has 2^FINE_BITS - 1 thermometer pins. FINE_MAX below is 2^FINE_BITS - 1.

Synchronisers
-------------

SLEEP and REG_TOGGLE each pass two flops on FREF_L before any other flop sees them. Both flops of the SLEEP synchroniser reset to 1, so the DCO starts parked. The synchronised SLEEP (``asleep``) is the only form of SLEEP that the sequencer reads, and DCO_EN is a flop loaded with its inverse. DCO_EN therefore changes on the third edge after SLEEP changes, and the sequencer changes state on that same edge.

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

Loop filter
-----------

The filter runs on every sample of TRACK, the re-zero sample that enters TRACK included, unless FINE_OVR is set. With phi the phase error limited to +-128 UI (Q.16, 24 bits, saturating), alpha and rho of the gear (below), and I the integral:

- I += round(rho x phi / 2^12) + round((alpha_old - alpha) x phi / 2^8), each term rounded by adding half an LSB and shifting right (towards minus infinity), the sum saturated to 32 bits;
- control = (alpha x phi + (I << 8) + 128) >> 8 with the new I, limited to +-256 UI (25 bits);
- y = G x control (Q.22 fine LSB), FINE = (y + 2^21) >> 22, limited to 0 .. FINE_MAX.

alpha_old is the alpha of the gear of the last filter step. At the first step after a re-zero it equals alpha, so no rescale is applied. The Y register shows y >> 16 (Q10.6), saturated to 16 bits.

The gear follows a cycle counter that the re-zero into TRACK clears: acquisition for GEAR_ACQ cycles, the middle gear for GEAR_MID cycles, then tracking. With the default registers the gears are alpha 72, 64 and 54 (Q0.8) and rho 64, 48 and 24 (Q0.12).

When the loop is not stepping, a write to I_LO, I_HI or G reloads FINE from G x I on the next edge, so a DCO that wakes runs at the preset frequency.

Sequencer
---------

The sequencer leaves PARKED on the edge that sees SLEEP low through the synchroniser, which is also the edge on which DCO_EN rises. START lasts one cycle, because its sample was taken while the DCO was parked. The next sample re-zeros (REZERO) and, with LOOP_EN set, enters TRACK. With LOOP_EN clear the sequencer stays in REZERO, re-zeroing on every sample outside the window, and the codes hold. Clearing LOOP_EN in any running state returns it to REZERO.

On the edge that sees SLEEP high the sequencer enters PARKED and DCO_EN falls. No code moves in PARKED.

In this revision a wake always goes straight to acquisition after the re-zero, as CAL_BYPASS describes. Band search, calibration, lock detection and the calibration table are not built yet.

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
