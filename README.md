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

Every figure below is from a schematic simulation (no layout is drawn) or from the model fed with parameters measured on the schematic at the same corner, and each names its run. The closed-loop runs are noiseless, so their lock error and spur show settling and quantisation only, never random jitter. In a noiseless run on an ideal supply a spur below about -60 dBc is at the numerical floor of the run.

### Blocks (schematic, `signoff sim signoff/pll.toml BENCH --corner C`, 0 / 100 C where the row asks for both)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| DCO highest frequency | at least 4.5 GHz | 7.21 / 6.32 GHz | 5.91 / 5.22 GHz | 8.33 / 7.30 GHz |
| DCO lowest frequency | at most 3.0 GHz | 1.65 / 1.48 GHz | 1.08 / 0.98 GHz | 2.47 / 2.19 GHz |
| least band overlap | at least 30 % | 64.7 / 64.6 % | 70.8 / 71.0 % | 59.0 / 58.9 % |
| fine range near 4.5 GHz | at least 120 MHz (project) | 127.0 / 140.1 MHz | 195.2 / 219.4 MHz | 76.8 / 84.4 MHz (not met) |
| fine step near 4.5 GHz | at most 2.5 MHz at ss (project) | 2.14 / 2.33 MHz | 3.39 / 3.78 MHz (not met) | 1.28 / 1.41 MHz |
| DCO duty at the TDC input, FCW 18 and 12 bands | 50 +- 2 % (project) | 49.0 to 49.1 % | 48.9 to 49.0 % | 49.0 to 49.3 % |
| TDC span | at least 170 ps | 372.0 / 404.4 ps | 485.7 / 527.2 ps | 296.8 / 322.4 ps |
| TDC coarsest step | at most 20 ps | 8.52 / 9.25 ps | 10.96 / 11.88 ps | 6.96 / 7.52 ps |
| TDC comparator clock skew | at most 1 ps (project) | 0.003 / 0.008 ps | 0.005 / 0.006 ps | 0.005 / 0.011 ps |
| counter settles after CKR | at most 100 ps (project) | 37.3 / 44.6 ps | 53.3 / 53.6 ps | 29.0 / 36.3 ps |
| retimer CKR delay | at most 2 T_DCO + 40 ps (project) | 457.1 ps | 469.8 ps | 454.6 ps |
| FREF_R after FREF_T | 40 to 60 ps (project) | 52.0 ps | 63.1 ps (not met) | 47.0 ps |
| output edge on 60 fF, duty | 25 ps, 50 +- 5 % (project) | 13.2 ps, 50.3 % | 21.9 ps, 50.4 % | 8.7 ps, 50.2 % |

The DCO and TDC figures come from the normal-load runs of `make wireload` on commit bc2e674 (`signoff sim` of the `dco` and `tdc` benches in a copy of the tracked files), and the counter, retimer, reference buffer and output buffer figures from `signoff sim signoff/pll.toml counter retimer refbuf outbuf --corner tt,ss,ff` on the same commit.

### Count rule (schematic, `retimer_sweep` bench)

The retimer sweep runs the reference buffer, TDC, retimer and counter on transistors and moves FREF over one DCO period at FCW 12 and 18. SKEW is the retimer's sampling instant as the TDC sees it, and the controller's edge rule uses the corner's own figure. The sign-off bench spreads 12 phases over the period at FCW 18 and 8 at FCW 12, with 2 ps steps across the count flip. `make retimer_sweep_full` spaces the phases one tap apart over the whole period at both words, and its record is ``doc/retimer_sweep_full.rst``.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| SKEW at FCW 18 | | 3.71 taps | 3.20 taps | 4.30 taps |
| SKEW at FCW 12 less FCW 18 | at most 1 tap (project) | 0.10 taps | 0.00 taps | 0.22 taps |
| flip width | | 0.31 taps | 0.20 taps | 0.33 taps |
| count errors, sign-off bench | 0 (project) | 0 of 33 | 0 of 34 | 0 of 33 |
| count errors, one-tap sweep | 0 | 0 of 91 | 0 of 74 | 0 of 110 |

The sign-off bench figures come from `.ci/run` on a clean clone of commit 473f492, and the one-tap sweep from `make retimer_sweep_full` at commit 0ea750e, before the bench's ring and reference sources became B sources (commit f211ca5), which moved SKEW by up to 0.2 taps. At ff the one-tap sweep gives a spread of 0.97 taps (4.64 taps at FCW 18, 3.67 at FCW 12), just inside the row.

### Model (`model` bench: parameters measured on the schematic, figures from the model)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| tracking bandwidth, FCW 12 to 18 | 12 to 18 MHz | 14.84 to 15.83 MHz | 14.23 to 15.91 MHz | 14.94 to 15.64 MHz |
| peaking | below 2 dB | 0.91 dB | 0.93 dB | 0.91 dB |
| cold lock, worst of 7 words and 8 seeds | within 2 us | 1.00 us | 1.23 us | 0.93 us |
| relock after 20 C in standby, worst word | within 0.4 us (0.2 us stretch) | 0.204 us | 0.128 us | 0.172 us |
| change to a word locked before | within 0.4 us (stretch) | 0.064 us | 0.108 us | 0.064 us |

These figures come from `signoff sim signoff/pll.toml model --corner tt,ss,ff` on commit bc2e674, whose model bench takes SKEW, the flip and the TDC offset from the split retimer search; the block runs took 348 CPU-seconds at tt and the model 11. On wake the logic hops whole band steps until the integral left would put FINE at least 8 LSB inside either end, so every word relocks. The relock stretch of 0.2 us is missed by 4 ns at tt (FCW 15), where acquisition still has to pull in the part of the wake error that the whole band steps leave.

### Closed loop (schematic, logic cosimulated, FCW 18)

The loop bench takes the specification's two-run form. Ten reference cycles run on transistors, started in lock at the corner's measured codes, with the reference advanced after the first sample so that a sample in acquisition lands in the count flip. A settling run then closes the same controller around stand-ins of every block, fitted to the corner's DCO, TDC and retimer runs, for 16 samples, and gives the lock error and spur over the last 8.

| figure | run | limit | tt | ss | ff |
|---|---|---|---|---|---|
| count errors | transistors | none (project) | 0 | 0 | 0 |
| corrections of the wrong sign | transistors | none (project) | 0 | 0 | 0 |
| lock error, last 4 of 10 samples | transistors | at most 2 TDC steps (project) | 1.43 steps | 0.91 steps | 1.35 steps |
| lock point, last 4 samples | transistors | 0.6 UI within 2 TDC steps (project) | 0.586 UI | 0.616 UI | 0.580 UI |
| samples replaced by the prediction | transistors | at least 1 (project) | 1 | 1 | 1 |
| step after the advance | transistors | 0.5 to 0.8 UI | 0.550 UI | 0.550 UI | 0.541 UI |
| model against transistors, RMS over 9 samples | transistors | at most 20 % of the step | 7.7 % | 7.9 % | 5.2 % |
| analog power in lock | transistors | below 32 mW with the logic | 0.64 mW | 0.50 mW | 0.85 mW |
| lock error, last 8 of 16 samples | settling, stand-ins | at most 2 TDC steps | 0.57 steps | 1.29 steps | 0.51 steps |
| reference spur at 4.5 GHz | settling, stand-ins | below -30 dBc | -54.6 dBc | -83.0 dBc | -55.2 dBc |
| time points of the transistor runs, CPU minutes of the bench | | | 19,315, 36.5 | 18,852, 35.4 | 36,566, 50.8 |

These figures come from runs O of ``doc/loop_bringup.rst``, `signoff sim signoff/pll.toml loop --corner C` on the bench of commit 6a6c287, run side by side with other benches on the same machine. The bench finds the band and the corner's SKEW (from the split retimer search of `benches/skew_parts.py`), wakes the DCO at the preset codes once without the loop, and then runs the loop from the register writes to the tenth sample. The model is replayed on the same codes, step and gear schedule, with its corner file built from the bench's own block runs. At ff the start run stalls at 4 ps, and both transistor runs then take a 2 ps step. The figures are noiseless, so the lock errors and spurs show quantisation and settling only. The single-run bench that came before, and its bring-up, are in ``doc/loop_bringup.rst``.

### Doubled wire loads (schematic, `make wireload`)

No analog block is drawn, so the 0.15 fF wire load on every local net stands in for the layout, and `make wireload` doubles it to stand in for an extraction. The whole table, with every row's margin under both loads, is in `doc/wireload.md`, from `make wireload` on commit bc2e674.

| figure | limit | normal loads, worst corner | doubled loads, worst corner |
|---|---|---|---|
| TDC span | at least 170 ps | 296.8 ps (ff 0 C) | 364.1 ps (ff 0 C) |
| TDC coarsest step | at most 20 ps | 11.88 ps (ss 100 C) | 15.67 ps (ss 100 C) |
| DCO highest frequency | at least 4.5 GHz | 5.22 GHz (ss 100 C) | 4.77 GHz (ss 100 C) |
| least band overlap | at least 30 % | 58.9 % (ff 100 C) | -50.4 % (ff 100 C, not met at any corner) |
| fine range near 4.5 GHz | at least 120 MHz (project) | 76.8 MHz (ff 0 C, not met) | 49.9 MHz (ff 0 C, not met; 80.7 MHz at tt) |
| fine step near 4.5 GHz | at most 2.5 MHz at ss (project) | 3.78 MHz (ss 100 C, not met) | 2.92 MHz (ss 0 C, not met) |

The band bank fails with doubled loads: its binary capacitors were sized against one switch node of 0.15 fF each, so with more load on those nodes the low bits weigh too little and a gap opens between bands 31 and 32 at every corner (``doc/design_failures.rst``, "Band weights trimmed against one wire load"). The TDC meets its rows with doubled loads. Both DCO banks are to be rebuilt, and until then these rows stand in `signoff/pending`.

### Logic (`signoff sim signoff/pll.toml logic`, cocotb with Icarus around the model's plant)

All 15 cases pass: cold lock at FCW 12 and 18 with the tap delays of ss and ff (0.83 to 1.04 us), relock after a 20 C drift at ss and ff (0.216 and 0.212 us), a new word (0.748 us) and a word locked before (0.204 us), CAL_FAIL for a target outside the range, a target at the range edge, loss of lock and relock, a band hop under drift with LOCKED held, SLEEP and the write toggle at random offsets to FREF_L, sleep during band search, and a gear shift that must not move the tuning word. The Icarus reset test finds no unknown output. The ss and ff corners of this bench are stand-ins with 14 and 5 ps taps (``tests/cases/logic_ss.json``, ``logic_ff.json``), not measured corners.

The phase error and lock transient below are drawn from the tt run of the single-run loop bench in `.ci/run` on a clean clone of commit 473f492 (run L of ``doc/loop_bringup.rst``, `benches/plot_loop.py` on that run's folder), 16 samples on transistors. The DCO tuning curves are still those of the first DCO bench at tt and 0 C (its title says 25 C), until `make dco_sweep` is run again.

![DCO tuning curves](doc/plots/dco_tuning_tt.png)

![Phase error of the transistor loop](doc/plots/loop_phase_error_tt.png)

![Lock transient of the transistor loop](doc/plots/loop_lock_transient_tt.png)

## Set-up and use

Two commands set everything up on a fresh machine of this kind (ngspice, Verilator, Icarus, Yosys and `signoff` are part of the machine image; the Python packages are installed by the commands themselves):

| command | what it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (`C=ss` or `C=ff` for the others): ten cycles on transistors and a settling run on fitted stand-ins, with the logic cosimulated |
| `make test` | runs the tests of every measurement the project writes, and the controller's Verilator and Icarus tests |

Other targets:

| target | what it does |
|---|---|
| `make tables` | sweeps the kit's devices into gm/ID and inverter-delay tables under `tables/` and prints the ss-to-ff delay ratio |
| `make bench B=tdc C=ss` | runs one block bench at one corner (`dco`, `tdc`, `counter`, `retimer`, `refbuf`, `outbuf`) |
| `make signoff` | runs `signoff run signoff/pll.toml`, every bench at every corner |
| `make model C=ff` | measures the model's parameters on the blocks at one corner and runs the model |
| `make cocotb` | runs the self-checking logic bench, cocotb with Icarus around the model's plant |
| `make dco_sweep` | sweeps every DCO band at every corner (not run since the DCO bench was reworked) |
| `make retimer_sweep_full` | runs the retimer sweep one tap apart over the DCO period at tt, ss and ff and writes `doc/retimer_sweep_full.rst` |
| `make plots TAP_PS=7.95` | redraws the plots in `doc/plots/` from the last `make dco_sweep` and `make loop` runs at tt |
| `make wireload JOBS=6` | reruns the DCO and TDC benches at tt, ss and ff with normal and with doubled wire loads, each in a copy of the tracked files, writes the table to `doc/wireload.md`, and fails where a row is missed with either load |
| `make datasheet` | not built yet, and fails with a message |

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`), which runs the benches at the typical, slow and fast corners and holds each figure to the specification's rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which holds every row, bench and fault that is not met or not built yet.

Each sign-off also plants these faults in a copy of the project and expects the named row to fail:

| fault | slip | caught by |
|---|---|---|
| `dco_band_bits` | band bits 4 and 5 swapped at the DCO | `cold_lock` (model bench) |
| `outbuf_fin_count` | 7 fins in place of 76 in the output buffer's last pull-up | `outbuf_edge` |
| `gear_rescale` | gear shift without the integral rescale | `logic_bench` |
| `tdc_falling_edge` | TDC comparators clocked on the falling edge of FREF_T | `tdc_step`, with `signoff run --release` only, because it reruns the TDC bench at six points |

The flow fault (synthesis at the fast corner only) waits for the flow script. Every bench makes its own runs, so the loop, model and retimer sweep benches each search for SKEW at FCW 18: the loop and model benches with the split search of `benches/skew_parts.py` (the count's flip without the TDC, and a short TDC deck), the retimer sweep bench with the full search on all four blocks, whose points over the DCO period it also judges.

## Layout of the repository

| folder | holds |
|---|---|
| `analog/` | one subcircuit a file: `dco`, `counter`, `tdc`, `retimer`, `refbuf`, `outbuf`, and the top `pll_analog` |
| `benches/` | ngspice decks with their post scripts, the loop bench script, behavioural stand-ins and the cosimulation wrapper |
| `rtl/`, `tb/` | the controller, its Verilator and Icarus tests, and the cocotb logic bench (`tb/cocotb/`) |
| `model/` | the z-domain model of the loop, bit-true to the controller |
| `tables/` | the device tables and their generator |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest for every measurement; `faults/` holds the planted bugs |
| `doc/` | the controller and its registers, the design review, design failure notes, loop bring-up record and plots |
