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

Step 5 is the configuration that ``signoff run`` judges in the ``loop`` bench. Its phase-error sequence and lock transient are drawn in ``doc/plots/loop_phase_error_tt.png`` and ``doc/plots/loop_lock_transient_tt.png`` by ``benches/plot_loop.py``. The start run of step 5 found the DCO 9 MHz slower in the loop than in the bench's own DCO measurement (a drift of +0.036 UI a cycle), and the main run's fine preset was moved by 4 steps to match. Note that these are noiseless runs, so the lock error and the spur show quantisation and settling only, never random jitter.
