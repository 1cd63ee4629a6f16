# Rufous-rail

Rufous-rail is a 1.2 V linear regulator IP on SKY130 for an always-on domain. It runs from VIN of 1.62 to 1.98 V over 0 to 85 C. In its sleep range it carries 20 to 200 uA on 1.542 uA of ground current (tt, iq bench, see Results), and the RANGE pin switches it to an active range of 0.2 to 5 mA. The load is the domain's 1 nF of cap_mim_m3_1 behind its routing. The 0.6 V reference comes from the VREF pin, or in the second mode from an on-die bandgap, and a four-bit trim of the divider sets VOUT in steps of about 0.8%.

It is a two-stage Miller regulator on 1.8 V devices. An nfet_01v8_lvt error amplifier drives a 2000 um pfet_01v8 pass device, and Cc runs from the pass gate to VOUT through a nulling resistor made of pfet_01v8 devices in triode. A sense copy with 1/1000 of the pass device's width biases a replica diode on VOUT, whose gate voltage the triode segments share, so Rz follows 1/gm of the pass device from 20 uA to 5 mA. The range bit changes the amplifier's tail current and connects a second triode segment through a switch in its channel. No capacitor and no segment gate is ever switched.

The core (bias, error amplifier and Miller network) is drawn. It measures 280.5 x 84.0 um, 0.0236 mm2 (ldo_core.area_um2 of `signoff run signoff/ldo_core.toml`), most of it the twelve Cc plates. The pass device, the divider with its trim, the reference and the select block stay schematic.

## Block diagram

```
VIN ──┬────────────────────────────────┬──────────────────────────────┐
      │ ldo_bias                       │ ldo_pass                     │
      │  beta multiplier (K = 4)       │  MP 2 x 1000 um    MS 2 um   │
      │  start-up, READY, PBIAS ──┐    │     │ gate           │       │
      │  tail bias, range buffer  │    │     │                │ isense│
      │ ldo_error_amp             │    │ ldo_miller           │       │
REFIN ┼─► lvt pair, PMOS mirror ──┼────┼──► Cc 21.8 pF ── mid │       │
      │   hold on GATE until READY│    │    Rz: A ║ (B + switch), gates on x
      │        ▲ fb               │    │    Md on VOUT, Mn1/Mn2 ◄─────┘
      │        │                  │    │        │
      │ ldo_divider               │    │  VOUT ─┴── R_route ── 1 nF, load
      │  2 x 1.2 MOhm, 16 taps, tree mux (TRIM[3:0]), lead capacitor ◄── SENSE
      │                           ▼
      │ ldo_reference: PNP 1:8, R1, R2, R3, lvt amplifier, follower,
      │  held start-up against a PBIAS current, REF_OK ──┐
      │        │ VREFI                                   ▼
      │ ldo_select: REFSEL buffer (EN), mux VREF / VREFI ──► REFIN,
      │  second hold on GATE until REF_OK in the second mode
VSS ──┴───────────────────────────────────────────────────────────────
```

ldo_bias, ldo_error_amp and ldo_miller form ldo_core, the drawn core. ldo_output holds ldo_pass and ldo_divider. rufous_rail holds ldo_core, ldo_reference, ldo_select and ldo_output.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VOUT | output | 1.2 V |
| VSS | supply | ground |
| VREF | input | 0.6 V reference, used while REFSEL = 0 |
| RANGE | input | CMOS referred to VIN, 1 selects the active range |
| SENSE | input | the divider's top, a remote-sense pin tied to VOUT at the pin |
| REFSEL | input | static CMOS referred to VIN, 1 selects the on-die reference |
| TRIM3 to TRIM0 | input | static CMOS referred to VIN, the divider tap, where 1000 gives VOUT = 2 VREF |

With REFSEL = 0 and TRIM = 1000 the regulator is the one that the specification's rows judge. In the second mode (REFSEL = 1) the bandgap takes 0.54 uA at tt, and the trim is chosen at 27 C and VIN 1.8 V for the part and the mode in use.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, every row, the curves, the characterisation runs, the second mode and the model.

Every figure below is from the CI run of `signoff run signoff/rufous_rail.toml` on a clean clone of commit 77348d4 (`.ci/run`, 1656 s on this machine with three other single-core runs beside it), read from its spec/values.csv by doc/results.py, which wrote this table. Later commits change the circuits: they add 0.5 pF of cap_mim_m3_1 from PG to VIN to the reference amplifier, split the reference into three cells and move the core to the merged-finger extraction. The second mode's start-up and REF_OK figures were measured before that 0.5 pF capacitor was added. A cell gives the one figure, or the least and the greatest over the row's points at that corner (both load ends, 0 and 85 C, both VIN ends, and the 30 mismatch samples where the row has them). 'extracted core' means ldo_core as extracted by Magic (capacitance only), with ldo_pass, ldo_divider, ldo_reference and ldo_select as schematic: each run's cells.spice holds the extraction, and values.csv labels every value 'schematic' because four of the five cells are simulated from their netlists. The model rows simulate the real-number model, with its parameters from block runs of the extracted core at the same corner. sleep_iq, active_iq and function_typical are specified at tt alone. range_change_replica, model_sleep_pm, model_checks and every row from vrefi_window on are the project's own; the rows from vrefi_window on judge the second mode (REFSEL = 1). The stretch rows gate nothing: active_psrr misses its 30 dB at every corner. vrefi_window_mismatch misses on one sample of 30 at tt and at ff_hot and is listed in signoff/pending with its attempts.

| Row | Bench | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| sleep_vout | dc | at least 1.152, at most 1.248 | V | 1.202 to 1.204 | 1.201 to 1.204 | 1.2 to 1.204 | extracted core |
| sleep_vout_mismatch | dc | at least 1.152, at most 1.248 | V | 1.196 to 1.209 | 1.196 to 1.209 | 1.194 to 1.208 | extracted core |
| sleep_iq | iq | at most 6 | uA | 1.542 | not judged | not judged | extracted core |
| active_iq | iq | at most 30 | uA | 4.912 | not judged | not judged | extracted core |
| sleep_pm | loop | at least 45 | deg | 67.92 to 87.25 | 70.88 to 88.01 | 64.01 to 86.27 | extracted core |
| active_pm | loop | at least 45 | deg | 74.59 to 88.38 | 77.86 to 89.94 | 70.41 to 86.54 | extracted core |
| sleep_load_regulation | dc | at most 15 | mV | 1.792 | 1.737 | 1.966 | extracted core |
| active_load_regulation | dc | at most 15 | mV | 2.7 | 2.726 | 2.911 | extracted core |
| cold_boot | boot | at most 200 | us | 85.27 | 139.6 | 40.6 | extracted core |
| reference_startup | boot | at most 200 | us | 7.485 | 8.793 | 6.187 | extracted core |
| range_change_deviation | range | at most 60 | mV | 6.527 to 21.33 | 5.199 to 16.81 | 9.326 to 29.94 | extracted core |
| range_change_settling | range | at most 50 | us | 0 to 2.484 | 0 to 2.506 | 0 to 2.368 | extracted core |
| function_typical | function | at most 4 | % | 0.01343 to 0.2904 | not judged | not judged | extracted core |
| function_corners | function | at most 4 | % | 0.01343 to 0.2904 | 0.01786 to 0.2542 | 0.01946 to 0.262 | extracted core |
| model_ugf | model | at most 25 | % | 3.069 to 5.112 | 2.434 to 4.254 | 3.145 to 7.416 | model |
| active_load_step (stretch) | loadstep | at most 100 | mV | 24.93 | 26.26 | 24.58 | extracted core |
| active_psrr (stretch) | psrr | at least 30 | dB | 21.57 to 21.6 | 18.99 to 19 | 24.41 to 24.45 | extracted core |
| range_change_replica | range | at most 50 | mV | 6.134 to 18.42 | 4.948 to 14.98 | 8.644 to 25.06 | extracted core |
| model_sleep_pm | model | at least 45 | deg | 67.23 to 87.01 | 71.18 to 87.97 | 62.95 to 86.05 | model |
| model_checks | model | at most 0 |  | 0 | 0 | 0 | model |
| vrefi_window | reference | at least 0.5748, at most 0.6287 | V | 0.5982 to 0.6033 | 0.5994 to 0.6044 | 0.5968 to 0.6023 | extracted core |
| vrefi_window_mismatch | trim | at least 0.5748, at most 0.6287 | V | 0.5736 to 0.6182 | 0.5749 to 0.6193 | 0.5723 to 0.6171 | extracted core |
| vrefi_supply_current | reference | at most 0.6 | uA | 0.5354 | not judged | not judged | extracted core |
| vrefi_startup | reference | at most 40 | us | 23.53 | 27.56 | 18.26 | extracted core |
| vrefi_startup_mismatch | boot | at most 40 | us | not judged | 25.4 to 29.8 | not judged | extracted core |
| vrefi_leakage | reference | at most 0.1 | % | 0.0002813 | 0.0003303 | 0.0004402 | extracted core |
| vrefi_resistor_noise | reference | at least 1 | uV | 78.17 | 73 | 86.49 | extracted core |
| internal_sleep_iq | iq | at most 6 | uA | 2.08 | not judged | not judged | extracted core |
| internal_cold_boot | boot | at most 200 | us | 96.58 | 154.7 | 61.72 | extracted core |
| internal_cold_boot_mismatch | boot | at most 200 | us | not judged | 140.5 to 177.1 | not judged | extracted core |
| internal_range_change_deviation | range | at most 60 | mV | 4.254 to 19 | not judged | 5.163 to 21.52 | extracted core |
| internal_range_change_settling | range | at most 50 | us | 0 to 2.115 | not judged | 0 to 4.808 | extracted core |
| internal_sleep_pm | loop | at least 45 | deg | 66.8 to 85.47 | not judged | 62.34 to 83.77 | extracted core |
| internal_active_pm | loop | at least 45 | deg | 67.65 to 79.05 | not judged | 61.27 to 76.48 | extracted core |
| internal_sleep_vout | trim | at least 1.152, at most 1.248 | V | 1.188 to 1.201 | 1.191 to 1.203 | 1.196 to 1.207 | extracted core |
| internal_sleep_vout_mismatch | trim | at least 1.152, at most 1.248 | V | 1.186 to 1.21 | 1.187 to 1.209 | 1.186 to 1.206 | extracted core |
| trim_code_margin | trim | at least 1, at most 14 |  | 7 | 7 | 8 | extracted core |
| trim_step | trim | at least 0.4, at most 1.2 | % | 0.7661 to 0.8581 | 0.766 to 0.858 | 0.7668 to 0.8589 | extracted core |

![ldo_core layout](doc/img/ldo_core_layout.png)

The core alone (`signoff run signoff/ldo_core.toml`, same CI run) ends SIGNOFF PASS: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, its own sleep-current row (core_sleep_iq, 0.784 to 1.424 uA over the three corners against 2 uA, on the extracted layout) and its layout fault. It measures 280.5 x 84.0 um. Every device that sets a ratio shares its diffusion with dummies on both sides, the metal over both sides of the pair and of the mirror is equal, and FB, REFIN and PBIAS enter on the edge that faces the divider, with no signal over Cc (`doc/failures.md`, Layout).

In the second mode (REFSEL = 1) the on-die bandgap draws 0.535 uA at tt (vrefi_supply_current), starts within 1% in 18.3 to 27.6 us and 29.8 us on the worst sample at ss_cold, and gives VREFI of 0.597 to 0.604 V over VIN and temperature at the corners and 0.572 to 0.619 V over the 30 samples. Untrimmed, VOUT spreads over 1.154 to 1.238 V at the trim point. Trimmed at 27 C and 1.8 V, each sample then stays within 1.186 to 1.210 V over both VIN ends, 0 and 85 C and the sleep load span, 1.20% at most against the goal of 1.5% (`doc/second_mode_accuracy.md`). The second mode's worst figures are a cold boot of 177.1 us on a sample at ss_cold, a sleep phase margin of 62.3 and an active one of 61.3 degrees at ff_hot, a range-change excursion of 21.5 mV, and 2.08 uA of sleep ground current at tt. The reference's resistors are about 102,000 squares of res_high_po, about 0.03 mm2 if drawn, more than the core. The reference, the select block and the trim are schematic.

The model (model/rufous_rail.sv) crosses over within 2.4 to 7.4% of the transistors at both ends of each span at every corner, and its self-checking Icarus testbench passes its 38 checks at each corner against figures that the model bench measures on the transistors in the same run: regulation and ground current at both span ends and inside each span, load steps and a full 5 mA release, range changes, unknown RANGE and TRIM inputs, dropout, VIN falling to 0, and the cold boot in each mode. The model bench (`benches/model/run.py`) simulates the blocks, writes the model's parameters, runs the model's loop and its testbench in Icarus, and compares.

Three attempts at the active_psrr stretch row are recorded in `doc/supply_rejection.md`, and four at the reference's spread in `doc/reference_spread.md`. The shortest bench of each block also runs at the corner crossings (slow and cold, fast and hot at low supply, passives against transistors, and the sf and fs skews) on the schematic, with no row missed (`make crossings`, `doc/crossings.md`).

Five planted slips, in seven fault entries, are patched into copies of the project by signoff's faults check. The tail mirror ten times too wide is caught by sleep_pm and by the model's own phase margin (model_sleep_pm), the start-up injection device with its drain open by reference_startup, one letter of the common-centroid pair's finger map changed (ABBB) by LVS of ldo_core, an Rz segment switched at its gate by range_change_replica, and the reference amplifier's inputs swapped by vrefi_window. The same Rz slip is kept against range_change_deviation, which it does not move, as a listed miss (see `doc/design_review.rst`). What is not met is listed in `signoff/pending`, which CI prints.

## Getting started

The project needs GNU make, ngspice, Python 3 with venv, KLayout, Magic, Netgen, Icarus Verilog and patch, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification. The layout scripts run with `$PYTHON_EXE` where it has the klayout module, and otherwise with a venv into which make installs klayout from PyPI. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stay open, the run ends SIGNOFF OPEN.

```
make sim     # the drawn core, then every bench of the whole regulator, the trim search and the model bench at tt, with their figures
make test    # unit tests, the drawn core, the full signoff run of every configuration, signoff/pending
```

`make test` is what CI runs (`.ci/run`, which also installs make, ngspice, Python, KLayout, Magic, Netgen, Icarus Verilog and patch where they are missing). A clean clone passed `.ci/run` with an empty HOME in 1656 s on this machine's 8 cores, while three single-core runs shared it. Longer runs stay out of CI:

- `make crossings` runs the dc, loop, boot, range and reference benches at the twelve crossing corners of `characterisation/crossings.toml` (about 5 minutes, schematic).
- `make characterise` runs the datasheet's characterisation (least stable load, VOUT against load, sleep load step, line step, slow boot) on the extracted core at the three corners, recorded in `doc/characterisation.md`.
- `make datasheet` runs the benches behind the datasheet's curves and draws them into `doc/img/` with `doc/img/plots.py`, installing matplotlib from PyPI into the venv on first use. The curves are generated.
- `make ringing` repeats the one-off check of the loop bench against closed-loop ringing recorded in `doc/design_review.rst`.
- `make layout` writes `build/gds/ldo_core.gds`, and `make doc/img/ldo_core_layout.png` draws the picture above from it with `layout/render.py`. The picture is generated, and the GDS is never committed.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, sizes with their reasons |
| `layout/` | one klayout.db script per drawn cell (ldo_bias, ldo_error_amp, ldo_miller, and ldo_core, which places and wires them), the shared layer and device shapes, and the picture script |
| `benches/` | ngspice testbenches, the shared bench fixture, `post/measure.py`, which turns each deck's data files into figures, `trim/`, the trim search, and `model/`, the model bench's block runs and its driver |
| `model/` | the real-number SystemVerilog model |
| `signoff/` | the configurations (the whole regulator, and the drawn core alone), the locked limits and the pending list |
| `characterisation/` | the corner-crossing and datasheet configurations with their decks, outside CI |
| `tests/` | unit tests of the measurements with their inputs in `tests/cases/`, the model's Icarus testbenches in `tests/model/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design failures met so far, the crossings, the characterisation, the second mode's accuracy, the reference's spread and the supply-rejection attempts, the curves and the layout picture |
