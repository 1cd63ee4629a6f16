# Rufous-rail datasheet

Rufous-rail is a 1.2 V linear regulator IP on SKY130 for an always-on domain. It runs from 1.62 to 1.98 V over 0 to 85 C. Its sleep range carries 20 to 200 uA on 1.542 uA of ground current (sleep_iq at tt, the only corner at which the specification judges it, from the CI run below on the extracted core), and the RANGE pin switches it to an active range of 0.2 to 5 mA for wake bursts. It is a two-stage Miller regulator: an nfet_01v8_lvt error amplifier drives a 2000 um pfet_01v8 pass device, and Cc runs from the pass gate to VOUT through a nulling resistor of pfet_01v8 devices in triode, whose gates follow a replica of the pass current so that Rz tracks 1/gm of the pass device from 20 uA to 5 mA. The load is the domain's 1 nF of cap_mim_m3_1 decoupling behind its routing.

The 0.6 V reference comes from the VREF pin (REFSEL = 0), or in the second mode (REFSEL = 1) from an on-die bandgap that runs in sleep. A four-bit trim of the divider (TRIM3 to TRIM0) sets VOUT in steps of about 0.8%.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | pass device source and core supply |
| VOUT | output | 1.2 V, 20 uA to 5 mA | needs the domain's 1 nF of MIM decoupling |
| VSS | supply | 0 V | |
| SENSE | input | VOUT | the divider's top, a remote-sense pin; tie it to VOUT at the pin (every bench does), draws the divider's 0.5 uA |
| VREF | input | 0.6 V | used while REFSEL = 0, from a source of 10 kOhm or less, draws no DC current |
| RANGE | input | 0 or VIN | CMOS referred to VIN, 1 selects the active range |
| REFSEL | input | 0 or VIN | static CMOS referred to VIN, 1 selects the on-die reference |
| TRIM3 to TRIM0 | input | 0 or VIN | static CMOS referred to VIN, the divider tap; 1000 gives VOUT = 2 VREF, and a higher code raises VOUT |

| Range | Load | Ground current limit |
|---|---|---|
| sleep (RANGE = 0) | 20 to 200 uA | 6 uA |
| active (RANGE = 1) | 0.2 to 5 mA | 30 uA |

REFSEL and TRIM are static: they are set once at power-up, before or with VIN, and held. With REFSEL = 0 and TRIM = 1000 the regulator is the one that the specification's rows judge.

## Results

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

## Area

The drawn core (bias, error amplifier and Miller network) measures 280.5 x 84.0 um, 23562 um2 (ldo_core.area_um2 of `signoff run signoff/ldo_core.toml` in the same CI run). The twelve 30 um Cc plates take most of it. Every device whose current or threshold sets a ratio (the tail diode, the beta multiplier's unit device, the pair and the mirror) shares its diffusion with dummies on both sides, and the metal over both sides of the pair and of the mirror is equal. FB, VREF (REFIN) and PBIAS enter on the bottom edge, the side that faces the divider, and no signal runs over Cc. The pass device (2 x 1000 um), the divider with its trim (about 6900 squares of res_high_po and 30 switches), the reference, the select block and the 1 nF load sit outside the core and stay schematic.

![ldo_core layout](img/ldo_core_layout.png)

## Second mode

With REFSEL = 1 the select block enables ldo_reference, puts its output VREFI on REFIN in place of the VREF pin, and holds GATE about 0.45 V under VIN until the reference raises REF_OK, beside the core's own hold until READY. The loop therefore never starts on a reference that is not there yet, and the boot runs in series: reference first, then the loop. With REFSEL = 0 the reference is disabled, draws only leakage and pulls VREFI low.

The reference is a bandgap on the kit's pnp_05v5 devices (1:8, the one in the middle of a 3 x 3 array), with VREFI = R3 (dVbe / R1 + Vbe / R2), R2 / R1 = 12 from the kit's PNP at its 55 nA, an lvt amplifier, an output follower that keeps the error amplifier's charge off R3, and a start-up that holds its kick until a copy of the branch current passes 0.42 to 0.68 of its final value over the corners. Its resistors are about 102,000 squares of res_high_po (35.75 mm of 0.35 um strip). Drawn at the kit generator's pitch of 0.83 um (0.35 um strip, 0.48 um spacing) they would take about 0.030 mm2, and its devices and its 100 um2 filter capacitor about 0.002 mm2 more, so the reference would be larger than the drawn core. It is not drawn, and this is an estimate.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| VREFI at the corner, over VIN 1.62 and 1.98 V and 0 and 85 C (V) | 0.5982 to 0.6033 | 0.5994 to 0.6044 | 0.5968 to 0.6023 | vrefi_window |
| VREFI over 30 mismatch samples (V) | 0.5736 to 0.6182 | 0.5749 to 0.6193 | 0.5723 to 0.6171 | vrefi_window_mismatch (missed, signoff/pending) |
| supply current of the reference and its mux (uA) | 0.535 | 0.470 | 0.643 | vrefi_supply_current, judged at tt |
| VREFI within 1% after VIN reaches 1.62 V (us) | 23.5 | 27.6 | 18.3 | vrefi_startup |
| the same over 30 samples, in the second mode's cold boot (us) | not run | 25.4 to 29.8 | not run | vrefi_startup_mismatch |
| REF_OK after VIN reaches 1.62 V (us) | 7.1 | 9.5 | 4.4 | printed by the reference bench |
| shift of VREFI by the DC current that the mux and REFIN draw (%) | 0.00028 | 0.00033 | 0.00044 | vrefi_leakage |
| noise at VREFI, 10 Hz to 100 kHz (uV rms) | 685 | 659 | 708 | printed by the reference bench |
| of which R3 alone (uV rms) | 78.2 | 73.0 | 86.5 | vrefi_resistor_noise |
| noise density at 10 kHz (uV per root Hz) | 2.29 | 2.29 | 2.31 | printed by the reference bench |

The trim taps the divider at sixteen points, 0.77% to 0.86% of VOUT apart, through a four-level tree of NMOS switches that carries no string current, with the lead capacitor at the tree's output on FB. Code 0000 gives -6.08% and code 1111 +6.01% against code 1000 (tt, schematic). The code is chosen for each part at 27 C and VIN 1.8 V in the mode in use, and the trim bench does the same for each corner and mismatch sample, then judges the chosen code at both VIN ends, 0 and 85 C and both ends of the sleep load span in the same run. doc/second_mode_accuracy.md gives the accuracy against the goal of 1.5%, term by term.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| untrimmed VOUT at the trim point, nominal (V) | 1.2067 | 1.2087 | 1.2047 |
| untrimmed VOUT at the trim point, 30 samples (V) | 1.1557 to 1.2365 | 1.1577 to 1.2384 | 1.1537 to 1.2346 |
| chosen code, nominal / 30 samples | 7 / 4 to 13 | 7 / 4 to 12 | 8 / 4 to 13 |
| trimmed VOUT over both VIN ends, 0 and 85 C and 20 and 200 uA, nominal (V) | 1.1882 to 1.2006 | 1.1905 to 1.2027 | 1.1955 to 1.2069 |
| the same, 30 samples (V) | 1.1859 to 1.2097 | 1.1866 to 1.2092 | 1.1856 to 1.2065 |
| largest trimmed error, 30 samples (%) | 1.18 | 1.12 | 1.20 |
| step between adjacent codes, 30 samples (%) | 0.738 to 0.874 | 0.738 to 0.874 | 0.738 to 0.875 |

Reference and trim figures are from the same CI run (reference and trim benches, extracted core with the reference, the select block and the divider as schematic). Against the first mode, the second mode costs 0.54 uA of sleep ground current (2.08 against 1.54 uA at tt), adds the reference's start-up to the cold boot (154.7 against 139.6 us at ss_cold, 177.1 us on the worst of 30 samples), and lowers the active phase margin at ff_hot from 70.4 to 61.3 degrees. REFIN is then driven by the reference's follower, whose output resistance at 72 nA is about 0.5 MOhm by estimate, where the bench's VREF source is 10 kOhm, so REFIN moves with the pair's tail near the active crossover. With 100 pF from REFIN to ground added to the loop bench, the second mode's active margin at ff_hot, 85 C returns to 70.6 degrees (`signoff sim signoff/rufous_rail.toml loop --corner ff_hot --at refsel=1 --at temp=85` on a copy of the tree, extracted core); the design has no such capacitor.

- VREFI's noise, about 0.7 mV rms over 10 Hz to 100 kHz, reaches VOUT doubled. A domain that needs less must use the VREF pin.
- VREFI moves 3.0 to 3.7 mV over the VIN range, so the trimmed VOUT moves 6 to 7.4 mV from 1.62 to 1.98 V in the second mode, where the first mode moves 0.05 mV.
- REFSEL and TRIM are read continuously, not latched. Changing TRIM while VOUT is loaded moves VOUT by the tap steps at once. Raising REFSEL while VOUT is loaded fails: VOUT collapses and recovers only as after a cold boot. Set both before or with VIN.
- One sample of 30 (sample 17) leaves the untrimmed VREFI window of vrefi_window_mismatch at tt and ff_hot and needs code 12 or 13. Its trimmed VOUT is within 1.186 to 1.210 V like the rest. doc/reference_spread.md records the four attempts.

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

These runs gate nothing. They come from `make characterise` on commit 086ead4, on the extracted core at tt, ss_cold and ff_hot with REFSEL = 0, and doc/characterisation.md gives each figure with the command that made it.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| least load with 45 degrees, sleep | 5 uA (45.4 deg) | 5 uA (49.0 deg) | 10 uA (52.5 deg) |
| least load with 45 degrees, active | 50 uA (53.2 deg) | 50 uA (59.4 deg) | 50 uA (46.6 deg) |
| phase margin with no load, sleep / active (deg) | 15.7 / 4.7 | 16.9 / 5.7 | 14.2 / 4.0 |
| VOUT spread over twice each span, sleep 10 to 400 uA / active 0.1 to 10 mA (mV) | 2.84 / 4.13 | 2.76 / 4.22 | 3.11 / 4.38 |
| sleep load step 20 to 200 uA, 1 us edges: droop / overshoot (mV) | 134.4 / 108.3 | 126.2 / 102.9 | 142.0 / 113.8 |
| sleep load step: settling to 1% after the rise / fall (us) | 19.8 / 18.7 | 25.4 / 23.5 | 14.9 / 14.5 |
| line step 1.62 to 1.98 V, 1 us edges, sleep at 200 uA: peak (mV) | +332 / -325 | +337 / -332 | +322 / -315 |
| line step, active at 5 mA: peak (mV) | +267 / -294 | +286 / -311 | +240 / -268 |
| line step: settling to 1% after the fall, sleep / active (us) | 31.9 / 6.1 | 42.2 / 8.2 | 23.1 / 4.3 |
| cold boot, 1 ms VIN ramp: VOUT within 3% (us from the ramp's start) | 708 | 837 | 657 |
| cold boot, 1 ms VIN ramp: overshoot / lowest VOUT (mV) | 15.8 / -0.59 | 16.6 / -0.45 | 14.3 / -0.90 |

- Below its least stable load each range loses phase margin steadily, down to 14 to 17 degrees in sleep and 4 to 5.7 degrees in active with no load at all. VOUT does not run away (it rises 2 to 4 mV), but the active range without load is close to oscillation. The domain must draw at least the stated load in each range.
- A full sleep-span step in 1 us moves VOUT by 10 to 12%, outside the sleep window of plus or minus 4%, because the 16 to 27 kHz sleep loop leaves the 1 nF to carry the step. The domain must ramp its sleep load more slowly, or wake into the active range first.
- A 360 mV VIN edge in 1 us reaches VOUT almost whole, because Cc holds the pass gate to VOUT. VIN must be filtered ahead of the regulator if the domain can't take such an excursion.
- On a 1 ms VIN ramp the reference starts once VIN reaches 1.09 to 1.19 V, and VOUT is within 3% 63 to 145 us later, when VIN is 0.1 to 0.2 V above it, with under 17 mV of overshoot.

## Model

model/rufous_rail.sv is a real-number SystemVerilog model for the chip's top-level simulations, with the ports of rufous_rail (VIN, VOUT, VSS, VREF, RANGE, SENSE, REFSEL and TRIM3 to TRIM0). It is a two-pole loop with the Rz zero:

- the error amplifier is a transconductance gm1 into the gate node, slewing at its measured largest output current each way, with its output resistance ro1 and the gate-node capacitance Cgate;
- Cc and Rz in series run from the gate to VOUT;
- the pass device follows a curve whose gm and gds are power laws of its current between the measured points, and a square law above 5 mA, with its output conductance, a triode roll-off near dropout, and backward conduction when VOUT is above VIN;
- VOUT drives the divider, whose tap for each TRIM code is measured, and, through the routing resistance, the domain's capacitor (the 1 nF at the corner);
- the ground current follows the pass current between the range's two measured ends;
- a range change puts a measured charge on FB: one exponential with the peak and area that the transistors give with GATE and VOUT held.

Every parameter of a range moves with the pass current between the two ends of that range's load span, and RANGE switches all of them. The parameters come from the file named by the plusarg `+rufous_rail_params=FILE`, which the model bench writes at each corner from block runs of the transistors (benches/model/blocks.py), and a missing or unreadable key stops the run. The model reads the domain's current from its variable `load_current` (amperes), which a top-level run drives by hierarchical reference, and exposes `supply_current` and `ground_current`. It integrates by backward Euler at `step_ns` (10 ns unless set). Behaviour that a top-level run meets:

- **Power-up.** With VIN up at time 0 the loop starts at its operating point. Otherwise the gate is held at VIN until READY, which rises at the VIN where the transistors' READY rose in their 10 us boot and falls under 0.5 V, and VOUT follows the boot from there.
- **Second mode.** With REFSEL = 1 the reference is the measured VREFI. REF_OK rises the measured delay after READY (or after REFSEL rises, if later), and until then the gate is held the measured drop under VIN, as the select block's clamp holds it.
- **Dropout and VIN at 0.** When the pass device runs out of drive, the gate sits at the amplifier's measured swing and VOUT follows VIN less the pass device's drop. The domain's load falls like the bench sink's (tanh of VOUT over a knee fitted to the sink) and is zero at 0 V. With VIN at 0 the pass device and the divider drain VOUT to ground.
- **Limited gate.** When the gate reaches VIN or its floor, it is fixed there and VOUT and the domain's capacitor are solved again, so the charge on Cc is kept.
- **Unknown inputs.** While RANGE, REFSEL, a TRIM bit, VIN, VSS, VREF (in the first mode) or the load is X, Z or not a number, the model keeps its state and drives VOUT to not-a-number as a flag. Once the inputs are known again it resumes from the kept state.

The model bench (`signoff sim signoff/rufous_rail.toml model --corner C`) simulates the transistors, writes the parameters, runs the model's loop in Icarus with a small sine injected in series with its divider (tests/model/loop_tb.sv), and compares the model's unity-gain frequency with the transistor .ac at both ends of each span. It then runs the self-checking testbench tests/model/check_tb.sv, which compares the model with figures that the same bench measured on the transistors in its own runs (transistor_figures.txt), never with the model's parameter file. Its 38 checks cover regulation and ground current at both ends of each span and at a load inside each span that the model was not fitted to, the active load step's droop and rise, a full release from 5 mA to nothing, a range change each way (excursion and settling), RANGE unknown for 20 us and then known, a floating TRIM bit, VIN under dropout at 200 uA and at 5 mA, VIN falling to 0, and the cold boot from VIN at 0 in each mode. Each tolerance is stated with its reason in the testbench: 3 mV for VOUT (the sleep budget's VIN and temperature share is 5 mV), 5% for ground current, a quarter for the transients (the model has no mirror or FB pole), a third or 3 mV for the range excursion, 5 us for settling, 20 mV in dropout, a fifth for the boot time.

The model's figures from the same CI run, at both ends of each span:

| Corner | Point | Model UGF (kHz) | Transistor UGF (kHz) | Error (%) | Model PM (deg) |
|---|---|---|---|---|---|
| tt | sleep, 20 uA | 20.97 | 20.35 | 3.1 | 67.2 |
| tt | sleep, 200 uA | 22.95 | 22.00 | 4.3 | 87.0 |
| tt | active, 0.2 mA | 112.9 | 108.9 | 3.7 | 75.7 |
| tt | active, 5 mA | 117.9 | 112.2 | 5.1 | 89.2 |
| ss_cold | sleep, 20 uA | 16.15 | 15.68 | 3.0 | 71.2 |
| ss_cold | sleep, 200 uA | 17.29 | 16.59 | 4.3 | 88.0 |
| ss_cold | active, 0.2 mA | 85.65 | 83.62 | 2.4 | 79.0 |
| ss_cold | active, 5 mA | 87.80 | 84.99 | 3.3 | 89.4 |
| ff_hot | sleep, 20 uA | 27.90 | 27.05 | 3.1 | 63.0 |
| ff_hot | sleep, 200 uA | 31.70 | 30.06 | 5.5 | 86.1 |
| ff_hot | active, 0.2 mA | 152.4 | 144.3 | 5.6 | 71.1 |
| ff_hot | active, 5 mA | 163.2 | 152.0 | 7.4 | 88.9 |

The worst error is 7.4% (ff_hot, active, 5 mA), against the limit of 25% and the goal of 10%.

| Figure, model / transistors | tt | ss_cold | ff_hot |
|---|---|---|---|
| ground current, sleep at 20 uA (uA) | 1.542 / 1.542 | 1.286 / 1.286 | 2.020 / 2.020 |
| ground current inside the span, sleep / active (uA), a load not fitted | 1.735 / 1.739, 6.62 / 6.71 | 1.469 / 1.472, 5.64 / 5.70 | 2.223 / 2.226, 8.39 / 8.50 |
| active load step 0.2 to 5 mA, droop (mV) | 26.4 / 25.1 | 28.6 / 26.4 | 25.1 / 25.0 |
| rise on the step back (mV) | 31.0 / 29.2 | 35.0 / 32.2 | 27.9 / 26.9 |
| full release, 5 mA to nothing in 1 us, rise (mV) | 309 / 276 | 308 / 274 | 314 / 283 |
| range change to active / to sleep at 200 uA (mV) | 17.6 / 22.0, -4.8 / -6.6 | 14.1 / 17.2, -3.9 / -5.2 | 24.1 / 30.9, -6.8 / -9.4 |
| VOUT in dropout, VIN 1.2 V at 5 mA (V) | 1.051 / 1.067 | 0.951 / 0.969 | 1.114 / 1.123 |
| cold boot, VOUT within 3%, first / second mode (us) | 84.0 / 80.6, 99.2 / 98.6 | 141.6 / 135.3, 154.0 / 154.8 | 42.0 / 41.3, 65.6 / 62.0 |
| self-checking testbench, checks passed / failed | 38 / 0 | 38 / 0 | 38 / 0 |

In dropout the model keeps its regulating ground current, where the transistors' rises: 3.4 against 2.0 uA in sleep at tt and 27 against 17 uA in active at ff_hot. The model reads the range change 18 to 28% small, within the testbench's third. After this run the testbench reads a dropout point 5 us later at 10 ns steps, since settle's 100 ns steps left the pass current there up to 1% off: the model's dropout VOUT at ss_cold then reads 0.950 V, and its dropout ground current no longer reads -27 uA, which was that unsettled pass current (Icarus on the same run's parameter files).

The model has no pole at the mirror and none at FB, so it reads 2 to 8% high in unity-gain frequency. It leaves out noise, supply rejection beyond what the pass device's current law gives, the reference's drift with temperature and VIN (VREFI is the value at the corner), and the load steps of the sleep range, which no transistor figure of the bench measures. A chip-level run that relies on these should use the transistors.

