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

@RESULTS@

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

@RUNTIME@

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
