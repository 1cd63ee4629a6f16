# Rufous-rail

Rufous-rail is a 1.2 V linear regulator IP on SKY130 for an always-on domain. It runs from VIN of 1.62 to 1.98 V over 0 to 85 C. In its sleep range it carries 20 to 200 uA on 1.55 uA of ground current (tt, iq bench, see Results), and the RANGE pin switches it to an active range of 0.2 to 5 mA. The load is the domain's 1 nF of cap_mim_m3_1 behind its routing. VREF (0.6 V) and RANGE come from outside.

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

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, every row, the curves, the characterisation runs and the model.

Every figure below is from the CI run of `signoff run signoff/rufous_rail.toml` on a clean clone of commit bba1906, read from its spec/values.csv by doc/results.py, which wrote this table. A cell gives the one figure, or the least and the greatest over the row's points at that corner (load ends, 0 and 85 C, VIN ends, 30 mismatch samples). The extracted core is ldo_core extracted by Magic (capacitance only), with ldo_pass and ldo_divider as schematic with their estimated wire loads. The model rows simulate the real-number model, whose parameters come from block runs of the extracted core at the same corner. range_change_replica, model_sleep_pm and model_checks are the project's own rows.

| Row | Bench | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| sleep_vout | dc | at least 1.152, at most 1.248 | V | 1.202 to 1.204 | 1.201 to 1.204 | 1.201 to 1.204 | extracted core |
| sleep_vout_mismatch | dc | at least 1.152, at most 1.248 | V | 1.196 to 1.208 | 1.196 to 1.207 | 1.196 to 1.208 | extracted core |
| sleep_iq | iq | at most 6 | uA | 1.551 | not judged | not judged | extracted core |
| active_iq | iq | at most 30 | uA | 4.92 | not judged | not judged | extracted core |
| sleep_pm | loop | at least 45 | deg | 67.69 to 86.97 | 70.57 to 87.66 | 63.86 to 86.05 | extracted core |
| active_pm | loop | at least 45 | deg | 73.53 to 87.14 | 76.65 to 88.52 | 69.41 to 85.4 | extracted core |
| sleep_load_regulation | dc | at most 15 | mV | 1.792 | 1.736 | 1.941 | extracted core |
| active_load_regulation | dc | at most 15 | mV | 2.7 | 2.725 | 2.903 | extracted core |
| cold_boot | boot | at most 200 | us | 86.31 | 141.6 | 42.86 | extracted core |
| reference_startup | boot | at most 200 | us | 7.569 | 8.906 | 6.266 | extracted core |
| range_change_deviation | range | at most 60 | mV | 6.696 to 22.72 | 5.312 to 17.78 | 9.303 to 31.33 | extracted core |
| range_change_settling | range | at most 50 | us | 0 to 2.381 | 0 to 2.413 | 0 to 2.253 | extracted core |
| function_typical | function | at most 4 | % | 0.009891 to 0.2869 | not judged | not judged | extracted core |
| function_corners | function | at most 4 | % | 0.009891 to 0.2869 | 0.02176 to 0.2503 | 0.03017 to 0.2721 | extracted core |
| model_ugf | model | at most 25 | % | 3.101 to 5.989 | 3.008 to 4.586 | 3.161 to 8.023 | model |
| active_load_step (stretch) | loadstep | at most 100 | mV | 25.19 | 26.57 | 24.79 | extracted core |
| active_psrr (stretch) | psrr | at least 30 | dB | 21.1 to 21.14 | 18.63 to 18.64 | 23.82 to 23.86 | extracted core |
| range_change_replica | range | at most 50 | mV | 6.217 to 19.39 | 5.002 to 15.59 | 8.477 to 25.81 | extracted core |
| model_sleep_pm | model | at least 45 | deg | 67.22 to 87.02 | 71.18 to 87.97 | 62.94 to 86.05 | model |
| model_checks | model | at most 0 |  | 0 | 0 | 0 | model |

![ldo_core layout](doc/img/ldo_core_layout.png)

The core alone (`signoff run signoff/ldo_core.toml`) passes DRC in the kit's KLayout deck and Magic's full rules and LVS, and draws 0.78 to 1.42 uA in sleep over the three corners against its own 2 uA row (core_sleep_iq, core bench).

The model (model/rufous_rail.sv) crosses over within 3.0 to 8.0% of the transistors at both ends of each span at every corner, and its self-checking Icarus testbench passes its 21 checks at each corner. The model bench (`benches/model/run.py`) simulates the blocks, writes the model's parameters, runs the model's loop and its testbench in Icarus, and compares.

Three attempts at the active_psrr stretch row are recorded in `doc/supply_rejection.md`. The best raised ss_cold from 18.9 to 23.5 dB on the schematic, and each one traded range-change margin, so the design stays as built. The shortest bench of each block also runs at the corner crossings (slow and cold, fast and hot at low supply, passives against transistors, and the sf and fs skews) on the schematic, with no row missed (`make crossings`, `doc/crossings.md`).

Four planted slips, in six fault entries, are patched into copies of the project by signoff's faults check. The tail mirror ten times too wide is caught by sleep_pm and by the model's own phase margin (model_sleep_pm), the start-up injection device with its drain open by reference_startup at tt and ss_cold, one finger of the common-centroid pair wired to the wrong side by LVS of ldo_core, and an Rz segment switched at its gate by range_change_replica. The same Rz slip is kept against range_change_deviation, which it does not move (see `doc/design_review.rst`). What is not met is listed in `signoff/pending`, which CI prints.

## Getting started

The project needs GNU make, ngspice, Python 3 with venv, KLayout, Magic, Netgen, Icarus Verilog and patch, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification. The layout scripts run with `$PYTHON_EXE` where it has the klayout module, and otherwise with a venv into which make installs klayout from PyPI. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stay open, the run ends SIGNOFF OPEN.

```
make sim     # the drawn core, then every bench of the whole regulator and the model bench at tt, with their figures
make test    # unit tests, the drawn core, the full signoff run of every configuration, signoff/pending
```

`make test` is what CI runs (`.ci/run`, which also installs make, ngspice, Python, KLayout, Magic, Netgen, Icarus Verilog and patch where they are missing). It took 708 s on this 8-core machine from a clean clone of commit 972c9ed. Longer runs stay out of CI:

- `make crossings` runs the dc, loop, boot and range benches at the twelve crossing corners of `characterisation/crossings.toml` (about 1 minute, schematic).
- `make characterise` runs the datasheet's characterisation (least stable load, VOUT against load, sleep load step, line step, slow boot) on the extracted core at the three corners, recorded in `doc/characterisation.md` (about 4 minutes).
- `make datasheet` runs the benches behind the datasheet's curves and draws them into `doc/img/` with `doc/img/plots.py`, installing matplotlib from PyPI into the venv on first use (about 4 minutes). The curves are generated.
- `make ringing` repeats the one-off check of the loop bench against closed-loop ringing recorded in `doc/design_review.rst`.
- `make layout` writes `build/gds/ldo_core.gds`, and `make doc/img/ldo_core_layout.png` draws the picture above from it with `layout/render.py`. The picture is generated, and the GDS is never committed.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, sizes with their reasons |
| `layout/` | one klayout.db script per drawn cell (ldo_bias, ldo_error_amp, ldo_miller, and ldo_core, which places and wires them), the shared layer and device shapes, and the picture script |
| `benches/` | ngspice testbenches, the shared bench fixture, `post/measure.py`, which turns each deck's data files into figures, and `model/`, the model bench's block runs and its driver |
| `model/` | the real-number SystemVerilog model |
| `signoff/` | the configurations (the whole regulator, and the drawn core alone), the locked limits and the pending list |
| `characterisation/` | the corner-crossing and datasheet configurations with their decks, outside CI |
| `tests/` | unit tests of the measurements with their inputs in `tests/cases/`, the model's Icarus testbenches in `tests/model/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design failures met so far, the crossings, the characterisation, the supply-rejection attempts, the curves and the layout picture |
