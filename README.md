# sicstandbypll

sicstandbypll is an all-digital PLL for the per-tile clock of a many-core accelerator on ASAP7 FinFETs. It takes a 250 MHz reference and an integer frequency control word (FCW) of 12 to 18, and gives 3.0 to 4.5 GHz in 250 MHz steps at 0.7 V +-5 % and 0 to 100 C. A standby state parks the oscillator and keeps every code, so the clock relocks within a few hundred nanoseconds when the tile wakes.

The loop is phase-domain. A 5-bit counter of DCO edges and a 48-tap TDC give the phase of the oscillator at each reference edge, and a SystemVerilog controller clocked at 250 MHz turns the phase error into band and fine codes through a proportional-integral filter. The filter acquires in a wide gear and steps down to tracking, and the integral path is rescaled at each step so that the tuning word does not jump.

```
FREF_IN -->[refbuf]--+-- FREF_L --------------------------------> [pll_ctrl] --> BAND[6:0]
                     +-- FREF_T --> clock of [tdc] --TDC_Q[47:0]-->   (SV)    --> FINE[62:0]
                     +-- FREF_R --> D of [retimer] --CKR--+   |                --> DCO_EN
                                          ^ DCO_R         v   | CNT_Q[4:0]        |
                                          |          [counter]+---^               |
                    [dco] 5-stage ring ---+---------------+ DCO_C                 |
                      |   +-- DCO_T --> data of [tdc]                             |
                      |   +-- DCO_O -->[outbuf]--> CLK_OUT (60 fF spine)          |
                      +-----------------------------------------------------------+
```

This is a pre-layout design on the kit's predictive models. Every analog block is a hand-written SPICE subcircuit under `analog/`, simulated as a schematic with a 0.15 fF wire load on every local net.

## Results

All figures are from schematic simulations (no layout is drawn) and none comes from the model, which is not built yet. The closed-loop runs are noiseless, so their lock error and spur show settling and quantisation only, never random jitter.

The figures below come from one `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone (schematic, every corner at 0 and 100 C where the row asks for both).

| figure | specification | tt | ss | ff |
|---|---|---|---|---|
| lock error, last 8 of 24 cycles (loop bench) | at most 2 TDC steps | 0.78 steps | no figure (pending) | no figure (pending) |
| reference spur at 4.5 GHz (loop bench) | below -30 dBc | -71.8 dBc | no figure (pending) | no figure (pending) |
| analog power at 4.5 GHz in lock (loop bench) | below 32 mW with the logic | 0.64 mW | | |
| step after wake (loop bench) | 0.5 to 0.8 UI | -0.58 UI | | |
| DCO lowest frequency, 0 / 100 C | at most 3.0 GHz | 1.65 / 1.48 GHz | 1.08 / 0.98 GHz | 2.47 / 2.19 GHz |
| DCO highest frequency, 0 / 100 C | at least 4.5 GHz | 7.21 / 6.32 GHz | 5.91 / 5.22 GHz | 8.33 / 7.30 GHz |
| least band overlap, 0 / 100 C | at least 30 % of the spacing | 64.2 / 64.5 % | 70.6 / 71.1 % | 58.9 / 58.7 % |
| largest fine step near 4.5 GHz, 0 / 100 C | budget 2.5 MHz at tt | 2.10 / 2.40 MHz | 3.29 / 3.76 MHz | 1.30 / 1.48 MHz |
| TDC span, 0 / 100 C | at least 170 ps | 365 / 397 ps | 483 / 526 ps | 290 / 315 ps |
| TDC coarsest step, 0 / 100 C | at most 20 ps | 8.5 / 9.3 ps | 11.0 / 11.9 ps | 7.0 / 7.5 ps |

The loop bench at tt ran the main closed-loop run in 41,410 time points. The bring-up of the loop, block by block, is recorded in `doc/loop_bringup.rst`.

The rows at ss and ff, the model's rows (bandwidth, peaking, cold lock, relock, jitter, agreement), the logic's bench and the flow are listed in `signoff/pending` with their reasons. The plots in `doc/plots/` are the DCO tuning curves (`benches/dco.sp` at tt, 25 C) and the phase-error sequence and lock transient of the transistor loop at tt (step 5 of `doc/loop_bringup.rst`).

![DCO tuning curves](doc/plots/dco_tuning_tt.png)

![Phase error of the transistor loop](doc/plots/loop_phase_error_tt.png)

![Lock transient of the transistor loop](doc/plots/loop_lock_transient_tt.png)

## Set-up and use

Two commands set everything up on a fresh machine of this kind (ngspice, Verilator, Icarus, Yosys and `signoff` are part of the machine image; the Python packages are installed by the commands themselves):

| command | what it does |
|---|---|
| `make loop` | runs the closed loop on transistors at the typical corner (`C=ss` or `C=ff` for the others) with the logic cosimulated |
| `make test` | runs the tests of every measurement the project writes, and the controller's Verilator and Icarus tests |

Other targets:

| target | what it does |
|---|---|
| `make tables` | sweeps the kit's devices into gm/ID and inverter-delay tables under `tables/` and prints the ss-to-ff delay ratio |
| `make bench B=tdc C=ss` | runs one block bench at one corner (`dco`, `tdc`, `counter`, `retimer`, `refbuf`, `outbuf`) |
| `make signoff` | runs `signoff run signoff/pll.toml`, every bench at every corner |
| `make plots TAP_PS=7.95` | redraws the plots in `doc/plots/` from the last `make bench B=dco` and `make loop` runs at tt |
| `make model`, `make cocotb`, `make wireload`, `make datasheet` | not built yet, and fail with a message |

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`), which runs the benches at the typical, slow and fast corners and holds each figure to the specification's rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which holds every row, bench and fault that is not met or not built yet.

## Layout of the repository

| folder | holds |
|---|---|
| `analog/` | one subcircuit a file: `dco`, `counter`, `tdc`, `retimer`, `refbuf`, `outbuf`, and the top `pll_analog` |
| `benches/` | ngspice decks with their post scripts, the loop bench script, behavioural stand-ins and the cosimulation wrapper |
| `rtl/`, `tb/` | the controller and its Verilator and Icarus tests |
| `tables/` | the device tables and their generator |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest for every measurement; `faults/` holds the planted bugs |
| `doc/` | the design review, design failure notes, loop bring-up record and plots |
