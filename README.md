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

Every figure below comes from the schematic, in the sign-off run of 2026-12-25 (`signoff run signoff/okabias.toml`, schematic netlists, no layout extracted). The worst figure over the corners the row names is shown, with where it fell.

| Row | Limit | Worst figure | Where | State |
|---|---|---|---|---|
| function at typical: each output, 0.5 V to supply | 7 to 13 uA | 9.86 uA (9.86 to 9.89) | tt | met |
| output current, every corner and temperature | 7 to 13 uA | 11.50 uA (8.66 to 11.50) | ff_hot, 27 C, 1.98 V | met |
| drift from the 27 C value, -40 to 105 C | at most 2% (stretch 1%) | 0.86% | tt | met, stretch met |
| matching, sigma of each output less the mean of eight | at most 1% | 0.48% (0.29 to 0.48) | tt, 30 samples | met |
| supply sensitivity, DC to 100 kHz | at most -30 dB | -38.6 dB | ff_hot | met |
| supply sensitivity, to 100 MHz | at most -10 dB | -12.7 dB | ss_cold | met |
| wake-up after power-down | at most 10 us | 5.86 us | ff_hot | met |
| supply current | at most 80 uA | 55.7 uA | tt | met |
| power-down current | at most 0.5 uA | 0.37 nA | ff_hot | met |
| output after a slow supply ramp | 7 to 13 uA | 11.39 uA (8.69 to 11.39) | ff_hot | met |
| loop phase margin (double injection) | at least 45 degrees | 60.8 degrees | ff_hot | met |
| output noise at 10 kHz (stretch) | at most 5 pA/rtHz | 32.0 pA/rtHz | ff_hot | unmet, listed |
| model against transistors | at most 0.5% | not built | | listed |
| amplifier tail margin (project) | at least 0.1 V | 0.33 V | ss_cold | met |
| amplifier offset against supply (project) | at most 0.86 mV/V | 0.008 mV/V | ss_cold | met |
| output current, 30 mismatch samples (project) | 7 to 13 uA | 1.8 uA in 1 run; 3 of 60 runs low | ff_hot, ss_cold | unmet, listed |
| wake-up, 30 mismatch samples (project) | at most 10 us | 3.69 us | ss_cold | met |
| testbench load pin voltage (project) | at least 0.5 V | 0.79 V | ss_cold | met |

The sign-off's last line for this run is SIGNOFF OPEN: every failing item is on the pending list, signoff/pending, which also names what is not built yet (the model, the drawn core and its layout checks, the planted layout fault).

## 3. Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| SKY130 kit (sky130A) under `PDK_ROOT` | device models and the sky130_fd_sc_hd buffer that drives PD in the testbenches |
| `signoff` | runs the benches at the locked corners and judges every row; its last line, SIGNOFF PASS, is the only sign-off |
| Python 3.11 with the packages of requirements.txt | measurements, tests and plots, installed into build/venv by the Makefile |

## 4. Commands

The main job sets up the Python environment and runs every bench of the macro at the typical corner, printing the table of results:

    make typical

The tests set up the same environment, run the measurement tests, run `signoff run` on every configuration in signoff/, and print the pending list:

    make test

Both stop with an error message when ngspice, the kit under `PDK_ROOT` or `signoff` is missing.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the top level and one subcircuit file for each leaf block |
| bench/ | ngspice testbenches and the shared fixture (output load, PD driver, current probes) |
| measure/ | Python measurements run after each testbench |
| tests/ | pytest tests of the measurements, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failure log and plots |
