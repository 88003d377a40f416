# filtemp

filtemp is a junction-temperature sensor macro for IHP SG13G2. It gives an SoC's
housekeeping ADC two buffered outputs, a PTAT voltage (VPTAT) and a reference near
1.2 V (VREF). The ADC takes their ratio r = VPTAT/VREF and the SoC reads the
temperature as T = A·r + B, or as T = A2·r + B2 + C·(r − r27)² in the second-order reading,
with a one-point offset trim at 27 C applied to B or B2. The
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

A Kuijk core makes both voltages from one PTAT current. Three blocks are drawn:
`layout/core.py` places the npn array, the rppd strings and the amplifier input pair,
`layout/mirror.py` the PTAT mirror and `layout/error_amp.py` the rest of the error
amplifier, and every testbench of the macro simulates their extracted netlists with the
scaler, the buffers and the start-up as schematics. The error amplifier forces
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

Every figure of the macro below is from the extracted core with every other block as its
schematic (signoff's own table marks these runs "schematic", because all blocks but the
core are schematics), or from the model of the reading (`filtemp/model.py`), which takes
its terms from block runs of the same kind at the same corner. The figures come from
`signoff run --release` on both configurations of commit 4b1dae7 on 2026-12-26 ("the release
run" below); what it printed is under "Release run". The trimmed errors use the constants
A = 488.7661 C and B = -258.1531 C that `make constants` made from the typical reading
(`filtemp/constants.json`). The three corners are tt, slow_cold and fast_hot, in that
order. The datasheet, `doc/datasheet.rst`, has the same figures as min, typical and max,
with plots, made by `make datasheet RUN_COMMIT=4b1dae7` from the release run.

| Figure | Limit | Value | Corners | From | Run |
|---|---|---|---|---|---|
| trimmed reading error, -40 to 125 C | within ±3 C | 1.39 / 1.99 / 2.14 C | all three | extracted | release run, reading |
| VREF box coefficient | at most 40 ppm/C | 16.7 / 34.4 / 9.8 ppm/C | all three | extracted | release run, reading |
| VREF at 27 C, sampled | 1.08 to 1.32 V | 1.1792 V | tt | extracted | release run, reading |
| VPTAT at 125 C, sampled | 0.6 to 1.0 V | 0.9281 / 0.9283 / 0.9279 V | all three | extracted | release run, reading |
| VPTAT departure from PTAT (own row) | at most 3% | 1.69 / 1.70 / 1.69% | all three | extracted | release run, reading |
| end-of-track error, VREF / VPTAT (own rows) | at most 0.1 mV | 0.044 / 0.018 mV worst | all three | extracted | release run, reading |
| end-of-track excursion, vref_core / ptat_core (own rows) | at most 0.1 mV | 0.026 / 0.009 mV worst | all three | extracted | release run, reading |
| reading offset, 1 sigma, 30 samples | at most 3 C | 2.28 C (30 of 30 solved) | tt | extracted | release run, offset |
| reading offset, 1 sigma, 90 samples of seeds 11 to 13 | design target 2.2 C | 2.36 C (2.86 C before the fold sinks were lengthened) | tt | extracted | `make offset-seeds`, design notes |
| reading offset at the other corners, 30 samples each | | 2.18 / 2.21 C, and 2.20 C at tt and slow_cold 125 C (all 120 solved) | slow_cold, fast_hot, 125 C | extracted | `make offset-corners`, design notes |
| supply current, both loads switching | at most 130 uA | 117.3 uA | tt | extracted | release run, supply |
| start-up, worst of ramp and zero-current state | at most 50 us | 18.5 us (12.5 to 18.5) | all three, -40 and 125 C | extracted | release run, startup |
| start-up with 1.2 mV amplifier offset of either sign (own row) | at most 50 us | 18.5 us (12.5 to 18.5) | all three, -40 and 125 C | extracted | release run, startup_offset |
| VREF supply rejection at 10 kHz | at least 40 dB | 61.67 to 66.23 dB (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, psrr |
| core loop phase margin | at least 45 deg | 55.2 to 62.4 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| scaler loop phase margin | at least 45 deg | 68.2 to 83.3 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| VREF buffer phase margin | at least 45 deg | 73.3 to 79.9 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| VPTAT buffer phase margin | at least 45 deg | 74.2 to 80.2 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| least Vds - Vdsat in the loop (own row) | at least 0.1 V | 0.145 to 0.207 V (6 of 6 runs) | all three, -40 and 125 C | extracted | release run, headroom |
| model against the transistors, worst reading difference | at most 0.4 C | 0.008 C (worst of -40, 10, 75 and 125 C) | tt | model against extracted | release run, agreement |
| model's trimmed error on a 1 C grid (own row) | within ±3 C | 1.39 / 1.98 / 2.15 C | all three | model | release run, model |
| reading noise in 1 kHz, estimate from .noise (stretch) | at most 0.05 C | 0.017 / 0.015 / 0.020 C rms | all three | model | release run, model |
| trimmed error over 30 mismatch samples (stretch) | at most 2 C each | 1.19 to 2.18 C, 1 of 30 above 2 C (missed) | tt | model | release run, model |
| buffered VREF with the drawn core | 1.08 to 1.32 V | 1.1791 / 1.1812 / 1.1741 V | all three, own temperature | extracted | release run, core (filtemp_core) |
| DRC and LVS of the drawn core | none, match | 0 errors, 374 devices and 6 ports match | | layout | release run (filtemp_core) |
| latch-up ties and wide-metal space (own check) | none | 0 violations | | layout | make rules |

Every operating point behind these figures ended in a converged Newton solution in the
working state. Where plain Newton from zero volts did not converge, ngspice's dynamic gmin
stepping reached it and ended in Newton on the whole circuit; a transient fallback is
refused by every testbench. The macro carries no hints (design notes, "Operating point at
125 C"), and `make integration` shows that it solves the same way in a top-level deck with
ngspice's defaults at all three corners from -40 to 125 C. The offset reaches 2.36 C on
90 samples of seeds of its own, against the design target of 2.2 C and the specification's
3 C (design notes, "Fold sinks and the reading offset"). The mismatch stretch row is
missed by one sample; a stretch row gates nothing and is printed as it is.
The planted faults are caught: the start-up without its pull-down on pg by
`startup_offset` (999 us in all six runs), the PTAT copy drawn at the cascode's length by
`model_trimmed_error` (16.5 to 19.8 C at the three corners), and a lost emitter strap of Q2
in the layout by LVS. The drawn core measures 197.1 x 178.9 um (35270 um^2):

![Drawn core](doc/core_layout.png)

### Release run

`signoff run --release` on each configuration of commit 4b1dae7, run on 2026-12-26 in the
working folder (the release run above), took 9.2 minutes for the macro and 1.0 minute for
the drawn core, side by side on 8 cores. Their last lines:

    signoff/filtemp.toml
    PASS  lock         2 of 2 items passed, 0 s
    PASS  spec         21 of 21 items passed, 480 s
            note: stretch row reading_noise, met on the schematic: 0.0198 C (at most 0.05) at fast_hot; 3 values from 0.0153 to 0.0198
            note: stretch row trimmed_error_mismatch, missed on the schematic: 2.1772 C (at most 2) at tt sample 20; 30 values from 1.1861 to 2.1772, 1 outside
    PASS  faults       2 of 2 items passed, 70 s
    SIGNOFF PASS filtemp: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

    signoff/filtemp_core.toml
    PASS  lock, lvs, pex, drc, spec (2 of 2), faults (1 of 1)
    SIGNOFF PASS filtemp_core: 6 passed; not applicable: lef, rebuilt, goals

The macro is released on the extracted core: `signoff/pending` holds no row, and both
configurations end SIGNOFF PASS with `--release`. The error amplifier, PTAT mirror,
scaler, buffers and start-up are still simulated as schematics.

## Set-up

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Magic, Netgen and KLayout, Python 3.11 with its `venv` module, and the
sign-off command `signoff`, which judges every row against the specification's limits.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is listed in `signoff/pending`. Every make target builds its own Python
environment in `build/venv` from `requirements.txt` on first use.

Run the whole macro at the typical corner and print the reading from -40 to 125 C (on a
fresh clone of commit 2347d46 with an empty home folder this took 3.3 minutes on
2026-12-26, set-up included, on an otherwise idle machine):

    make reading

Run the tests of the measurement, model and layout-rule code:

    make test

Other targets: `make model` runs the model bench at tt with its 30 mismatch samples,
`make agreement` the model against a shortened transistor reading at tt, `make offset-seeds`
the offset on 90 samples of seeds 11 to 13, `make offset-corners` the offset at slow_cold,
fast_hot and 125 C, and `make integration` the macro's operating point as a top-level deck
with ngspice's defaults would find it. `make datasheet RUN_COMMIT=...` runs `make integration`
and writes `doc/datasheet.rst` and its plots from the last whole sign-off run in
`build/signoff/filtemp` (made by `make signoff` or `.ci/run`), after checking that the run's
input files are those of that commit (default HEAD). `make envelope` runs the operating
envelope of the datasheet (supply sensitivity, sampling edges, output impedance and load,
each block's current) outside CI and writes `doc/envelope.json`; it takes about 85
core-minutes, three simulations at once unless `JOBS` says otherwise.

`.ci/run` installs what it needs, runs the tests, draws and extracts the core, the mirror
and the amplifier, checks each drawn block against the project's own latch-up and
wide-metal rules (`make rules`), and runs `signoff run` on every configuration at once:
`signoff/filtemp.toml` (the macro, kind models) and one of kind analog for each drawn block,
`signoff/filtemp_core.toml`, `signoff/filtemp_mirror.toml` and `signoff/filtemp_amp.toml`
(DRC, LVS, the block's own row and its layout fault).

## Run time

Core-minutes of each testbench in the `signoff run` of `.ci/run` on a fresh sibling clone of
commit 2347d46 on 8 cores on 2026-12-26, read from the first and last file times of each
run's folder. The whole `.ci/run` took 10.4 minutes (exit 0, SIGNOFF PASS for both
configurations): 1.3 for the tests, the build and the rule check, then 8.0 for the macro's
rows and 1.1 for its two planted faults, with the drawn core's configuration (DRC, LVS,
extraction, its own row and the layout fault) done in about 1 minute beside them. It
printed the figures of the release run. Its three longest runs were the readings at
fast_hot, slow_cold and tt (3.65, 3.57 and 3.45 minutes); the longest start-up run took
2.9 minutes. A clean-clone `.ci/run` of commit 987f91b, the last code commit, took 10.5
minutes with the same verdicts. The `.ci/run` of commit c78af05 took 38.7 minutes on a clean clone.

The reading testbench runs at a fifth of its former cost: the deck of commit c78af05 and
the present one ran side by side at tt on one machine, each in one thread, and took 968 s
and 196 s (ratio 0.20, design notes, "Reading testbench run time"), with the same figures
from -40 to 75 C.

| Bench | Prints | Runs | Core-min budget | Core-min measured |
|---|---|---|---|---|
| reading | vref_tc_ppm, trim_error_c, vref_27_v, vptat_125_v, settling figures | 3 | 18 | 10.7 |
| offset | reading_c | 30 | 15 | 3.6 |
| startup | settle_us | 6 | 18 | 16.4 |
| startup_offset | settle_us | 6 | 18 | 3.7 |
| supply | idd_ua | 1 | 1 | 1.3 |
| headroom | margin_v | 6 | | 0.5 |
| psrr | vref_10k_db | 9 | 2 | 1.7 |
| loops | core, scaler and both buffers' margins | 9 | 3 | 6.2 |
| model | noise_c_rms (corners only), trim_error_c | 33 | 15 | 15.8 |
| agreement | reading_c | 1 | 4 | 2.0 |
| planted faults | startup_offset and model rows rerun at every corner | 9 | 3 minutes of wall time | 1.1 minutes of wall time, not read (runs in a copy) |
| drawn core | DRC, LVS, extraction, core_function, layout fault | 3 | 10 | about 1 |
| total | | | | 61.9 without the faults and the drawn core |

## Repository

| Folder | Contents |
|---|---|
| blocks | one subcircuit a file, the top level in `filtemp.sp`; `core_array.py` types out the npn array and rppd strings of `core.sp` |
| layout | `core.py`, `mirror.py` and `error_amp.py` draw the three drawn blocks on the layers and primitives of `shapes.py`, `extracted.py` makes their simulation netlists from Magic's extraction with the schematic's device names, `plot.py` draws their pictures in `doc/` |
| benches | testbenches of the sign-off rows and the ADC load; `benches/envelope` holds those of the operating envelope |
| benches/block | block testbenches run with `python3 -m filtemp.run` |
| benches/model | the model bench's block runs: the core loop, the output path and the macro's `.noise` |
| filtemp | gm/ID tables, reading arithmetic, testbench post-processing, the top-level integration runs (`integration.py`), crossing runs, the layout-rule check, the model of the reading (`model.py`), the model and agreement benches (`model_bench.py`, `agreement.py`), the operating envelope (`envelope.py`) and the datasheet generator (`datasheet.py`) |
| signoff | sign-off configurations, locked limits and the pending list |
| tests | pytest tests, their inputs in `tests/cases`, planted faults |
| doc | datasheet, its plots and `envelope.json` (generated), design review, design notes and the pictures of the drawn blocks |
