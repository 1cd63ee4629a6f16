# Rufous-rail

Rufous-rail is a 1.2 V linear regulator IP on SKY130 for an always-on domain. It runs from VIN of 1.62 to 1.98 V over 0 to 85 C. In its sleep range it carries 20 to 200 uA on 1.6 uA of ground current (tt, iq bench, see Results), and the RANGE pin switches it to an active range of 0.2 to 5 mA. The load is the domain's 1 nF of cap_mim_m3_1 behind its routing. VREF (0.6 V) and RANGE come from outside.

It is a two-stage Miller regulator on 1.8 V devices. An nfet_01v8_lvt error amplifier drives a 2000 um pfet_01v8 pass device, and Cc runs from the pass gate to VOUT through a nulling resistor made of pfet_01v8 devices in triode. A sense copy with 1/1000 of the pass device's width biases a replica diode on VOUT, whose gate voltage the triode segments share, so Rz follows 1/gm of the pass device from 20 uA to 5 mA. The range bit changes the amplifier's tail current and connects a second triode segment through a switch in its channel. No capacitor and no segment gate is ever switched.

The core (bias, error amplifier and Miller network) is drawn. It measures 278.8 x 84.0 um, 0.0234 mm2 (ldo_core.area_um2 of `signoff run signoff/ldo_core.toml`), most of it the twelve Cc plates. The pass device and the divider stay schematic.

## Block diagram

```
VIN ──┬───────────────────────────────┬───────────────────────────┐
      │ ldo_bias                      │ ldo_pass                  │
      │  beta multiplier (K = 4)      │  MP 2 x 1000 um   MS 2 um  │
      │  start-up, READY              │     │ gate          │      │
      │  tail bias, range buffer      │     │               │ isense
      │   │nbias  │act  │ready        │     │               │      │
      │ ldo_error_amp ◄─┘             │     │               │      │
VREF ─┼─► lvt pair, PMOS mirror ──────┼─────┤ gate          │      │
      │   hold on GATE until READY    │     │               │      │
      │        ▲ fb                   │ ldo_miller          │      │
      │        │                      │  Cc 21.8 pF ── mid  │      │
      │        │                      │  Rz: A ║ (B + switch), gates on x
      │        │                      │  Md on VOUT, Mn1/Mn2 ◄──────┘
      │        │                      │        │
      │ ldo_divider ◄──────────────── VOUT ────┴── R_route ── 1 nF, load
      │  2 x 1.2 MOhm, lead capacitor
VSS ──┴──────────────────────────────────────────────────────────────
```

ldo_bias, ldo_error_amp and ldo_miller form ldo_core, the drawn core. ldo_output holds ldo_pass and ldo_divider with the divider's top on its own port, so that the loop bench can open the loop there, and rufous_rail ties that port to VOUT.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VOUT | output | 1.2 V |
| VSS | supply | ground |
| VREF | input | 0.6 V reference |
| RANGE | input | CMOS referred to VIN, 1 selects the active range |

## Results

Every binding figure below is from the extracted core (capacitance only), with ldo_pass and ldo_divider as schematic, the kit's device models, junction areas and the estimated wire loads between the core and the pass device. Each is from the CI run of `signoff run signoff/rufous_rail.toml` at tt, ss_cold and ff_hot, with the rows' own VIN, temperature and mismatch points, read from its spec/values.csv. Each cell gives the worst value of that row at that corner.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sleep_vout, VIN 1.62/1.98 V, 0/85 C | dc | 1.152 to 1.248 V | 1.2015 to 1.2037 | 1.2012 to 1.2035 | 1.2011 to 1.2035 |
| sleep_vout_mismatch, 30 seeds | dc | 1.152 to 1.248 V | 1.1959 to 1.2076 | 1.1955 to 1.2071 | 1.1955 to 1.2075 |
| sleep_iq, 20 uA | iq | 6 uA | 1.56 | | |
| active_iq, 200 uA | iq | 30 uA | 4.95 | | |
| sleep_pm, 20 and 200 uA, 0/85 C | loop | 45 deg | 69.4 | 72.1 | 65.7 |
| active_pm, 0.2 and 5 mA, 0/85 C | loop | 45 deg | 74.4 | 77.4 | 70.4 |
| sleep_load_regulation | dc | 15 mV | 1.76 | 1.70 | 1.92 |
| active_load_regulation | dc | 15 mV | 2.67 | 2.70 | 2.87 |
| cold_boot | boot | 200 us | 86.5 | 142.1 | 43.0 |
| reference_startup | boot | 200 us | 7.6 | 8.9 | 6.3 |
| range_change_deviation | range | 60 mV | 22.6 | 17.7 | 31.3 |
| range_change_settling | range | 50 us | 2.3 | 2.4 | 2.2 |
| function_typical, function_corners | function | 4 % | 0.28 | 0.24 | 0.27 |
| model_ugf | model | 25 % | not built | not built | not built |
| active_load_step (stretch) | loadstep | 100 mV | 24.6 | 26.0 | 24.2 |
| active_psrr (stretch) | psrr | 30 dB | 21.1 (miss) | 18.6 (miss) | 23.8 (miss) |

![ldo_core layout](doc/img/ldo_core_layout.png)

The core alone (`signoff run signoff/ldo_core.toml`) passes DRC in the kit's KLayout deck and Magic's full rules and LVS, and draws 0.78 to 1.42 uA in sleep over the three corners against its own 2 uA row (core_sleep_iq, core bench).

The loop bench also prints Rz x gm_pass at both ends of each span, 1.20 to 2.44 over the three corners at 0 and 85 C, and the replica node x, 0.24 V at its lowest (ss_cold, 0 C, 5 mA). Rz is read from the Miller branch's time constant over a reference Cc in the bench. The boot bench prints the lowest VOUT of the run.

Three attempts at the active_psrr stretch row are recorded in `doc/supply_rejection.md`. The best raised ss_cold from 18.9 to 23.5 dB on the schematic, and each one traded range-change margin, so the design stays as built. The shortest bench of each block was also run at the corner crossings (slow and cold, fast and hot at low supply, passives against transistors, and the sf and fs skews) on the schematic before the core was drawn, with no row missed (`make crossings`, `doc/crossings.md`).

Four planted faults are patched into copies of the project by signoff's faults check: the tail mirror ten times too wide (caught by sleep_pm), the start-up injection device with its drain open (caught by reference_startup at tt and ss_cold), one finger of the common-centroid pair wired to the wrong side (caught by LVS of ldo_core), and an Rz segment switched at its gate, which no row catches (see `doc/design_review.rst`). What is not built or not met is listed in `signoff/pending`, which CI prints.

## Getting started

The project needs GNU make, ngspice, Python 3 with venv, KLayout, Magic and Netgen, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification. The layout scripts run with `$PYTHON_EXE` where it has the klayout module, and otherwise with a venv into which make installs klayout from PyPI. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stay open, the run ends SIGNOFF OPEN.

```
make sim     # the drawn core, then every bench of the whole regulator at tt, with its figures
make test    # unit tests, the drawn core, the full signoff run of every configuration, signoff/pending
```

`make test` is what CI runs (`.ci/run`, which also installs make, ngspice, Python, KLayout, Magic and Netgen where they are missing). It took 888 s on this 8-core machine from a clean clone. Longer runs stay out of CI:

- `make crossings` runs the dc, loop, boot and range benches at the twelve crossing corners of `characterisation/crossings.toml` (2 minutes, schematic).
- `make ringing` repeats the one-off check of the loop bench against closed-loop ringing recorded in `doc/design_review.rst`.
- `make layout` writes `build/gds/ldo_core.gds`, and `make doc/img/ldo_core_layout.png` draws the picture above from it with `layout/render.py`. The picture is generated, and the GDS is never committed.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, sizes with their reasons |
| `layout/` | one klayout.db script per drawn cell (ldo_bias, ldo_error_amp, ldo_miller, and ldo_core, which places and wires them), the shared layer and device shapes, and the picture script |
| `benches/` | ngspice testbenches, the shared bench fixture, and `post/measure.py`, which turns each deck's data files into figures |
| `signoff/` | the configurations (the whole regulator, and the drawn core alone), the locked limits and the pending list |
| `characterisation/` | the corner-crossing configuration, outside CI |
| `tests/` | unit tests of the measurements with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures met so far, the crossings, the supply-rejection attempts and the layout picture |
