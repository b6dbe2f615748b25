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

RESULTS_TABLE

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
