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

RESULTS_TABLE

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
| `make plots` | redraws the plots in `doc/plots/` from the last runs |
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
