# Rufous-rail datasheet

Rufous-rail is a 1.2 V linear regulator IP on SKY130 for an always-on domain. It runs from 1.62 to 1.98 V over 0 to 85 C. Its sleep range carries 20 to 200 uA on under 2 uA of ground current, and the RANGE pin switches it to an active range of 0.2 to 5 mA for wake bursts. It is a two-stage Miller regulator: an nfet_01v8_lvt error amplifier drives a 2000 um pfet_01v8 pass device, and Cc runs from the pass gate to VOUT through a nulling resistor of pfet_01v8 devices in triode, whose gates follow a replica of the pass current so that Rz tracks 1/gm of the pass device from 20 uA to 5 mA. The load is the domain's 1 nF of cap_mim_m3_1 decoupling behind its routing.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | pass device source and core supply |
| VOUT | output | 1.2 V, 20 uA to 5 mA | needs the domain's 1 nF of MIM decoupling |
| VSS | supply | 0 V | |
| VREF | input | 0.6 V | from a source of 10 kOhm or less, draws no DC current |
| RANGE | input | 0 or VIN | CMOS referred to VIN, 1 selects the active range |

| Range | Load | Ground current limit |
|---|---|---|
| sleep (RANGE = 0) | 20 to 200 uA | 6 uA |
| active (RANGE = 1) | 0.2 to 5 mA | 30 uA |

## Results

Every figure below is from the CI run of `signoff run signoff/rufous_rail.toml` on a clean clone of commit bba1906 (`.ci/run`, 766 s), read from its spec/values.csv by doc/results.py, which wrote this table. A cell gives the one figure, or the least and the greatest over the row's points at that corner (both load ends, 0 and 85 C, both VIN ends, the 30 mismatch samples). The extracted core is ldo_core extracted by Magic (capacitance only), with ldo_pass and ldo_divider as schematic. The model rows simulate the real-number model, with its parameters from block runs of the extracted core at the same corner. sleep_iq, active_iq and function_typical are specified at tt alone. range_change_replica, model_sleep_pm and model_checks are rows of the project's own. The stretch rows gate nothing, and active_psrr misses its 30 dB at every corner.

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

## Area

The drawn core (bias, error amplifier and Miller network) measures 278.8 x 84.0 um, 23421 um2 (ldo_core.area_um2 of `signoff run signoff/ldo_core.toml`). The twelve 30 um Cc plates take most of it. The pass device (2 x 1000 um), the divider (about 7400 squares of res_high_po) and the 1 nF load sit outside the core and stay schematic.

![ldo_core layout](img/ldo_core_layout.png)

## Curves

The curves are from the extracted core with the pass device and divider as schematic. `make datasheet` runs the benches with `signoff sim` at the three corners and draws them with doc/img/plots.py.

VOUT against load in each range (characterisation/voutload.sp):

![VOUT against load](img/vout_load.png)

Loop gain and phase at both ends of each span, loop broken between VOUT and the divider (loop bench):

![Loop gain](img/loop_gain.png)

Cold boot, VIN from 0 in 10 us, sleep, 20 uA (boot bench):

![Cold boot](img/cold_boot.png)

Range change at 200 uA each way (range bench):

![Range change](img/range_change.png)

Active load step, 0.2 to 5 mA with 50 us edges (loadstep bench):

![Load step](img/load_step.png)

Supply rejection against frequency at both ends of the active span (psrr bench):

![Supply rejection](img/psrr.png)

## Characterisation

These runs gate nothing. They come from `make characterise` on the extracted core at tt, ss_cold and ff_hot, and doc/characterisation.md gives each figure with the command that made it.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| least load with 45 degrees, sleep | 5 uA (45.3 deg) | 5 uA (48.8 deg) | 10 uA (52.4 deg) |
| least load with 45 degrees, active | 50 uA (52.3 deg) | 50 uA (58.4 deg) | 50 uA (45.9 deg) |
| phase margin with no load, sleep / active (deg) | 15.8 / 4.6 | 17.0 / 5.5 | 14.2 / 4.0 |
| sleep load step 20 to 200 uA, 1 us edges: droop / overshoot (mV) | 134.4 / 108.3 | 126.2 / 103.0 | 141.9 / 113.8 |
| sleep load step: settling to 1% after the rise / fall (us) | 19.7 / 18.6 | 25.3 / 23.4 | 14.8 / 14.5 |
| line step 1.62 to 1.98 V, 1 us edges, sleep at 200 uA: peak (mV) | +333 / -326 | +339 / -332 | +324 / -317 |
| line step, active at 5 mA: peak (mV) | +272 / -296 | +290 / -312 | +247 / -272 |
| line step: settling to 1%, sleep / active (us) | 32 / 6.1 | 42 / 8.1 | 23 / 4.4 |
| cold boot, 1 ms VIN ramp: VOUT within 3% (us from the ramp's start) | 727 | 858 | 666 |
| cold boot, 1 ms VIN ramp: overshoot / lowest VOUT (mV) | 15.7 / -0.60 | 16.6 / -0.46 | 14.7 / -0.90 |

- Below its least stable load each range loses phase margin steadily, down to 14 to 17 degrees in sleep and 4 to 5.5 degrees in active with no load at all. VOUT does not run away (it rises 2 to 4 mV), but the active range without load is close to oscillation. The domain must draw at least the stated load in each range.
- A full sleep-span step in 1 us moves VOUT by 10 to 12%, outside the sleep window of plus or minus 4%, because the 16 to 27 kHz sleep loop leaves the 1 nF to carry the step. The domain must ramp its sleep load more slowly, or wake into the active range first.
- A 360 mV VIN edge in 1 us reaches VOUT almost whole, because Cc holds the pass gate to VOUT. VIN must be filtered ahead of the regulator if the domain can't take such an excursion.
- On a 1 ms VIN ramp the reference starts once VIN reaches 1.13 to 1.20 V, and VOUT is within 3% 62 to 143 us later, when VIN is 0.1 to 0.2 V above it, with under 17 mV of overshoot.

## Model

model/rufous_rail.sv is a real-number SystemVerilog model for the chip's top-level simulations, with the ports of rufous_rail (VIN, VOUT, VSS, VREF and RANGE). It is a two-pole loop with the Rz zero:

- the error amplifier is a transconductance gm1 into the gate node, slewing at its measured largest output current each way, with its output resistance ro1 and the gate-node capacitance Cgate;
- Cc and Rz in series run from the gate to VOUT;
- the pass device follows a curve whose gm and gds are power laws of its current between the measured points, with its output conductance and a triode roll-off near dropout;
- VOUT drives Cload (the domain's 1 nF at the corner) and the divider, and the ground current follows the pass current between the range's two measured ends.

Every parameter of a range moves with the pass current between the two ends of that range's load span, and RANGE switches all of them. The parameters come from the file named by the plusarg `+rufous_rail_params=FILE`, which the model bench writes at each corner from block runs of the transistors (benches/model/blocks.py). The model reads the domain's current from its variable `load_current` (amperes), which a top-level run drives by hierarchical reference, and exposes `supply_current` and `ground_current`. It integrates by backward Euler at `step_ns` (10 ns unless set), and an unknown RANGE drives VOUT to not-a-number.

The model bench (`signoff sim signoff/rufous_rail.toml model --corner C`) simulates the transistors, writes the parameters, runs the model's loop in Icarus with a small sine injected in series with its divider (tests/model/loop_tb.sv), and compares the model's unity-gain frequency with the transistor .ac at both ends of each span. It then runs the self-checking testbench tests/model/check_tb.sv, which checks regulation at both ends of each span, the direction and size of the active load step's droop against the transistors', a range change each way and each range's ground current, and counts any unknown output as a failure.

The model's figures from the same CI run, at both ends of each span:

| Corner | Point | Model UGF (kHz) | Transistor UGF (kHz) | Error (%) | Model PM (deg) |
|---|---|---|---|---|---|
| tt | sleep, 20 uA | 20.97 | 20.34 | 3.1 | 67.2 |
| tt | sleep, 200 uA | 22.93 | 21.99 | 4.3 | 87.0 |
| tt | active, 0.2 mA | 112.9 | 108.0 | 4.6 | 75.7 |
| tt | active, 5 mA | 117.9 | 111.2 | 6.0 | 89.2 |
| ss_cold | sleep, 20 uA | 16.15 | 15.68 | 3.0 | 71.2 |
| ss_cold | sleep, 200 uA | 17.29 | 16.58 | 4.3 | 88.0 |
| ss_cold | active, 0.2 mA | 85.70 | 82.65 | 3.7 | 79.0 |
| ss_cold | active, 5 mA | 87.80 | 83.95 | 4.6 | 89.4 |
| ff_hot | sleep, 20 uA | 27.90 | 27.05 | 3.2 | 62.9 |
| ff_hot | sleep, 200 uA | 31.70 | 30.04 | 5.5 | 86.1 |
| ff_hot | active, 0.2 mA | 152.5 | 143.6 | 6.2 | 71.0 |
| ff_hot | active, 5 mA | 163.2 | 151.1 | 8.0 | 88.9 |

The worst error is 8.0% (ff_hot, active, 5 mA), against the limit of 25% and the goal of 10%. The model reads high everywhere, by 3 to 8%. It has no pole at the mirror and none at FB.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ground current, sleep at 20 uA / active at 0.2 mA (uA) | 1.55 / 4.92 | 1.29 / 4.00 | 2.03 / 6.62 |
| active load step droop, model / transistors (mV) | 26.5 / 25.2 | 28.7 / 26.6 | 25.1 / 24.8 |
| range change excursion, model (mV) | 1.2 | 1.2 | 2.0 |
| self-checking testbench, checks passed / failed | 21 / 0 | 21 / 0 | 21 / 0 |

The model leaves out the reference's start-up and the READY hold, so a top-level run starts with the loop at its operating point. It does not model the charge that the range switch and the tail change put on the loop, so its range-change excursion is 1 to 2 mV where the transistors move 5 to 31 mV. Supply rejection is only what the pass device's current law gives.
