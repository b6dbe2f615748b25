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

Every figure below comes from the sign-off run of @RUNDATE@ (`signoff run signoff/okabias.toml`, in the CI run of a clean clone at commit @COMMIT@), with the extracted core and the start-up block, the sinks and the PD driver from their schematics. The worst figure over the corners that the row names is shown, with where it fell.

@README_TABLE@

The sign-off's last line for this run is SIGNOFF @VERDICT@. Every failing item stands on the pending list, signoff/pending, which CI prints, with the items not built yet (the model and its block benches).

The drawn core has its own configuration, signoff/okabias_core.toml: no DRC error in either deck, an LVS match and the planted layout fault caught, with its core-current row open until the start-up block is drawn.

`make mismatch200` (200 mismatch samples of the dc and equilibria testbenches at ss_cold and ff_hot) and `make crossings` (each block's shortest testbench at the crossings of the specification's ranges) are not part of CI. Their results are in the datasheet, section 7. @M200SUMMARY@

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

Both build the drawn core first (`make layout`, into build/layout), and both stop with an error message when ngspice, Magic, the kit under `PDK_ROOT` or `signoff` is missing. The whole of CI (`.ci/run`, which calls `make test`) took @CITIME@ minutes on 8 cores in a clean clone.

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
