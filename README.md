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

A Kuijk core makes both voltages from one PTAT current, and it is drawn: `layout/core.py`
places the npn array, the rppd strings and the amplifier input pair, and every testbench of
the macro simulates the core's extracted netlist with the other blocks as schematics. The error amplifier forces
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
`signoff run --release` on both configurations of commit 10d8d2d on 2026-12-25 ("the release
run" below); what it printed is under "Release run". The trimmed errors use the constants
A = 488.7661 C and B = -258.1531 C that `make constants` made from the typical reading
(`filtemp/constants.json`). The three corners are tt, slow_cold and fast_hot, in that
order. The datasheet, `doc/datasheet.rst`, has the same figures as min, typical and max,
with plots, made by `make datasheet RUN_COMMIT=10d8d2d` from the release run.

| Figure | Limit | Value | Corners | From | Run |
|---|---|---|---|---|---|
| trimmed reading error, -40 to 125 C | within ±3 C | 1.39 / 1.99 / 2.15 C | all three | extracted | release run, reading |
| VREF box coefficient | at most 40 ppm/C | 16.6 / 34.3 / 9.6 ppm/C | all three | extracted | release run, reading |
| VREF at 27 C, sampled | 1.08 to 1.32 V | 1.1792 V | tt | extracted | release run, reading |
| VPTAT at 125 C, sampled | 0.6 to 1.0 V | 0.9280 / 0.9282 / 0.9277 V | all three | extracted | release run, reading |
| VPTAT departure from PTAT (own row) | at most 3% | 1.69 / 1.70 / 1.69% | all three | extracted | release run, reading |
| end-of-track error, VREF / VPTAT (own rows) | at most 0.1 mV | 0.047 / 0.017 mV worst | all three | extracted | release run, reading |
| end-of-track excursion, vref_core / ptat_core (own rows) | at most 0.1 mV | 0.029 / 0.008 mV worst | all three | extracted | release run, reading |
| reading offset, 1 sigma, 30 samples | at most 3 C | 2.59 C (30 of 30 solved) | tt | extracted | release run, offset; slow_cold and fast_hot in the design notes |
| supply current, both loads switching | at most 130 uA | 116.4 uA | tt | extracted | release run, supply |
| start-up, worst of ramp and zero-current state | at most 50 us | 18.5 us (12.5 to 18.5) | all three, -40 and 125 C | extracted | release run, startup |
| start-up with 1.2 mV amplifier offset of either sign (own row) | at most 50 us | 18.5 us (12.5 to 18.5) | all three, -40 and 125 C | extracted | release run, startup_offset |
| VREF supply rejection at 10 kHz | at least 40 dB | 61.65 to 64.61 dB (7 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, psrr |
| core loop phase margin | at least 45 deg | 55.5 to 62.5 deg (7 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| scaler loop phase margin | at least 45 deg | 68.2 to 81.6 deg (7 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| VREF buffer phase margin | at least 45 deg | 73.3 to 79.7 deg (7 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| VPTAT buffer phase margin | at least 45 deg | 74.2 to 80.1 deg (7 of 9 runs) | all three, -40, 27 and 125 C | extracted | release run, loops |
| least Vds - Vdsat in the loop (own row) | at least 0.1 V | 0.158 to 0.161 V (4 of 6 runs) | all three, -40 and 125 C | extracted | release run, headroom |
| model against the transistors, worst reading difference | at most 0.4 C | 0.009 C (worst of -40, 10, 75 and 125 C) | tt | model against extracted | release run, agreement |
| model's trimmed error on a 1 C grid (own row) | within ±3 C | 1.39 / 1.98 / 2.15 C | all three | model | release run, model |
| reading noise in 1 kHz, estimate from .noise (stretch) | at most 0.05 C | 0.021 / 0.020 / 0.022 C rms | all three | model | release run, model |
| trimmed error over 30 mismatch samples (stretch) | at most 2 C each | 1.15 to 2.48 C, 4 of 30 above 2 C (missed) | tt | model | release run, model |
| buffered VREF with the drawn core | 1.08 to 1.32 V | 1.1791 / 1.1812 / 1.1741 V | all three, own temperature | extracted | release run, core (filtemp_core) |
| DRC and LVS of the drawn core | none, match | 0 errors, 374 devices and 6 ports match | | layout | release run (filtemp_core) |
| latch-up ties and wide-metal space (own check) | none | 0 violations | | layout | make rules |

The psrr, loops and headroom runs at tt 125 C and slow_cold 125 C have no figure that the
testbenches accept: their operating point does not solve by Newton on the extracted core
(the design notes, "Operating point at 125 C"). Those rows are listed in `signoff/pending`
with the figures of the stepped runs. The mismatch stretch row is missed (design notes,
"Trimmed error over mismatch"); a stretch row gates nothing and is printed as it is.
The planted faults are caught: the start-up without its pull-down on pg by
`startup_offset`, the PTAT copy drawn at the cascode's length by `model_trimmed_error`
(16.5 to 19.8 C at the three corners), and a lost emitter strap of Q2 in the layout by LVS. The drawn core
measures 197.1 x 178.9 um (35270 um^2):

![Drawn core](doc/core_layout.png)

### Release run

`signoff run --release` on each configuration of commit 10d8d2d, run on 2026-12-25 in the
working folder (the release run above). Its last lines, and the errors that made the first
of them fail:

    signoff/filtemp.toml
    PASS  lock         2 of 2 items passed, 0 s
    ERROR spec         15 of 21 items passed, 1389 s
            error vref_psrr: 2 of 9 runs gave no value: at tt temp=125, ngspice had not finished after 2 minutes
            error core_loop_margin: 2 of 9 runs gave no value: at tt temp=125, ngspice had not finished after 3 minutes
            error vref_buffer_margin: (the same two loops runs)
            error scaler_loop_margin: (the same two loops runs)
            error vptat_buffer_margin: (the same two loops runs)
            error headroom: 2 of 6 runs gave no value: at tt temp=125, ngspice: Error: Transient op failed, timestep too small
            note: stretch row reading_noise, met on the schematic: 0.02249 C (at most 0.05) at fast_hot; 3 values from 0.01977 to 0.02249
            note: stretch row trimmed_error_mismatch, missed on the schematic: 2.4773 C (at most 2) at tt sample 20; 30 values from 1.1484 to 2.4773, 4 outside
    PASS  faults       2 of 2 items passed, 231 s
    SIGNOFF FAIL filtemp (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

    signoff/filtemp_core.toml
    PASS  lvs, pex, drc, spec (2 of 2), faults (1 of 1)
    SIGNOFF PASS filtemp_core: 6 passed; not applicable: lef, rebuilt, goals

The macro is not released: at release no row may stand open, and the six rows of
`signoff/pending` (psrr, the four loop margins and headroom at tt 125 C and slow_cold
125 C) are open with three recorded attempts, which only an `out_of_reach` entry in the
locked limits could carry to a release. Without `--release`, as `.ci/run` runs it, the
same open rows are listed in `signoff/pending` and the run ends SIGNOFF OPEN.

## Set-up

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Magic, Netgen and KLayout, Python 3.11 with its `venv` module, and the
sign-off command `signoff`, which judges every row against the specification's limits.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is listed in `signoff/pending`. Every make target builds its own Python
environment in `build/venv` from `requirements.txt` on first use.

Run the whole macro at the typical corner and print the reading from -40 to 125 C (on a
fresh clone of commit 10d8d2d with an empty home folder this took 19 minutes on
2026-12-25, set-up included, beside the release run):

    make reading

Run the tests of the measurement, model and layout-rule code:

    make test

Other targets: `make model` runs the model bench at tt with its 30 mismatch samples,
`make agreement` the model against a shortened transistor reading at tt, and
`make datasheet RUN_COMMIT=...` writes `doc/datasheet.rst` and its plots from the last whole
sign-off run in `build/signoff/filtemp` (made by `make signoff` or `.ci/run`), after checking
that the run's input files are those of that commit (default HEAD).

`.ci/run` installs what it needs, runs the tests, draws and extracts the core, checks the
drawn core against the project's own latch-up and wide-metal rules (`make rules`), and runs
`signoff run` on `signoff/filtemp.toml` (the macro, kind models) and
`signoff/filtemp_core.toml` (the drawn core, kind analog: DRC, LVS and the core's own row)
at once.

## Run time

Core-minutes of each testbench in the `signoff run` of `.ci/run` on a fresh sibling clone of
commit e16e0a0 on 8 cores on 2026-12-25, read from the first and last file times of each
run's folder. The whole `.ci/run` took 28.1 minutes (exit 0): 1.4 for the tests, the build
and the rule check, then 22.8 for the macro's rows and 4.0 for its two planted faults, with
the drawn core's configuration (DRC, LVS, extraction, its own row and the layout fault)
done in about 1.3 minutes beside them. It printed the figures of the release run. The
slow_cold reading, 20.8 minutes alone, sets the length of the rows' part. Three runs at
125 C stop at their time limits (psrr at tt after 2 minutes, loops at tt and slow_cold
after 3 minutes) because their operating point does not solve; the runs of those benches
that solve take under a minute. The same work took 25.0 minutes on commit c90d28b and 26.4
on commit 6bd46ba, so the margin to 30 minutes is two to five minutes and follows how fast
the machine runs the long reading transients. Before the model, `.ci/run` took 23.3
(commit 6eb7608) and 27.9 minutes (commit 55a3a8f).

| Bench | Prints | Runs | Core-min planned | Core-min measured |
|---|---|---|---|---|
| reading | vref_tc_ppm, trim_error_c, vref_27_v, vptat_125_v, settling figures | 3 | 12 | 59.0 |
| offset | reading_c | 30 | 15 | 1.5 |
| startup | settle_us | 6 | 6 | 42.8 |
| startup_offset | settle_us | 6 | | 13.7 |
| supply | idd_ua | 1 | 1 | 1.2 |
| headroom | margin_v | 6 | | 3.5 |
| psrr | vref_10k_db | 9 | 2 | 3.1 |
| loops | core, scaler and both buffers' margins | 9 | 3 | 5.7 |
| model | noise_c_rms (corners only), trim_error_c | 33 | 15 | 35.3 |
| agreement | reading_c | 1 | 4 | 10.8 |
| planted faults | startup_offset and model rows rerun at every corner | 9 | 20 | 4.0 minutes of wall time, not read (runs in a copy) |
| drawn core | DRC, LVS, extraction, core_function, layout fault | 3 | 10 | about 1.3 |
| total | | | 88 | 176.5 without the faults and the drawn core |

## Repository

| Folder | Contents |
|---|---|
| blocks | one subcircuit a file, the top level in `filtemp.sp`; `core_array.py` types out the npn array and rppd strings of `core.sp` |
| layout | `core.py` draws the core, `extracted.py` makes its simulation netlist from Magic's extraction, `plot.py` draws `doc/core_layout.png` |
| benches | testbenches of the sign-off rows, the ADC load and operating-point hints |
| benches/block | block testbenches run with `python3 -m filtemp.run` |
| benches/model | the model bench's block runs: the core loop, the output path and the macro's `.noise` |
| filtemp | gm/ID tables, reading arithmetic, testbench post-processing, hint generation, crossing runs, the layout-rule check, the model of the reading (`model.py`), the model and agreement benches (`model_bench.py`, `agreement.py`) and the datasheet generator (`datasheet.py`) |
| signoff | sign-off configurations, locked limits and the pending list |
| tests | pytest tests, their inputs in `tests/cases`, planted faults |
| doc | datasheet and its plots (generated), design review, design notes and the picture of the drawn core |
