# Okabias

Okabias is a SKY130 hard macro that sinks eight matched 10 uA bias currents for the analog tiles of an accelerator die. It runs from the 1.62 to 1.98 V core supply over -40 to 105 C. The current is the sum of a PTAT current, VT ln(8)/R1 from a 1:8 pair of vertical pnp transistors, and a VEB/R2 current, so it holds its value over temperature. An error amplifier closes the self-biased core, a start-up block keeps it out of its zero-current state, and eight NMOS wide-swing cascode sinks copy the core current to the pins. The PD pin powers the macro down, and the outputs return within 10 us of its release.

## 1. Block diagram

The macro contains four leaf blocks, each a hand-written SPICE subcircuit in spice/.

```
 VDD ──┬───────────────────────────────────────────────────────────┐
       │ okabias_core                                              │
       │   MPA   MPB   MPR   MPC       PMOS sources, gates on VG   │
       │    │A    │B    │IREF │ICAS                                │
       │   R2A   R2B    │     │                                    │
       │    ├tap  ├tap ─┼─────┼──▶ okabias_amp ──▶ VGA ──┐         │
       │   QA    R1     │     │                          │ joined  │
       │         QB x8  │     │                  VG ◀────┘ at top  │
       │                ▼     ▼                                    │
 PD ──▶ okabias_startup: PDH, PDL, VG pull-up, start-up on VA      │
       │ okabias_sinks: IREF ▶ VGN (MIM to VSS)                    │
       │                ICAS ▶ VCAS (MIM to VSS)                   │
       │                8 x (MNk under MNCk) ──▶ IOUT0 .. IOUT7    │
 VSS ──┴───────────────────────────────────────────────────────────┘
```

## 2. Results

Every figure below comes from the sign-off run of 2026-12-25 (`signoff run signoff/okabias.toml`, in the CI runs of clean clones at commits 269cafa and cc42c04, which printed the same figures). Each figure comes from transistor-level simulation with the extracted layout of the core (capacitance only) and the schematics of the start-up block, the sinks and the PD driver; none comes from the model, which is not built. The worst figure over the corners that the row names is shown, with where it fell.

| Row | Limit | Worst figure | Where | State |
|---|---|---|---|---|
| function at typical: each output, 0.5 V to supply | 7 to 13 uA | 9.86 uA (9.86 to 9.89) | tt | met |
| output current, every corner and temperature | 7 to 13 uA | 11.50 uA (8.66 to 11.50) | ff_hot, 27 C, 1.98 V | met |
| drift from the 27 C value, -40 to 105 C | at most 2% (stretch 1%) | 0.86% | tt | met, stretch met |
| matching, sigma of each output less the mean of eight | at most 1% | 0.51% (0.29 to 0.51) | tt, 30 samples | met |
| supply sensitivity, DC to 100 kHz | at most -30 dB | -32.5 dB | tt | met |
| supply sensitivity, to 100 MHz | at most -10 dB | -10.6 dB | ff_hot | met |
| wake-up after power-down | at most 10 us | 5.99 us | ff_hot | met |
| supply current | at most 80 uA | 55.7 uA | tt | met |
| power-down current | at most 0.5 uA | 1.09 nA | ff_hot | met |
| output after a slow supply ramp | 7 to 13 uA | 11.39 uA (8.69 to 11.39) | ff_hot | met |
| loop phase margin (double injection) | at least 45 degrees | 51.2 degrees | ff_hot | met |
| output noise at 10 kHz (stretch) | at most 5 pA/rtHz | 32.1 pA/rtHz | ff_hot | unmet, listed |
| model against transistors | at most 0.5% | not built | | listed |
| amplifier tail margin (project) | at least 0.1 V | 0.33 V | ss_cold | met |
| amplifier offset against supply (project) | at most 0.86 mV/V | 0.0089 mV/V | ss_cold | met |
| output current, 30 mismatch samples (project) | 7 to 13 uA | 12.41 uA (7.93 to 12.41) | ff_hot sample 29 | met in all 60 runs |
| wake-up, 30 mismatch samples (project) | at most 10 us | 4.18 us | ss_cold sample 2 | met |
| DC solutions of the closed loop, VG swept down and up, 30 samples (project) | exactly 1 | 1 in every sample | tt, ss_cold, ff_hot | met |
| recovery from 20 and 50 ns power-down pulses (project) | at most 10 us | 7.31 us | ff_hot | met |
| largest voltage across a gate oxide, power-down entry and exit (project) | at most 1.98 V | 2.09 V | ff_hot | unmet, listed |
| testbench load pin voltage (project) | at least 0.5 V | 0.79 V | ss_cold | met |
| drawn core alone: current from IREF into a reference diode (okabias_core) | 7 to 13 uA | 11.37 uA (8.69 to 11.37) | ff_hot | in range, listed until the start-up is drawn |

The sign-off's last line for this run is SIGNOFF OPEN for both configurations. Every failing item stands on the pending list, signoff/pending, which CI prints: the gate-oxide row (unmet after three recorded attempts), the noise stretch row, the core-current row of the drawn core (in range, but judged with the start-up's schematic), the spread of the 200-sample run outside CI, and the items not built yet (the model and its block benches).

The drawn core has its own configuration, signoff/okabias_core.toml: no DRC error in either deck, an LVS match and the planted layout fault caught, with its core-current row open until the start-up block is drawn.

`make mismatch200` (200 mismatch samples of the dc and equilibria testbenches at ss_cold and ff_hot) and `make crossings` (each block's shortest testbench at the crossings of the specification's ranges) are not part of CI. Their results are in the datasheet, section 7. In the 200-sample run the closed loop has exactly one DC solution each way in all 400 samples. The dc testbench gives 7.38 to 10.32 uA at ss_cold in 197 runs and 9.93 to 12.41 uA at ff_hot in 199, with two kinds of failure: ff_hot sample 48 reaches 13.44 uA, over the 13 uA limit, and three runs at ss_cold stopped at the operating-point check after ngspice's transient fallback, while their settled transients lie from 8.1 to 9.2 uA. Both stand on the pending list. All six crossings meet their rows; the wake-up at ss, 105 C and 1.98 V (9.58 us) has the least margin.

## 3. Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| SKY130 kit (sky130A) under `PDK_ROOT` | device models and the sky130_fd_sc_hd buffer that drives PD in the testbenches |
| `signoff` | runs the benches at the locked corners and judges every row; its last line, SIGNOFF PASS, is the only sign-off |
| Magic | draws the core from the kit's device generators (`make layout`) |
| Python 3.11 with the packages of requirements.txt | measurements, tests and plots, installed into build/venv by the Makefile |

## 4. Commands

The main job sets up the Python environment and runs every bench of the macro at the typical corner, printing the table of results:

    make typical

The tests set up the same environment, run the measurement tests, run `signoff run` on every configuration in signoff/, and print the pending list:

    make test

Both build the drawn core first (`make layout`, into build/layout), and both stop with an error message when ngspice, Magic, the kit under `PDK_ROOT` or `signoff` is missing. The whole of CI (`.ci/run`, which calls `make test`) took 23.1 minutes in a clean clone on 8 free cores (commit cc42c04, 128 CPU-minutes), so it needs a little over an hour on 2 cores. That run printed the same figures as the run that section 2 names.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the top level and one subcircuit file for each leaf block |
| layout/ | the Magic script that draws the core, and the script that pictures it |
| bench/ | ngspice testbenches and the shared fixture (output load, PD driver, current probes) |
| measure/ | Python measurements run after each testbench |
| tests/ | pytest tests of the measurements, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits, the pending list, the records of attempts on unmet rows, and the crossings configuration |
| doc/ | datasheet, design review, failure log and plots |
