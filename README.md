# sicstandbypll

sicstandbypll is an all-digital PLL for the per-tile clock of a many-core accelerator on ASAP7 FinFETs. It takes a 250 MHz reference and an integer frequency control word (FCW) of 12 to 18, and gives 3.0 to 4.5 GHz in 250 MHz steps at 0.7 V +-5 % and 0 to 100 C. A standby state parks the oscillator and keeps every code, so the clock relocks within a few hundred nanoseconds when the tile wakes.

The loop is phase-domain. A 5-bit counter of DCO edges and a 48-tap TDC give the phase of the oscillator at each reference edge, and a SystemVerilog controller clocked at 250 MHz turns the phase error into band and fine codes through a proportional-integral filter. The filter acquires in a wide gear and steps down to tracking, and the integral path is rescaled at each step so that the tuning word does not jump.

```
FREF_IN -->[refbuf]--+-- FREF_L --------------------------------> [pll_ctrl] --> BAND[6:0]
                     +-- FREF_T --> clock of [tdc] --TDC_Q[47:0]-->   (SV)    --> FINE[126:0]
                     +-- FREF_R --> D of [retimer] --CKR--+   |                --> DCO_EN
                                          ^ DCO_R         v   | CNT_Q[4:0]        |
                                          |          [counter]+---^               |
                    [dco] 5-stage ring ---+---------------+ DCO_C                 |
                      |   +-- DCO_T --> data of [tdc]                             |
                      |   +-- DCO_O -->[outbuf]--> CLK_OUT (60 fF spine)          |
                      +-----------------------------------------------------------+
```

This is a pre-layout design on the kit's predictive models. Every analog block is a hand-written SPICE subcircuit under `analog/`, simulated as a schematic with a 0.15 fF wire load on every local net. The kit's model cards carry no junction or fringe capacitance, so junction areas change nothing here, and the wire loads (doubled in `make wireload`) stand in for them and for the layout. Mismatch is a threshold offset of 20 mV over the root of each device's fin count, set by the mismatch bench on its own copy of the netlist, because the kit has no mismatch models.

## Results

Every figure below is from a schematic simulation (no layout is drawn) or from the model fed with parameters measured on the schematic at the same corner, and each names its run. The closed-loop runs are noiseless, so their lock error and spur show settling and quantisation only, never random jitter. In a noiseless run on an ideal supply a spur below about -60 dBc is at the numerical floor of the run. Bandwidth is always the -3 dB point of the closed-loop transfer from reference phase to output phase, with the loop's one cycle of latency.

### Blocks (schematic, 0 / 100 C where the row asks for both)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| DCO highest frequency | at least 4.5 GHz | 7.63 / 6.69 GHz | 6.35 / 5.59 GHz | 8.71 / 7.63 GHz |
| DCO lowest frequency | at most 3.0 GHz | 1.67 / 1.49 GHz | 1.10 / 0.99 GHz | 2.47 / 2.19 GHz |
| least band overlap | at least 30 % | 112.5 / 131.2 % | 41.3 / 57.2 % | 242.0 / 264.3 % |
| fine range near 4.5 GHz | at least 120 MHz (project) | 166.9 / 206.6 MHz | 183.0 / 226.6 MHz | 163.2 / 195.8 MHz |
| fine step near 4.5 GHz | at most 2.5 MHz at ss (project) | 1.41 / 1.76 MHz | 1.77 / 2.01 MHz | 1.38 / 1.65 MHz |
| DCO duty at the TDC input, FCW 18 and 12 bands | 50 +- 2 % (project) | 49.5 to 49.9 % | 49.1 to 50.5 % | 49.5 to 49.8 % |
| TDC span | at least 170 ps | 372.0 / 404.4 ps | 485.7 / 527.2 ps | 296.8 / 322.4 ps |
| TDC coarsest step | at most 20 ps | 8.52 / 9.25 ps | 10.96 / 11.88 ps | 6.96 / 7.52 ps |
| TDC least span, 8 mismatch seeds | at least 170 ps | 371.3 ps | 513.5 ps | 289.0 ps |
| TDC coarsest step, 8 mismatch seeds, comparator offsets included | at most 20 ps | 8.93 ps | 12.44 ps | 6.92 ps |
| TDC comparator clock skew | at most 1 ps (project) | 0.003 / 0.008 ps | 0.005 / 0.006 ps | 0.005 / 0.011 ps |
| counter settles after CKR | at most 100 ps (project) | 37.3 / 44.6 ps | 53.3 / 53.6 ps | 29.0 / 36.3 ps |
| retimer CKR delay | at most 2 T_DCO + 40 ps (project) | 457.1 ps | 469.8 ps | 454.6 ps |
| FREF_R after FREF_T | 40 to 60 ps (project) | 50.1 ps | 52.7 ps | 50.2 ps |
| FREF_T edge into the TDC | at most 15 ps (project) | 2.5 ps | 3.6 ps | 2.1 ps |
| output edge on 60 fF, duty | 25 ps, 50 +- 5 % (project) | 13.2 ps, 50.3 % | 21.9 ps, 50.4 % | 8.7 ps, 50.2 % |

The DCO, TDC and counter figures come from the normal-load runs of `make wireload` on commit 486da18 (`signoff sim` of the `dco`, `tdc` and `counter` benches in a copy of the tracked files). The mismatch rows come from `signoff sim signoff/pll.toml tdc_mismatch --corner C` on commit a8f8d87, at each corner's own temperature, with eight fixed seeds of a 20 mV threshold offset over the root of each device's fin count. The retimer, reference buffer and output buffer figures come from `.ci/run` on a clean clone of commit 2ab7532, and the clean-clone CI of 0cd4fbb, whose blocks are the same, gave the same worst figures.

The DCO's fine bank has 127 thermometer units, each a one-fin pmos varactor with its gate on a ring node and its source and drain on its FINE line, so no plate floats and the step shrinks where the ring is most sensitive. The band bank's upper bits are built from 16-unit cells on every node, so that each bit keeps its weight under any wire load. The tuning curves below come from `make dco_sweep` on commit afa1e65, with every band at both fine limits (``doc/dco_sweep.rst``).

![DCO tuning curves at tt](doc/plots/dco_tuning_tt.png)

![DCO tuning curves at ss](doc/plots/dco_tuning_ss.png)

![DCO tuning curves at ff](doc/plots/dco_tuning_ff.png)

#### Margins

Every block row above holds with at least 10 % of its limit to spare at tt, ss and ff, except the retimer's CKR delay, and the duty rows, whose limits are windows around 50 %.

| row | least margin | why it is no larger |
|---|---|---|
| retimer CKR delay | 3.0 % at ss (469.8 against 484.4 ps) | CKR is FREF_R retimed by the second falling DCO edge, so it trails by about two DCO periods (444.4 ps at 4.5 GHz) by construction, and the row leaves the flops 40 ps. The flops use 12.7, 25.4 and 10.2 ps of it at tt, ss and ff, so 36 % or more of the part that the design sets is left. |
| DCO duty at the TDC input | 49.1 % at ss and 0 C, 0.9 points off centre | A share of the limit does not describe a window of +-2 points around 50 %. The worst point uses 45 % of the half-window with normal loads and 34 % with doubled loads. |
| output duty | 50.4 % at ss, 0.4 points off centre | The same holds for the +-5 point window, of which 8 % of the half-window is used. |

The plan's budgets are held too: DCO all codes off at least 4.95 GHz at ss and 100 C with doubled loads (5.05 GHz), all codes on at most 2.7 GHz at ff (2.47 GHz), TDC tap at most 14 ps at ss (11.9 ps), counter settling within 0.45 T_DCO (at most 74.5 ps with doubled loads against 100 ps), FREF_T edge at most 15 ps at ss (3.6 ps), and FREF_R within 10 % of 50 ps at every corner and crossing (49.0 to 52.7 ps). The reference buffer's added jitter misses the plan's 60 fs, as the jitter section says, and stands in `signoff/pending`.

### Doubled wire loads (schematic, `make wireload`)

No analog block is drawn, so the 0.15 fF wire load on every local net stands in for the layout, and `make wireload` doubles it to stand in for an extraction. It runs `signoff run` in two copies of the tracked files, one with every `cwire` default of the blocks, decks and bench scripts doubled, and tabulates the two reports. Every DCO, TDC and counter row passed with both loads at tt, ss and ff, at 0 and 100 C, by signoff's verdict. The whole table is in `doc/wireload.md`, from `make wireload` on commit 08d88e2, whose blocks and decks are those of this design.

| figure | limit | normal loads, worst point | doubled loads, worst point |
|---|---|---|---|
| DCO highest frequency | at least 4.5 GHz | 5.59 GHz (ss 100 C) | 5.05 GHz (ss 100 C) |
| DCO lowest frequency | at most 3.0 GHz | 2.47 GHz (ff 0 C) | 2.46 GHz (ff 0 C) |
| least band overlap | at least 30 % | 41.3 % (ss 0 C) | 42.3 % (ss 0 C) |
| fine range near 4.5 GHz | at least 120 MHz (project) | 163.2 MHz (ff 0 C) | 163.6 MHz (ff 0 C) |
| fine step near 4.5 GHz | at most 2.5 MHz at ss (project) | 2.01 MHz (ss 100 C) | 1.96 MHz (ss 100 C) |
| DCO duty at the TDC input | 50 +- 2 % (project) | 49.1 to 50.5 % | 49.3 to 50.3 % |
| TDC span | at least 170 ps | 296.8 ps (ff 0 C) | 364.1 ps (ff 0 C) |
| TDC coarsest step | at most 20 ps | 11.88 ps (ss 100 C) | 15.67 ps (ss 100 C) |
| counter settles after CKR | at most 100 ps (project) | 53.6 ps (ss 100 C) | 74.5 ps (ss 100 C) |

### Crossings (schematic, `make crossings`)

The corners move process, supply, temperature and capacitors together. The crossings move them apart within the specification's ranges: slow and cold (ss, 0.665 V, 0 C, capacitors +15 %), fast and hot at low supply (ff, 0.665 V, 100 C, capacitors -15 %), and capacitors against transistors (ff with capacitors +15 %, ss with capacitors -15 %). The shortest bench of every block met every row at all four, and ``doc/crossings.rst`` holds the figures from runs on commits 0a7800c to c4df401, whose block netlists and benches are the same. The closest rows there are the retimer's CKR delay (469.2 ps at ss and 0 C, for the reason above) and the output edge (19.0 ps at ss and 0 C against 25 ps).

### Count rule (schematic, `retimer_sweep` bench)

The retimer sweep runs the reference buffer, TDC, retimer and counter on transistors and moves FREF over one DCO period at FCW 12 and 18. SKEW is the retimer's sampling instant as the TDC sees it, and the controller's edge rule uses the corner's own figure. The sign-off bench spreads 12 phases over the period at FCW 18 and 8 at FCW 12, with 2 ps steps across the count flip.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| SKEW at FCW 18 | | 3.46 taps | 2.30 taps | 5.04 taps |
| SKEW at FCW 12 less FCW 18 | at most 1 tap (project) | 0.30 taps | 0.02 taps | 0.59 taps |
| flip width | | 0.22 taps | 0.18 taps | 0.30 taps |
| count errors | 0 (project) | 0 of 33 | 0 of 34 | 0 of 34 |
| CPU minutes of ngspice | | 3.4 | 3.0 | 7.7 |

These figures come from `.ci/run` on a clean clone of commit 2ab7532, and the clean-clone CI of 0cd4fbb gave the same. `make retimer_sweep_full` spaces the phases one tap apart over the whole period at both words. Its record, ``doc/retimer_sweep_full.rst``, is from commit 0ea750e and predates both the sweep's B sources and the retrimmed reference buffer, which moved SKEW by -0.25, -0.90 and +0.74 taps at tt, ss and ff, so it has to be rerun before it describes this design.

### Model (`model` bench: parameters measured on the schematic, figures from the model)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| tracking bandwidth, FCW 12 to 18 | 12 to 18 MHz | 14.59 to 15.87 MHz | 15.13 to 16.13 MHz | 15.02 to 15.55 MHz |
| peaking | below 2 dB | 0.92 dB | 0.91 dB | 0.91 dB |
| cold lock, worst of 7 words and 8 seeds | within 2 us | 0.896 us | 0.960 us | 0.824 us |
| relock after 20 C in standby, worst word | within 0.4 us (0.2 us stretch) | 0.172 us | 0.108 us | 0.228 us (stretch missed) |
| change to a word locked before | within 0.4 us (stretch) | 0.064 us | 0.068 us | 0.064 us |
| random jitter estimate, 10 kHz to 100 MHz at 4.5 GHz | below 5 ps rms (4 ps stretch) | | 2.03 ps | |
| tracking bandwidth at both ends of a 0 to 100 C drift in lock | 12 to 18 MHz (project) | 14.14 to 17.11 MHz | 14.89 to 16.15 MHz | 13.59 to 17.01 MHz |
| peaking at both ends of the drift | below 2 dB (project) | 0.93 dB | 0.91 dB | 0.95 dB |
| lock error at both ends of the drift | at most 2 TDC steps (project) | 0.80 steps | 1.46 steps | 1.43 steps |
| cycles with LOCKED clear during the drift | none (project) | 0 | 0 | 0 |

These figures come from `.ci/run` on a clean clone of commit 0cd4fbb. The model bench measures the DCO, TDC and retimer at its corner, takes SKEW, the flip and the TDC offset from the split retimer search, and runs the model with the corner's band table, 127-unit fine gain and tap table. The jitter estimate runs at ss only, where its row is.

On wake the logic counts the phase gained over 8 cycles at the frozen codes and hops whole band steps until the integral left would put FINE at least 16 LSB (an eighth of the range) inside either end. A hop of two or more bands leaves out its last step, counts again at the new band and then takes the last step from that count, because a step that carries into a high band bit is up to 1.44 times BAND_STEP in the measured banks. At ff every word hops two to four bands and pays for the second count (about 11 cycles), so the relock stretch of 0.2 us is missed there, while the relock row of 0.4 us is met at every corner.

The drift case locks the model at FCW 12 and 18 at one end of 0 to 100 C and ramps the DCO and the TDC taps, each with its temperature coefficient measured at the corner, to the other end at 0.1 C/us and back, with G and alpha_N held. The taps move 8.4 to 8.7 % over the range, and the loop gain moves by at most 8 % from its calibrated value, so alpha_N is held in tracking and never dithered. After every tracking band hop the logic trims the integral on the second filter step from the phase change that the new band made, because a hop across a band carry moves the frequency by up to 1.6 times BAND_STEP, which would otherwise hold the phase beyond the loss window for four samples.

### Random jitter estimate (schematic sensitivities, shaped by the model)

The jitter row is judged on an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The model bench at ss finds the DCO's impulse sensitivity from 24 charge kicks of 0.2 fC on one ring node in one transient, against an unkicked run, and the ring's thermal and flicker noise from `.noise` at 24 bias points of the cycle. It adds the noise of each stage of the reference buffer, the TDC clock and the delay line at its trip point, and the TDC and fine-step quantisation. Each source is shaped by the closed loop of the tracking gear at the calibrated gain and integrated from 10 kHz to 100 MHz. The method and its caveats are in ``doc/jitter_estimate.rst``.

| source at ss | ps rms | share of the variance |
|---|---|---|
| TDC quantisation | 1.42 | 49 % |
| DCO thermal and flicker | 1.17 | 33 % |
| fine-step quantisation | 0.81 | 16 % |
| reference buffer and TDC clock | 0.21 | 1 % |
| TDC delay line | 0.14 | 0.4 % |
| estimate | 2.03 | |

The figures come from `.ci/run` on a clean clone of commit 2ab7532 (254 CPU-seconds for the estimate), and the clean-clone CI of 0cd4fbb gave the same 2.03 ps (276 CPU-seconds). With the earlier 63-unit fine bank the same estimate gave 2.50 ps, of which 1.63 ps was fine-step quantisation. The reference buffer's own stages add about 0.49 ps to each edge, over its 60 fs budget, which `signoff/pending` lists.

![Phase noise by source at ss, an estimate](doc/plots/phase_noise_ss.png)

### Closed loop (schematic, logic cosimulated, FCW 18)

The loop bench takes the specification's two-run form. Thirteen reference cycles run on transistors in the tracking gear, started in lock at the corner's measured codes. The acquisition and middle gears are left out of this run, because the preset codes already hold the frequency. The reference is advanced after the first sample by 0.5 to 0.8 UI, so that a later sample lands in the count flip and must be replaced by its prediction. The model replays the run from the same codes, first phase error, step and start-run drift. One loop gain is fitted to each phase-error sequence over samples 4 to 13, with the frequency offset taken from the start run rather than fitted, and the two gains must agree within 10 %.

A settling run then closes the same controller around stand-ins of every block for 16 samples, through the acquisition and middle gears, and gives the lock error and spur over the last 8. The stand-ins are fitted to the corner wherever a parameter bears on those figures. The DCO's period, band and fine steps and DCO_T duty cycle come from the scans and the start run, and the TDC tap from the line run. The TDC clock and FREF_R delays are set so that the stand-ins give the transistors' TDC offset and retimer instant, and the counter's stage delay gives the settle time that the transistor counter showed in the loop run. The buffers' common delays, the flops' clock-to-output delays and the bridges stay generic, because the figures come from differences of edges that they move alike, and the controller captures every output 2 ns after its clock. The bench log names the source of each parameter.

| figure | run | limit | tt | ss | ff |
|---|---|---|---|---|---|
| count errors | transistors | none (project) | 0 | 0 | 0 |
| corrections of the wrong sign | transistors | none (project) | 0 | 0 | 0 |
| lock error, last 4 of 13 samples | transistors | at most 2 TDC steps (project) | 1.63 steps | 1.60 steps | 1.69 steps |
| lock point, last 4 samples | transistors | 0.6 UI within 2 TDC steps (project) | 0.630 UI | 0.638 UI | 0.624 UI |
| samples replaced by the prediction | transistors | at least 1 (project) | 1 | 1 | 1 |
| step after the advance | transistors | 0.5 to 0.8 UI | 0.546 UI | 0.547 UI | 0.625 UI |
| model against transistors, RMS over samples 4 to 13 | transistors | at most 20 % of the step | 3.8 % | 10.3 % | 5.6 % |
| model loop gain against the transistors' | transistors | at most 10 % (project) | 0.5 % | 4.2 % | 2.0 % |
| analog power in lock | transistors | below 32 mW with the logic | 0.66 mW | 0.51 mW | 0.87 mW |
| lock error, last 8 of 16 samples | settling, stand-ins | at most 2 TDC steps | 0.57 steps | 0.71 steps | 0.51 steps |
| reference spur at 4.5 GHz | settling, stand-ins | below -30 dBc | -56.5 dBc | -73.6 dBc | -61.1 dBc |
| time points of the transistor runs, CPU minutes of the bench | | | 25,474, 27.4 | 24,687, 24.3 | 47,959, 51.5 |

These figures come from `.ci/run` on a clean clone of commit 0cd4fbb. The bench finds the band and the corner's SKEW, wakes the DCO at the preset codes once without the loop to measure its drift over four cycles, and then runs the loop from the register writes to the thirteenth sample. The model's corner file is built from the bench's own block runs. At ff the start run stalls at 4 ps, and both transistor runs then take a 2 ps step, so the ff bench is over its 30 CPU-minutes (`loop_time` in `signoff/pending`). The figures are noiseless, so the lock errors and spurs show quantisation and settling only. The step after the advance is the first phase error that the advance leaves (advances of 0.565, 0.535 and 0.665 UI).

### Logic (`signoff sim signoff/pll.toml logic`, cocotb with Icarus around the model's plant)

All 17 cases pass with the 7-bit fine word: cold lock at FCW 12 and 18 at ss and ff (0.75 to 0.90 us), relock after a 20 C drift at FCW 12 and 18 at ss and ff (0.19 to 0.26 us, with the wake hop's band count checked against the drift, three bands at ff and FCW 12), a drift over the whole of 0 to 100 C and back at 1 C/us at ss and ff with LOCKED held, a new word (0.748 us) and a word locked before (0.204 us), CAL_FAIL for a target outside the range, a target at the range edge, loss of lock and relock, a band hop under drift with LOCKED held, SLEEP and the write toggle at random offsets to FREF_L, sleep during band search, and a gear shift that must not move the tuning word. The Icarus reset test finds no unknown output. These figures come from `.ci/run` on a clean clone of commit 0cd4fbb. The ss and ff corners of this bench are the model bench's measured corner files (``tests/cases/measured_ss.json``, ``measured_ff.json``, copied into ``logic_ss.json`` and ``logic_ff.json`` by ``make logic_corners``). The narrow-range and top-band cases run on stand-ins built from the model's test corner.

The phase error and lock transient below are drawn from the tt run of the single-run loop bench in `.ci/run` on a clean clone of commit 473f492 (run L of ``doc/loop_bringup.rst``, `benches/plot_loop.py` on that run's folder), 16 samples on transistors with the 63-unit DCO. They have not been redrawn for the present DCO.

![Phase error of the transistor loop](doc/plots/loop_phase_error_tt.png)

![Lock transient of the transistor loop](doc/plots/loop_lock_transient_tt.png)

## Set-up and use

Two commands set everything up on a fresh machine of this kind (ngspice, Verilator, Icarus, Yosys and `signoff` are part of the machine image; the Python packages are installed by the commands themselves):

| command | what it does |
|---|---|
| `make loop` | runs the loop bench at the typical corner (`C=ss` or `C=ff` for the others): thirteen cycles on transistors in the tracking gear and a settling run on fitted stand-ins, with the logic cosimulated |
| `make test` | runs the tests of every measurement the project writes, and the controller's Verilator and Icarus tests |

Other targets:

| target | what it does |
|---|---|
| `make tables` | sweeps the kit's devices into gm/ID and inverter-delay tables under `tables/` and prints the ss-to-ff delay ratio |
| `make bench B=tdc C=ss` | runs one block bench at one corner (`dco`, `tdc`, `tdc_mismatch`, `counter`, `retimer`, `refbuf`, `outbuf`) |
| `make signoff` | runs `signoff run signoff/pll.toml`, every bench at every corner |
| `make model C=ff` | measures the model's parameters on the blocks at one corner and runs the model (with the random jitter estimate at ss), then runs the loop bench at the same corner and prints `model_error_pct` and `model_gain_error_pct` |
| `make cocotb` | runs the self-checking logic bench, cocotb with Icarus around the model's plant |
| `make dco_sweep` | sweeps every DCO band at both fine limits at tt, ss and ff, 0 and 100 C, writes `doc/dco_sweep.rst` and draws one tuning plot a corner |
| `make retimer_sweep_full` | runs the retimer sweep one tap apart over the DCO period at tt, ss and ff and writes `doc/retimer_sweep_full.rst` |
| `make plots TAP_PS=7.95` | redraws the tuning plots from the last `make dco_sweep` and the loop plots from the last `make loop` run at tt |
| `make wireload JOBS=6` | runs `signoff run --only spec` on the DCO, TDC and counter benches in two copies of the tracked files, one with every wire load doubled, writes signoff's figures and verdicts to `doc/wireload.md`, and fails where signoff fails a row or a bench's figures do not move |
| `make logic_corners` | runs the model bench at ss and ff and copies its corner files into the logic bench's ss and ff cases (`tests/cases/measured_*.json`, `logic_ss.json`, `logic_ff.json`), which a test requires after every change of `analog/dco.sp` |
| `make crossings` | runs the shortest bench of every block at the four crossings of process, supply, temperature and capacitors, one `signoff sim` run each, and writes `doc/crossings.rst` (`CROSSING_BENCHES="counter retimer"` runs some) |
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

A clean-clone `.ci/run` of commit 0cd4fbb took 73.6 minutes of wall time and 221 CPU-minutes on 8 cores, tests and faults included, and ended in SIGNOFF OPEN with only the flow's rows failing. The loop bench at ff (51.5 CPU-minutes) sets the wall time, and both figures stand in `signoff/pending` against the 30-minute aim and the 200 CPU-minute goal. The flow fault (synthesis at the fast corner only) waits for the flow script. Every bench makes its own runs, so the loop, model and retimer sweep benches each search for SKEW at FCW 18: the loop and model benches with the split search of `benches/skew_parts.py` (the count's flip without the TDC, and a short TDC deck), the retimer sweep bench with the full search on all four blocks, whose points over the DCO period it also judges.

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
| `doc/` | the controller and its registers, the design review, design failure notes, the loop bring-up record, the records of the DCO sweep, wire loads, crossings and jitter estimate, and plots |
