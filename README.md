# filtemp

filtemp is a junction-temperature sensor macro for IHP SG13G2. It gives an SoC's
housekeeping ADC two buffered outputs, a PTAT voltage (VPTAT) and a reference near
1.2 V (VREF). The ADC takes their ratio r = VPTAT/VREF and the SoC reads the
temperature as T = A·r + B, with a one-point offset trim at 27 C applied to B. The
macro runs from one supply of 3.0 to 3.6 V over -40 to 125 C and uses sg13_hv MOS,
npn13G2, rppd and cap_cmim only.

```
      vdd ──┬─────────────┬──────────────────┬────────────────┬───────────────┐
            │             │                  │                │               │
      ┌─────┴─────┐ ┌─────┴──────┐     ┌─────┴──────┐   ┌─────┴─────┐   ┌─────┴─────┐
      │  startup  │─▶ error amp  │─pg─▶│ PTAT mirror│   │  scaler   │   │  buffers  │
      └───────────┘ │ 2 stages   │     │ pass │copy │   │ x1.125    │   │ x2, unity │
                    └──▲─────▲───┘     └──┬───┴──┬──┘   └──▲────┬───┘   └──┬─────┬──┘
                       da    db       vref_core  ptat_core │    vref_scaled │     │
      ┌────────────────┴─────┴────────────┴──────┴────────┐  │    └──────────┘     │
      │ core: npn array 1:8 (16 devices a unit), R1a R1b  │──┘ vref_core        VREF VPTAT
      │ R3 RL as rppd units, amplifier input pair         │── ptat_core ──▶ VPTAT buffer
      └───────────────────────────────────────────────────┘
```

A Kuijk core makes both voltages from one PTAT current. The error amplifier forces
the tops of Q1 (one unit) and of R3 (over Q2, eight units) equal, so each branch
carries I = ΔVbe/R3 and the copy of that current into RL gives VPTAT = (RL/R3)·ΔVbe.
The core's zero-TC voltage is about 1.05 V on this kit, so a regulated scaler lifts
it by 1.125 before the unity VREF buffer. Each buffer drives the ADC's sampling
input, a 4 pF capacitor tracked for the first half of each 1 us period.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| vref | output | reference, about 1.18 V |
| vptat | output | PTAT voltage, about 0.53 V at -40 C to 0.93 V at 125 C |

## Results

Every figure below is from the schematic (no block is drawn yet) and is what
`signoff run signoff/filtemp.toml` printed in `.ci/run` on a fresh clone on 2026-12-25,
except the offset at N = 1, which comes from `make offset-n1` and was post-processed
with the same constants. The trimmed error and the offset use the
constants A = 488.6049 C and B = -258.1481 C in `filtemp/constants.json`.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| trimmed reading error, -40 to 125 C | within ±3 C | 1.39 / 2.01 / 2.16 C | tt / slow_cold / fast_hot | schematic | signoff run, reading |
| VREF box coefficient | at most 40 ppm/C | 17.1 / 36.0 / 10.0 ppm/C | tt / slow_cold / fast_hot | schematic | signoff run, reading |
| VREF at 27 C, sampled | 1.08 to 1.32 V | 1.1791 V | tt | schematic | signoff run, reading |
| VPTAT at 125 C, sampled | 0.6 to 1.0 V | 0.9284 / 0.9286 / 0.9283 V | tt / slow_cold / fast_hot | schematic | signoff run, reading |
| VPTAT departure from PTAT (own row) | at most 3% | 1.70 / 1.71 / 1.70% | tt / slow_cold / fast_hot | schematic | reading logs of the signoff run, post-processed |
| supply current, both loads switching | at most 130 uA | 107.7 uA | tt | schematic | signoff run, supply |
| start-up, worst of ramp and zero-current state | at most 50 us | 14.5 us | every corner, -40 and 125 C | schematic | signoff run, startup |
| VREF supply rejection at 10 kHz | at least 40 dB | 34.96 dB (open) | tt 27 C | schematic | signoff run, psrr |
| core loop phase margin | at least 45 deg | 73.1 / 73.5 / 74.1 deg | tt at -40 / 27 / 125 C | schematic | signoff run, loops |
| VREF buffer phase margin | at least 45 deg | 70.7 / 70.8 / 70.4 deg | tt at -40 / 27 / 125 C | schematic | signoff run, loops |
| VPTAT buffer phase margin | at least 45 deg | 71.4 / 71.4 / 71.0 deg | tt at -40 / 27 / 125 C | schematic | signoff run, loops |
| reading offset, 1 sigma, N = 16 | at most 3 C | 2.22 C (30 of 30 samples) | tt 27 C | schematic | signoff run, offset |
| reading offset, 1 sigma, N = 1 | none | 5.53 C (26 of 30 samples solved) | tt 27 C | schematic | make offset-n1 |

The rows still open are listed in `signoff/pending` with their figures. The loop and
rejection figures at slow_cold and fast_hot -40 C are missing because the operating
point of those testbenches does not solve there.

## Set-up

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3.11, and the sign-off command `signoff`, which judges every
row against the specification's limits. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Run the whole macro at the typical corner and print the reading from -40 to 125 C:

    make reading

Run the tests of the measurement code:

    make test

`.ci/run` installs what it needs, runs the tests, builds the typed-out core and the
gm/ID tables, and runs `signoff run` on `signoff/filtemp.toml`.

## Run time

Core-minutes of each testbench in a `signoff run` of the same design in the working
tree on 2026-12-25, on 8 cores, read from the start and end of each run's files. That
run took 21 minutes of wall time for the rows and 5 more for the planted fault, and the
whole `.ci/run` on a fresh clone took 26 minutes. The reading and start-up testbenches are long transients of the whole macro with both loads switching, so they take three and six times their planned share.

| Bench | Prints | Runs | Core-min planned | Core-min measured |
|---|---|---|---|---|
| reading | vref_tc_ppm, trim_error_c, vref_27_v, vptat_125_v, settling figures | 3 | 12 | 36.1 |
| offset | reading_c | 30 | 15 | 0.4 |
| startup | settle_us | 6 | 6 | 35.6 |
| supply | idd_ua | 1 | 1 | 0.6 |
| psrr | vref_10k_db | 9 | 2 | 5.3 |
| loops | core_pm_deg, vref_buffer_pm_deg, vptat_buffer_pm_deg | 9 | 3 | 21.3 |
| planted fault | startup rerun at every corner | 6 | 20 | 30.7 |
| model, agreement, layout | not built yet | | 29 | |
| total | | | 88 | 130.0 |

## Repository

| Folder | Contents |
|---|---|
| blocks | one subcircuit a file, the top level in `filtemp.sp`; `core_array.py` types out the npn array and rppd strings of `core.sp` |
| benches | testbenches of the sign-off rows, the ADC load and operating-point hints |
| benches/block | block testbenches run with `python3 -m filtemp.run` |
| filtemp | gm/ID tables, reading arithmetic, testbench post-processing |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | pytest tests, planted faults |
| doc | design review and design notes |
