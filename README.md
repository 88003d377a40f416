# filtemp

filtemp is a junction-temperature sensor macro for IHP SG13G2. It gives an SoC's
housekeeping ADC two buffered outputs, a PTAT voltage (VPTAT) and a reference near
1.2 V (VREF). The ADC takes their ratio r = VPTAT/VREF and the SoC reads the
temperature as T = A·r + B, or as T = A2·r + B2 + C·(r − r27)² in the second-order reading,
with a one-point offset trim at 27 C applied to B or B2. The
macro runs from one analog supply of 3.0 to 3.6 V over -40 to 125 C and uses sg13_hv MOS,
npn13G2, rppd and cap_cmim. An enable input powers it down, and a ready output tells the SoC
when a reading can be used; the ready logic runs on the SoC's 1.2 V supply (dvdd) in the
kit's standard cells, placed and routed by the kit's OpenROAD flow.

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
scaler, the curvature stage, the buffers and the start-up as schematics. The error amplifier forces
the tops of Q1 (one unit) and of R3 (over Q2, eight units) equal, so each branch
carries I = ΔVbe/R3 and the copy of that current into RL gives VPTAT = (RL/R3)·ΔVbe.
The core's zero-TC voltage is about 1.05 V on this kit, so a regulated scaler lifts
it by 1.125 before the unity VREF buffer. K = R1/R3 is 59/8, a little below the flattest
VREF at tt, so that VREF's box coefficient holds where the npn13G2 and the resistors sit at
opposite corners. A curvature stage (`blocks/curvature.sp`) draws from ptat_core a current
that stays below a nanoampere up to 0 C and reaches about 66 nA at 125 C at tt, which takes
most of the upward bow out of the linear reading. Its npn13G2 has its base on the 4/9 node of the
scaler's divider, so a corner with a low Vbe, where the linear reading reads high, draws
more. Each buffer drives the ADC's sampling
input, a 4 pF capacitor tracked for the first half of each 1 us period and reset to vss in
the other half.

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | the SoC's core supply, for the ready logic and the level shifters' low side |
| vss | ground | | shared by both supplies |
| en | input | dvdd | 1 runs the macro, 0 powers it down; asynchronous, needs no clock |
| clk | input | dvdd | the ADC's sampling clock, 1 MHz; times the ready count only |
| ready | output | dvdd | 1 once the reading is within 0.1 C of its settled value |
| vref | output | analog | reference, about 1.18 V; at vss while en is low |
| vptat | output | analog | PTAT voltage, about 0.53 V at -40 C to 0.93 V at 125 C; at vss while en is low |

en reaches the analog side through the enable block (`blocks/enable.sp`), an sg13_hv
level shifter with no register, so the analog state is a function of the pins alone.
While en is low, or dvdd is absent, the enable block holds pg and pc at vdd, nbias and both
outputs at vss, the start-up is off and each buffer's output gate is held at vdd, and only
leakage flows. When en rises, the core starts from its zero-current state through the
start-up. good rises once the core's current passes about two thirds of its running value
and vdd is above 2.83 V (the start-up's second comparison and the enable block's supply
monitor). The ready logic (`rtl/filtemp_ctrl.sv`) passes good through two flip-flops on clk
and raises ready 16 clk periods later. A dip that halves the core current or takes vdd
below 2.83 V clears ready within three clk periods, and the count starts again when good
returns. The ends of track between the start of such a dip and ready's fall can still be
flagged ready, so discard a reading unless ready is still high three clk periods after it.
en falling clears every register at once. ready's value in a DC operating point is
arbitrary, because the registers settle anywhere there.

## Results

Every figure of the macro below is from the three drawn blocks (core, PTAT mirror and
error amplifier) simulated from their extracted netlists with the scaler, the curvature
stage, the buffers, the start-up and the enable block as schematics (signoff's own table marks these runs
"schematic", because those blocks are), or from the model of the reading
(`filtemp/model.py`), which
takes its terms from block runs of the same kind at the same corner. The rows of the
specification simulate the macro's analog part (`filtemp_analog`: everything but the ready
logic, with the enable block and its switches, en high), and the rows of power-down, wake
and ready the whole macro with the ready logic co-simulated from its RTL, or, for the dvdd
current, as its routed netlist. The figures come from
the `signoff run` of `.ci/run` on a fresh sibling clone of commit b57d6d4 on 2026-12-27
("the CI run" below); what it printed is under "CI run". The trimmed errors use the
constants that `make constants` made from the typical reading (`filtemp/constants.json`):
A = 492.9675 C and B = -262.3231 C for the linear reading, and A2 = 493.6284 C,
B2 = -262.7110 C, C = -6.80 C and r27 = 0.58690096 for the second-order reading. The
three corners are tt, slow_cold and fast_hot, in that order. The datasheet,
`doc/datasheet.rst`, has the same figures as min, typical and max, with plots and the
operating envelope, made by `make datasheet RUN_COMMIT=b57d6d4` from the CI run.

| Figure | Limit | Value | Corners | From | Run |
|---|---|---|---|---|---|
| trimmed reading error, -40 to 125 C | within ±3 C | 0.24 / 0.87 / 0.95 C | all three | extracted | CI run, reading |
| trimmed reading error at the crossed corners (own row) | within ±3 C | 2.07 / 1.95 C | ff with bcs npn13G2 and wcs passives, 3.6 V; ss with wcs npn13G2 and bcs passives, 3.0 V | extracted | CI run, reading (filtemp_crossings) |
| trimmed error of the second-order reading (own row) | within ±1.2 C | 0.10 / 0.99 / 0.80 C | all three | extracted | CI run, reading |
| VREF box coefficient | at most 40 ppm/C | 12.0 / 13.5 / 20.8 ppm/C | all three | extracted | CI run, reading |
| VREF box coefficient at the crossed corners (own row) | at most 40 ppm/C | 36.5 / 28.2 ppm/C | both crossed corners | extracted | CI run, reading (filtemp_crossings) |
| VREF at 27 C, sampled | 1.08 to 1.32 V | 1.1715 V | tt | extracted | CI run, reading |
| VPTAT at 125 C, sampled | 0.6 to 1.0 V | 0.9192 / 0.9196 / 0.9188 V | all three | extracted | CI run, reading |
| VPTAT departure from PTAT (own row) | at most 3% | 1.04 / 1.05 / 1.04% | all three | extracted | CI run, reading |
| end-of-track error, VREF / VPTAT (own rows) | at most 0.1 mV | 0.042 / 0.018 mV worst | all three | extracted | CI run, reading |
| end-of-track excursion, vref_core / ptat_core (own rows) | at most 0.1 mV | 0.027 / 0.008 mV worst | all three | extracted | CI run, reading |
| reading offset, 1 sigma, 30 samples | at most 3 C | 2.46 C (30 of 30 solved) | tt | extracted | CI run, offset |
| reading offset, 1 sigma, 90 samples of seeds 11 to 13 | design target 2.2 C | 2.42 C (2.31 C before the enable block and the curvature stage) | tt | extracted | `make offset-seeds` on 3efc7e3, design notes |
| supply current, both loads switching | at most 130 uA | 124.0 uA | tt | extracted | CI run, supply |
| start-up, worst of ramp and zero-current state | at most 50 us | 18.5 us (12.5 to 18.5) | all three, -40 and 125 C | extracted | CI run, startup |
| start-up with 1.2 mV amplifier offset of either sign (own row) | at most 50 us | 18.5 us (13.5 to 18.5) | all three, -40 and 125 C | extracted | CI run, startup_offset |
| VREF supply rejection at 10 kHz | at least 40 dB | 63.4 to 67.9 dB (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | CI run, psrr |
| core loop phase margin | at least 45 deg | 53.4 to 60.8 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | CI run, loops |
| scaler loop phase margin | at least 45 deg | 68.4 to 83.5 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | CI run, loops |
| VREF buffer phase margin | at least 45 deg | 75.2 to 81.2 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | CI run, loops |
| VPTAT buffer phase margin | at least 45 deg | 75.2 to 81.3 deg (9 of 9 runs) | all three, -40, 27 and 125 C | extracted | CI run, loops |
| least Vds - Vdsat of the input pair and the loop (own row) | at least 0.1 V | 0.139 to 0.215 V (6 of 6 runs, 30 devices each) | all three, -40 and 125 C | extracted | CI run, headroom |
| model against the transistors, worst reading difference | at most 0.4 C | 0.026 C (worst of -40, 10, 75 and 125 C) | tt | model against extracted | CI run, agreement |
| model's trimmed error on a 1 C grid (own row) | within ±3 C | 0.24 / 0.91 / 0.93 C | all three | model | CI run, model |
| model's second-order trimmed error, every mismatch sample (own row) | within ±1.5 C | 0.12 to 1.20 C (30 samples) | tt | model | CI run, model |
| reading noise in 1 kHz, estimate from .noise (stretch) | at most 0.05 C | 0.017 / 0.016 / 0.020 C rms | all three | model | CI run, model |
| trimmed error over 30 mismatch samples (stretch) | at most 2 C each | 0.15 to 1.21 C (met) | tt | model | CI run, model |
| vdd current in power-down, 100 to 104 us after en falls (own row) | at most 1 uA | 0.009 to 0.024 / 0.009 to 0.020 / 0.010 to 0.037 uA | all three, -40 and 125 C | extracted, co-simulated logic | CI run, powerdown |
| vdd current 100 us after dvdd falls while running (own row) | at most 1 uA | 0.009 to 0.025 / 0.009 to 0.021 / 0.010 to 0.037 uA | all three, -40 and 125 C | extracted, co-simulated logic | CI run, powerdown |
| vdd current 100 us after a ramp with dvdd never up (own row) | at most 1 uA | 0.0035 / 0.0031 / 0.028 uA | all three | extracted, co-simulated logic | CI run, ramp |
| either output during a 10 us vdd ramp with en low, dvdd up or absent (own row) | below 0.1 V | 0.092 / 0.083 / 0.086 V worst | all three | extracted, co-simulated logic | CI run, ramp |
| en rising to ready (own row) | at most 100 us | 22 to 23 / 23 to 25 / 22 to 23 us | all three, -40 and 125 C | extracted, co-simulated logic | CI run, wake |
| first reading after ready against the settled reading (own row) | within 0.1 C | 0.0004 / 0.0024 / 0.0000 C worst | all three, -40 and 125 C | extracted, co-simulated logic | CI run, wake |
| ready falling after a dip to 2.7 V for 5 us or to 2.0 V for 2 us (own row) | within 3 clk periods | 2.0 periods (4 of 4 runs) | tt and slow_cold | extracted, co-simulated logic | CI run, wake |
| first reading after ready rises again after the dip (own row) | within 0.1 C | 0.0000 C (six digits) | tt and slow_cold | extracted, co-simulated logic | CI run, wake |
| run following en, enable block alone (own row) | within 1 us | 0.013 to 0.024 us | all three, -40 and 125 C | schematic | CI run, enable |
| run 20 us after dvdd falls, enable block alone (own row) | below 0.1 V | at most 0.4 uV | all three, -40 and 125 C | schematic | CI run, enable |
| dvdd current running, clk at 1 MHz (own row) | at most 5 uA | 0.31 / 0.27 / 1.62 uA | all three | routed logic and enable block | CI run, logic_current |
| ready logic against its reference model, RTL and routed netlist (own rows) | no failure, no unknown output | 0 failures of 28937 checks, 0 unknown outputs, each | | logic | CI run, ctrl and ctrl_gates |
| ready logic through the kit's OpenROAD flow (own rows) | no violation, slack at least 0 | 0 violations, setup 4.36 ns, hold 0.11 ns (slow and fast Liberty, 10 MHz, 5% derate) | | routed | CI run, flow |
| buffered VREF with the drawn core | 1.08 to 1.32 V | 1.1714 / 1.1753 / 1.1637 V | all three, own temperature | extracted | CI run, core (filtemp_core) |
| copy against half the pass current, drawn mirror (own row) | at most 1% | 1.3e-5 / 2.3e-5 / 5.9e-5 % | all three | extracted | CI run, mirror (filtemp_mirror) |
| offset between the core's nodes, drawn amplifier (own row) | at most 70 uV | 13.4 / 6.6 / 34.6 uV | all three | extracted | CI run, amp (filtemp_amp) |
| DRC and LVS of the drawn core, mirror and amplifier | none, match | 0 errors each; 372, 9 and 29 devices match | | layout | CI run (filtemp_core, filtemp_mirror, filtemp_amp) |
| latch-up ties and wide-metal space (own check) | none | 0 violations in each drawn block | | layout | make rules in the CI run |

Every operating point behind these figures ended in a converged Newton solution in the
working state. Where plain Newton from zero volts did not converge, ngspice's dynamic gmin
stepping reached it and ended in Newton on the whole circuit; a transient fallback is
refused by every testbench. The macro carries no hints (design notes, "Operating point at
125 C"), and `make integration` shows that it solves the same way in a top-level deck with
ngspice's defaults at all three corners from -40 to 125 C. One case is open: at tt with
vdd at 3.6 V the reading testbench found no operating point at -40 C without ngspice's
transient fallback in `make envelope`, so the datasheet gives no supply sensitivity at tt
(design notes, "Operating point at 3.6 V and -40 C"; `signoff/pending`). The offset reads 2.46 C on the
sign-off's draw and 2.42 C on 90 samples of seeds of its own, against the design target of
2.2 C and the specification's 3 C (design notes, "Crossed corners"). The curvature stage
takes most of the bow out of the linear reading, so the mismatch stretch row is met, and
the second-order reading takes the rest of the curvature that every part shares (design
notes, "Second-order reading"); the datasheet's table gives what a trim taken at 25 or
35 C in place of 27 C costs.

The planted faults are caught: the start-up without its pull-down on pg by
`startup_offset`, the top unit of the scaler's divider at twice its length by
`model_trimmed_error`, the shifter without its dvdd-loss pull-down by `run_after_dvdd_loss`
(3.6 V), the ready count ending one period early by `ctrl_failures`, and in the layouts a lost emitter strap of Q2, the mirror's copy
source strapped to a pass unit's, and a fold sink's drain on the wrong side, each by LVS.
The drawn blocks measure 197.1 x 178.9 um (core), 54.8 x 99.4 um (mirror) and
127.8 x 153.7 um (amplifier):

![Drawn core](doc/core_layout.png)
![Drawn PTAT mirror](doc/mirror_layout.png)
![Drawn error amplifier](doc/amp_layout.png)

### CI run

`.ci/run` on a fresh sibling clone of commit b57d6d4, run on 2026-12-27 with an empty
home folder, exited 0 after 34.2 minutes on 8 cores, over the 20 minutes of the budget
(see "Run time"). The last lines of each configuration:

    signoff/filtemp.toml
    PASS  lock         2 of 2 items passed, 0 s
    PASS  spec         41 of 41 items passed, 1706 s
    PASS  faults       4 of 4 items passed, 188 s
    SIGNOFF PASS filtemp: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

    signoff/filtemp_crossings.toml
    PASS  lock         1 of 1 items passed, 0 s
    PASS  spec         2 of 2 items passed, 546 s
    SIGNOFF PASS filtemp_crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

    signoff/filtemp_core.toml, signoff/filtemp_mirror.toml, signoff/filtemp_amp.toml
    PASS  lock, lvs, pex, drc, spec, faults (1 of 1)
    SIGNOFF PASS filtemp_core: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS filtemp_mirror: 6 passed; not applicable: lef, rebuilt, goals
    SIGNOFF PASS filtemp_amp: 6 passed; not applicable: lef, rebuilt, goals

Every row is met, the stretch rows too. `signoff/pending` holds no unmet sign-off row; it
holds the open operating point of the envelope's supply sensitivity at tt, and lists the
parts of the macro that are not drawn yet (the start-up, scaler, curvature stage, buffers,
enable block and reservoirs) and the top level with its LEF and Verilog views.

## Set-up

The project needs these tools on the machine: ngspice 45 (with its Icarus co-simulation
library) and the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen and KLayout, Icarus Verilog,
Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11
with its `venv` module, and the sign-off command `signoff`, which judges every row against
the specification's limits.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is listed in `signoff/pending`. Every make target builds its own Python
environment in `build/venv` from `requirements.txt` on first use.

Run the whole macro at the typical corner and print both readings from -40 to 125 C (this
builds the ready logic through the OpenROAD flow and draws the three layouts first; on a
fresh clone of commit b57d6d4 with an empty home folder it exited 0 after 7.0 minutes on
2026-12-27, with nothing else running):

    make reading

Run the tests of the measurement, model, envelope and layout-rule code (250 tests, about
10 s; `.ci/run` runs them on a fresh clone with an empty home folder):

    make test

Other targets: `make ctrl` compiles the ready logic for d_cosim, runs it through the kit's
OpenROAD flow and writes its routed netlist as SPICE, `make ctrl-test` runs its testbenches
on the RTL and the routed netlist, `make wake-toggle` and `make ramp-running` run the wake
with en toggled and supply ramps with en high outside CI, `make model` runs the model bench at tt with its 30 mismatch samples,
`make agreement` the model against a shortened transistor reading at tt, `make offset-seeds`
the offset on 90 samples of seeds 11 to 13, `make offset-corners` the offset at slow_cold,
fast_hot and 125 C, and `make integration` the macro's operating point as a top-level deck
with ngspice's defaults would find it. `make datasheet RUN_COMMIT=...` runs `make integration`
and writes `doc/datasheet.rst` and its plots from the last whole sign-off runs in
`build/signoff/filtemp` and `build/signoff/filtemp_crossings` (made by `make signoff` or
`.ci/run`), after checking that the runs' input files are those of that commit (default
HEAD). `make envelope` runs the operating
envelope of the datasheet (supply sensitivity, sampling edges, output impedance and load,
each block's current) outside CI and writes `doc/envelope.json`; it takes about 85
core-minutes, three simulations at once unless `JOBS` says otherwise (27 minutes with
`JOBS=8` on 3efc7e3, 2026-12-27).

`.ci/run` installs what it needs, runs the tests, draws and extracts the core, the mirror
and the amplifier, checks each drawn block against the project's own latch-up and
wide-metal rules (`make rules`), and runs `signoff run` on every configuration at once:
`signoff/filtemp.toml` (the macro, kind models), `signoff/filtemp_crossings.toml` (the
reading at the crossed corners, where the npn13G2 sits at the opposite corner from rppd and
cap_cmim; both share the blocks and the reading testbench of `signoff/common/macro.toml`),
and one of kind analog for each drawn block, `signoff/filtemp_core.toml`,
`signoff/filtemp_mirror.toml` and `signoff/filtemp_amp.toml` (DRC, LVS, the block's own row
and its layout fault).

## Run time

Core-minutes of each testbench in the CI run (the `signoff run` of `.ci/run` on a fresh
sibling clone of commit b57d6d4 on 8 cores on 2026-12-27), each run counted from the
launch of its deck to the last file in its folder, with one ngspice thread a run. The
whole `.ci/run` took 34.2 minutes (exit 0, SIGNOFF PASS for all five configurations),
against the budget of 20: 2.6 for the flow of the ready logic, the tests, the build and
the rule check, then 28.4 for the macro's rows and 3.1 for its four planted faults. The
crossed corners' configuration (9.1 minutes) and the three drawn blocks' ran beside the
macro's rows. The longest runs are the dip runs of the wake testbench at slow_cold and tt
(11.1 to 11.7 minutes a run, against the architecture's 4 minutes a wake run), and they
end the macro's rows. Clean-clone runs of later commits with the same circuit and rows took 38.0
minutes (868bdeb) and 54.5 minutes (5ae23f7) on the same day, with the same figures; what
makes the time vary was not measured. The CI time is the one budget that this revision
misses; the design notes ("Ready logic in ngspice") give the runs that were moved off the ready
logic's transistors to save time.

| Bench | Prints | Runs | Core-min budget | Core-min measured |
|---|---|---|---|---|
| wake | ready_us, first_reading_c, dip_ready_fall_periods | 10 | 4 a run | 83.6 (dips 11.1 to 11.7 a run) |
| startup | settle_us | 6 | 18 | 34.7 |
| model | noise_c_rms (corners only), trim_error_c, trim_error2_c | 33 | 15 | 24.9 |
| reading | vref_tc_ppm, trim_error_c, trim_error2_c, vref_27_v, vptat_125_v, settling figures | 3 | 18 | 24.3 |
| reading at the crossed corners (filtemp_crossings) | vref_tc_ppm, trim_error_c | 2 | | 17.7 |
| loops | core, scaler and both buffers' margins | 9 | 3 | 12.6 |
| offset | reading_c | 30 | 15 | 11.9 |
| startup_offset | settle_us | 6 | 18 | 8.6 |
| psrr | vref_10k_db | 9 | 2 | 5.5 |
| powerdown | idd_ua | 12 | | 3.9 |
| agreement | reading_c | 1 | 4 | 3.8 |
| logic_current | dvdd_ua | 3 | | 2.9 |
| supply | idd_ua | 1 | 1 | 2.3 |
| ramp | outputs_peak_v, idd_ua | 6 | | 1.2 |
| headroom | margin_v | 6 | | 0.9 |
| enable | run_delay_us, run_dvdd_loss_v | 6 | | 0.7 |
| ctrl, ctrl_gates, flow | failures, unknown outputs, violations, slack | 3 | 5 minutes with the flow | under 0.1 (the flow itself at the head of CI) |
| planted faults | four rows rerun in copies | | 3 minutes of wall time | 3.1 minutes of wall time |
| total | | | | 221.8 for the macro's rows and 17.7 for the crossed corners, without the faults and the drawn blocks |

## Repository

| Folder | Contents |
|---|---|
| blocks | one subcircuit a file, the top level in `filtemp.sp`; `core_array.py` types out the npn array and rppd strings of `core.sp`; `ctrl_cosim.sp` runs the ready logic's RTL in ngspice through d_cosim |
| rtl | the ready logic, `filtemp_ctrl.sv` |
| flow | `ctrl.sh` runs the kit's OpenROAD flow on the ready logic with its configuration, constraints and Tcl hooks, and reports violations and slack; `gates_spice.py` writes its routed netlist as a SPICE subcircuit on the kit's standard cells |
| layout | `core.py`, `mirror.py` and `error_amp.py` draw the three drawn blocks on the layers and primitives of `shapes.py`, `extracted.py` makes their simulation netlists from Magic's extraction with the schematic's device names, `plot.py` draws their pictures in `doc/` |
| benches | testbenches of the sign-off rows, the ADC load and the SoC's side of the logic pins (`soc.sp`); `benches/envelope` holds those of the operating envelope |
| benches/block | block testbenches run with `python3 -m filtemp.run` |
| benches/model | the model bench's block runs: the core loop, the output path and the macro's `.noise` |
| filtemp | gm/ID tables, reading arithmetic, testbench post-processing, the top-level integration runs (`integration.py`), crossing runs, the layout-rule check, the model of the reading (`model.py`), the model and agreement benches (`model_bench.py`, `agreement.py`), the operating envelope (`envelope.py`) and the datasheet generator (`datasheet.py`) |
| signoff | sign-off configurations, locked limits and the pending list |
| tests | pytest tests, their inputs in `tests/cases`, planted faults; `tests/ctrl` holds the ready logic's Icarus testbench, reset test and their runner, and a deck that runs the routed netlist beside the d_cosim view |
| doc | datasheet, its plots and `envelope.json` (generated), design review, design notes and the pictures of the drawn blocks |
