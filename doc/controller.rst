Controller
==========

The controller closes the loop once per reference cycle on FREF_L. It captures TDC_Q and CNT_Q on the falling edge of FREF_L, computes the phase error and the filter in the second half of the cycle, and sends BAND and FINE from registers on the next rising edge, so the loop has exactly one cycle of latency. The registers are listed in ``doc/registers.rst``.

Formats
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
   * - phase error phi_E, R_R, R_V
     - Q16.16 UI, 32 bits (R_V counts whole UI)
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

Trace
-----

The cosimulation wrapper, the cocotb bench and the model each write one line for every FREF_L rising edge, as whitespace-separated integers in this order. The model writes the same columns, so that its sequence can be compared with the transistor loop's line by line.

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
     - sequencer state (table below)
   * - 2
     - gear
     - 0 acquisition, 1 middle, 2 tracking
   * - 3
     - phi_e
     - phase error processed at this edge, Q16.16 UI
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
     - unwrapped count after this edge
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
     - 1 while reset is released and SLEEP is low
   * - 12
     - replaced
     - 1 when the prediction replaced this sample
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
