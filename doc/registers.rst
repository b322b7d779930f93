Register port
=============

The controller has a 16-bit register port with 32 addresses. You hold ``REG_WRITE``, ``REG_ADDR`` and ``REG_WDATA`` steady and then invert ``REG_TOGGLE``. The toggle passes a two-flop synchroniser on FREF_L, and the controller captures the address and data on the first FREF_L edge after the synchronised toggle has changed, which is the third rising edge after the toggle at most. Keep the inputs steady for three FREF_L cycles after each toggle, so one access takes three cycles. Never change an input bit by bit in the hope that each bit is synchronised on its own, because a word such as FCW 15 to 16 can then be read as any word in between.

With ``REG_WRITE`` high the access writes the register. With it low the access only selects the address. Either way the access captures the address. ``REG_RDATA`` always shows the register at the last captured address, refreshed on every FREF_L rising edge (the capture edge included), so a status or code register can be watched after one access.

``SLEEP`` passes its own two-flop synchroniser. ``DCO_EN`` falls on the third FREF_L rising edge after ``SLEEP`` rises, and rises on the third edge after it falls.

Registers
---------

Formats: Qm.n is a fixed-point number with n fraction bits, UI is one DCO period, and a cycle is one reference period. Widths marked F follow the parameter ``FINE_BITS`` (7 for the 127-unit fine bank).

.. list-table::
   :header-rows: 1
   :widths: 6 14 22 18 10 6

   * - Address
     - Name
     - Field
     - Format
     - Reset
     - Access
   * - 0x00
     - CTRL
     - [0] LOOP_EN, [1] FINE_OVR, [2] CAL_BYPASS, [3] CAL_CLEAR
     - bits
     - 0x0001
     - RW, CAL_CLEAR self-clears and reads 0
   * - 0x01
     - FCW
     - [4:0] control word, 12 to 18
     - integer
     - 18
     - RW
   * - 0x02
     - BAND
     - [6:0] band word, higher is faster
     - integer
     - 64
     - RW
   * - 0x03
     - FINE_SET
     - [F-1:0] fine word used while FINE_OVR is set
     - integer
     - 2^(F-1) (64)
     - RW
   * - 0x04
     - I_LO
     - integral, bits 15:0
     - Q16.16 UI per cycle
     - 0x4189
     - RW
   * - 0x05
     - I_HI
     - integral, bits 31:16
     - as I_LO
     - 0x0000
     - RW
   * - 0x06
     - G
     - [15:0] normalising gain, fine LSB per (UI per cycle)
     - Q10.6
     - 125 x 2^F (16000)
     - RW
   * - 0x07
     - ALPHA_N
     - [11:0] UI per TDC tap
     - Q0.15
     - 1180
     - RW
   * - 0x08
     - PHASE_OFFSET
     - [15:0] offset added to R_R at each re-zero
     - Q0.16 UI, signed
     - 0
     - RW
   * - 0x09
     - SKEW
     - [7:0] retimer sampling instant as the TDC sees it
     - Q6.2 taps
     - 16
     - RW
   * - 0x0A
     - FLIP
     - [5:0] width of the count flip
     - Q4.2 taps
     - 8
     - RW
   * - 0x0B
     - GEAR_ACQ
     - [7:0] acquisition length
     - cycles
     - 24
     - RW
   * - 0x0C
     - GEAR_MID
     - [7:0] middle gear length
     - cycles
     - 12
     - RW
   * - 0x0D
     - ALPHA_AM
     - [7:0] acquisition alpha, [15:8] middle alpha
     - Q0.8 each
     - 72, 64
     - RW
   * - 0x0E
     - ALPHA_TRK
     - [7:0] tracking alpha
     - Q0.8
     - 54
     - RW
   * - 0x0F
     - RHO_ACQ
     - [11:0] acquisition rho
     - Q0.12
     - 64
     - RW
   * - 0x10
     - RHO_MID
     - [11:0] middle rho
     - Q0.12
     - 48
     - RW
   * - 0x11
     - RHO_TRK
     - [11:0] tracking rho
     - Q0.12
     - 24
     - RW
   * - 0x12
     - LOCK_WIN
     - [7:0] lock window, [15:8] loss window
     - TDC steps
     - 2, 8
     - RW
   * - 0x13
     - STATUS
     - [0] RUNNING, [1] LOCKED, [2] CAL_FAIL, [3] FCW_REFUSED, [5:4] GEAR, [6] DCO_EN, [7] RISE_MISSING, [8] FALL_MISSING, [9] LOST, [15:12] STATE
     - bits
     - 0
     - RO
   * - 0x14
     - PHI_E
     - last phase error
     - Q4.12 UI, signed, saturated
     - 0
     - RO
   * - 0x15
     - DT
     - [5:0] dT_R, [6] rise missing, [7] fall missing, [13:8] dT_F, [15:14] edges taken off
     - taps
     - 0
     - RO
   * - 0x16
     - Y
     - filter output before rounding
     - Q10.6 fine LSB, signed, saturated
     - 0
     - RO
   * - 0x17
     - FINE
     - [F-1:0] live fine word
     - integer
     - 2^(F-1) (64)
     - RO
   * - 0x18
     - CAL_INDEX
     - [2:0] control word less 12, [6:4] field: 0 BAND and valid bit 15, 1 I_LO, 2 I_HI, 3 G, 4 ALPHA_N, 5 BAND_STEP
     - integer
     - 0
     - RW
   * - 0x19
     - CAL_DATA
     - the table field that CAL_INDEX selects
     - as the field
     - 0
     - RO
   * - 0x1A
     - BAND_STEP
     - [15:0] frequency change of one band LSB at the current band
     - Q0.16 UI per cycle
     - 0x0800
     - RW
   * - 0x1B
     - REPLACED
     - samples replaced by the prediction since the last wake
     - integer, saturating
     - 0
     - RO

Addresses 0x1C to 0x1F read 0 and ignore writes. The reset values of I (0.256 UI per cycle) and G put the fine word at 2^(F-1) after reset.

Control bits
------------

LOOP_EN closes the loop. With it low the codes hold their values. FINE_OVR drives FINE from FINE_SET instead of the filter. CAL_BYPASS makes the next wake use BAND, I, G and ALPHA_N as they stand in the registers, with no band search, gain calibration or wake count, and go straight to acquisition after the re-zero. It is meant for test and for the transistor loop bench. CAL_CLEAR marks every entry of the calibration table invalid, so the next wake runs a cold calibration.

An FCW outside 12 to 18 is refused. The running word is kept and FCW_REFUSED is set until the next accepted FCW write.

The STATE field gives the sequencer state, listed in ``doc/controller.rst``.
