# Rufous-rail

Rufous-rail is a 1.2 V linear regulator IP on SKY130 for an always-on domain. It runs from VIN of 1.62 to 1.98 V over 0 to 85 C. In its sleep range it carries 20 to 200 uA on 1.6 uA of ground current (tt, iq bench, see Results), and the RANGE pin switches it to an active range of 0.2 to 5 mA. The load is the domain's 1 nF of cap_mim_m3_1 behind its routing. VREF (0.6 V) and RANGE come from outside.

It is a two-stage Miller regulator on 1.8 V devices. An nfet_01v8_lvt error amplifier drives a 2000 um pfet_01v8 pass device, and Cc runs from the pass gate to VOUT through a nulling resistor made of pfet_01v8 devices in triode. A sense copy with 1/1000 of the pass device's width biases a replica diode on VOUT, whose gate voltage the triode segments share, so Rz follows 1/gm of the pass device from 20 uA to 5 mA. The range bit changes the amplifier's tail current and connects a second triode segment through a switch in its channel. No capacitor and no segment gate is ever switched.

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

ldo_bias, ldo_error_amp and ldo_miller form ldo_core. ldo_regulator joins ldo_core, ldo_pass and ldo_divider with the divider's top on its own port, so that the loop bench can open the loop there, and rufous_rail ties that port to VOUT.

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VOUT | output | 1.2 V |
| VSS | supply | ground |
| VREF | input | 0.6 V reference |
| RANGE | input | CMOS referred to VIN, 1 selects the active range |

## Results

Every figure below is from the schematic (no block is drawn yet), with the kit's device models, junction areas and estimated wire loads. Each was printed by `signoff sim signoff/rufous_rail.toml BENCH --corner CORNER` at tt, ss_cold and ff_hot, with the rows' own VIN, temperature and mismatch points. CI reruns the same benches in `signoff run`. Each cell gives the worst value of that row at that corner.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sleep_vout, VIN 1.62/1.98 V, 0/85 C | dc | 1.152 to 1.248 V | 1.2015 to 1.2037 | 1.2012 to 1.2035 | 1.2011 to 1.2035 |
| sleep_vout_mismatch, 30 seeds | dc | 1.152 to 1.248 V | 1.1964 to 1.2068 | 1.1961 to 1.2064 | 1.1959 to 1.2065 |
| sleep_iq, 20 uA | iq | 6 uA | 1.56 | | |
| active_iq, 200 uA | iq | 30 uA | 4.95 | | |
| sleep_pm, 20 and 200 uA, 0/85 C | loop | 45 deg | 68.8 | 71.6 | 65.0 |
| active_pm, 0.2 and 5 mA, 0/85 C | loop | 45 deg | 74.2 | 77.3 | 70.1 |
| sleep_load_regulation | dc | 15 mV | 1.76 | 1.70 | 1.92 |
| active_load_regulation | dc | 15 mV | 2.67 | 2.70 | 2.87 |
| cold_boot | boot | 200 us | 70.9 | 121.0 | 34.5 |
| reference_startup | boot | 200 us | 6.6 | 7.7 | 5.4 |
| range_change_deviation | range | 60 mV | 21.2 | 16.8 | 29.4 |
| range_change_settling | range | 50 us | 2.3 | 2.3 | 2.2 |
| function_typical, function_corners | function | 4 % | 0.28 | 0.24 | 0.27 |
| model_ugf | model | 25 % | not built | not built | not built |
| active_load_step (stretch) | loadstep | 100 mV | 24.0 | 25.4 | 23.5 |
| active_psrr (stretch) | psrr | 30 dB | 21.4 (miss) | 18.9 (miss) | 24.2 (miss) |

The loop bench also prints Rz x gm_pass at both ends of each span (1.16 to 2.31 over the corners) and the replica node x (0.24 V at ss_cold, 5 mA). The boot bench prints the lowest VOUT of the run, which stays within 0.4 mV of ground. What is not built or not met is listed in `signoff/pending`, which CI prints.

## Getting started

The project needs GNU make, ngspice, Python 3 with venv, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stay open, the run ends SIGNOFF OPEN.

```
make sim     # every bench of the whole regulator at tt, with its figures
make test    # unit tests, the full signoff run at every corner, signoff/pending
```

`make test` is what CI runs (`.ci/run`, which also installs make, ngspice and Python where they are missing). `make ringing` repeats the one-off check of the loop bench against closed-loop ringing recorded in `doc/design_review.rst`.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, sizes with their reasons |
| `benches/` | ngspice testbenches, the shared bench fixture, and `post/measure.py`, which turns each deck's data files into figures |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, with their test inputs in `tests/cases/` |
| `doc/` | the design review table and the design failures met so far |
