# Corner crossings

Rufous-rail is signed off at tt, ss_cold and ff_hot. In those corners process, VIN, temperature and the passives move together, so slow transistors always meet a low supply, cold and high res_high_po and MIM values, and fast transistors the opposite. A block can fail where these pull against each other instead. Before the corners count as closed, we run each block's shortest testbench once at the crossings that the specification's ranges allow.

These runs are kept out of CI, because CI runs every configuration in signoff/. The crossings are defined in characterisation/crossings.toml. It includes the locked limits unchanged (every row and the three sign-off corners) and the same library and bench entries as signoff/rufous_rail.toml for the four benches used here.

## Corners

| Corner | Process | VIN (V) | Temperature (C) | res, cap | Crossing |
|---|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 | 0 | nominal | slow and cold |
| ff_1v62_85c_passives_low | ff | 1.62 | 85 | low | fast and hot at low supply |
| ss_1v62_85c_passives_low | ss | 1.62 | 85 | low | passives against transistors |
| ff_1v98_0c_passives_high | ff | 1.98 | 0 | high | passives against transistors |
| sf_1v62_0c, sf_1v62_85c, sf_1v98_0c, sf_1v98_85c | sf | 1.62, 1.98 | 0, 85 | nominal | skew at both VIN and temperature ends |
| fs_1v62_0c, fs_1v62_85c, fs_1v98_0c, fs_1v98_85c | fs | 1.62, 1.98 | 0, 85 | nominal | skew at both VIN and temperature ends |

Slow transistors with low passives are the hard case for stability. Low res_high_po raises the beta-multiplier current and with it the amplifier gm, and low MIM shrinks Cc, so the crossover moves out (150 kHz here against 116 kHz at ss_1v62_0c). We placed this corner at 1.62 V, where the pass device and the amplifier output have the least headroom, and at 85 C, where each crossing has its lowest phase margin. It does give the lowest phase margin of the crossings, though in sleep only by 0.05 degrees over ff_1v62_85c_passives_low.

Note that 1.62 V is not the worst supply for every figure at this corner. A side run at both supply ends reads the phase margin about 1 degree lower at 1.98 V (63.2 degrees in sleep, 69.1 in active), because the loop gain and crossover rise with VIN. Range deviation is also slightly higher there (27.9 mV against 26.6 mV), while load regulation and boot are worse at 1.62 V. Both supplies meet every row. The side run was made for each of the four benches with:

```
signoff sim characterisation/crossings.toml BENCH --corner ss_1v62_85c_passives_low --samples 0 --at vdd=1.62,1.98
```

Some rows carry their own conditions, which apply at every corner:

- sleep_vout runs at VIN 1.62 and 1.98 V and at 0 and 85 C whatever the corner's VIN and temperature. All four sf corners therefore give the same sleep_vout, and so do the four fs corners.
- sleep_pm and active_pm run at 0 and 85 C, so the corner's temperature never reaches the loop bench. The 0 C and 85 C corners of each skew and supply give the same loop figures.
- Load regulation, boot and range change run at the corner's own VIN and temperature.

## Running

`make crossings` runs the four benches below at each of the 12 corners, one run after another, with

```
signoff sim characterisation/crossings.toml BENCH --corner CORNER --samples 0
```

| Bench | Blocks | Rows |
|---|---|---|
| dc | error amplifier, divider, pass device | sleep_vout, sleep_load_regulation, active_load_regulation |
| loop | Miller network | sleep_pm, active_pm (also prints rz_gm and x_v) |
| boot | bias | reference_startup, cold_boot |
| range | range switch, Rz segment B | range_change_deviation, range_change_settling |

Each run's output goes to build/crossings/BENCH.CORNER.log, and the target prints the row lines that signoff prints. Every run goes on to the end. A run that signoff ends with a non-zero status, which is a missed row or a run that failed, is named at the end and makes the target exit 1. The 48 runs took 62 s on this machine.

Not run at the crossings:

- sleep_vout_mismatch, which `--samples 0` leaves out. It keeps its three corners in CI.
- The iq, function, loadstep and psrr benches. Ground current is specified at tt only.
- model_ugf, whose bench is not built yet.

## Results

Every figure below is from the schematic, printed by `make crossings` on the circuits of commit b8560bb with the corrected bench fixture, whose sink draws the bench current exactly. The crossings configuration simulates the schematic, whose ldo_core has lost its estimated wire loads to the drawn layout. Each cell is the worst value of the row at that corner over the row's own points. All 48 runs completed, and no row was missed at any crossing.

### dc

| Corner | sleep_vout (V), lowest to highest | sleep_load_regulation (mV) | active_load_regulation (mV) |
|---|---|---|---|
| ss_1v62_0c | 1.2014 to 1.2037 | 1.74 | 2.70 |
| ff_1v62_85c_passives_low | 1.2012 to 1.2036 | 2.03 | 3.03 |
| ss_1v62_85c_passives_low | 1.2015 to 1.2039 | 1.97 | 3.03 |
| ff_1v98_0c_passives_high | 1.2006 to 1.2033 | 1.66 | 2.53 |
| sf_1v62_0c | 1.2013 to 1.2037 | 1.77 | 2.73 |
| sf_1v62_85c | 1.2013 to 1.2037 | 1.99 | 3.10 |
| sf_1v98_0c | 1.2013 to 1.2037 | 1.66 | 2.53 |
| sf_1v98_85c | 1.2013 to 1.2037 | 1.90 | 2.93 |
| fs_1v62_0c | 1.1977 to 1.2034 | 1.73 | 2.65 |
| fs_1v62_85c | 1.1977 to 1.2034 | 2.12 | 3.10 |
| fs_1v98_0c | 1.1977 to 1.2034 | 1.64 | 2.51 |
| fs_1v98_85c | 1.1977 to 1.2034 | 2.03 | 2.97 |

### loop

Phase margin is the lowest over both load ends and both temperatures. rz_gm is Rz times gm_pass over the same points, x_v is the lowest replica gate voltage and UGF the highest crossover.

| Corner | sleep_pm (deg) | active_pm (deg) | rz_gm | x_v (V) | UGF (kHz) |
|---|---|---|---|---|---|
| ss_1v62_0c | 67.5 | 73.6 | 1.19 to 2.18 | 0.245 | 116 |
| ff_1v62_85c_passives_low | 64.2 | 70.1 | 1.14 to 2.28 | 0.318 | 149 |
| ss_1v62_85c_passives_low | 64.2 | 70.0 | 1.19 to 2.17 | 0.245 | 150 |
| ff_1v98_0c_passives_high | 68.8 | 75.5 | 1.16 to 2.35 | 0.319 | 100 |
| sf_1v62_0c, sf_1v62_85c | 67.5 | 73.6 | 1.24 to 2.35 | 0.216 | 117 |
| sf_1v98_0c, sf_1v98_85c | 66.5 | 72.7 | 1.26 to 2.36 | 0.217 | 124 |
| fs_1v62_0c, fs_1v62_85c | 67.5 | 73.8 | 1.09 to 2.09 | 0.342 | 114 |
| fs_1v98_0c, fs_1v98_85c | 66.1 | 72.6 | 1.10 to 2.14 | 0.343 | 124 |

### boot

| Corner | cold_boot (us) | reference_startup (us) | lowest VOUT (mV) |
|---|---|---|---|
| ss_1v62_0c | 98.7 | 7.72 | -0.47 |
| ff_1v62_85c_passives_low | 48.1 | 6.51 | 0.02 |
| ss_1v62_85c_passives_low | 49.4 | 6.66 | 0.01 |
| ff_1v98_0c_passives_high | 84.9 | 6.25 | 0.01 |
| sf_1v62_0c | 102.3 | 7.94 | -0.55 |
| sf_1v62_85c | 67.1 | 6.94 | 0.02 |
| sf_1v98_0c | 77.4 | 6.58 | 0.01 |
| sf_1v98_85c | 47.6 | 5.79 | 0.02 |
| fs_1v62_0c | 91.2 | 7.30 | 0.00 |
| fs_1v62_85c | 58.9 | 6.34 | 0.01 |
| fs_1v98_0c | 65.9 | 6.04 | 0.00 |
| fs_1v98_85c | 39.7 | 5.31 | 0.01 |

### range

| Corner | range_change_deviation (mV) | range_change_settling (us) |
|---|---|---|
| ss_1v62_0c | 19.2 | 2.14 |
| ff_1v62_85c_passives_low | 28.0 | 2.23 |
| ss_1v62_85c_passives_low | 26.6 | 2.15 |
| ff_1v98_0c_passives_high | 18.4 | 2.47 |
| sf_1v62_0c | 20.1 | 2.21 |
| sf_1v62_85c | 24.0 | 2.56 |
| sf_1v98_0c | 21.2 | 2.21 |
| sf_1v98_85c | 25.2 | 2.54 |
| fs_1v62_0c | 19.0 | 2.18 |
| fs_1v62_85c | 25.2 | 2.52 |
| fs_1v98_0c | 20.2 | 2.19 |
| fs_1v98_85c | 26.5 | 2.51 |

### Worst case over the crossings

| Row | Specification's limit | Worst | Where |
|---|---|---|---|
| sleep_vout | 1.152 to 1.248 V | 1.2039 V (lowest 1.1977 V) | ss_1v62_85c_passives_low at 85 C, 1.62 V (lowest: fs at 85 C, 1.62 V) |
| sleep_load_regulation | 15 mV | 2.12 mV | fs_1v62_85c |
| active_load_regulation | 15 mV | 3.10 mV | fs_1v62_85c |
| sleep_pm | 45 deg | 64.2 deg | ss_1v62_85c_passives_low at 85 C, 20 uA |
| active_pm | 45 deg | 70.0 deg | ss_1v62_85c_passives_low at 85 C, 0.2 mA |
| cold_boot | 200 us | 102.3 us | sf_1v62_0c |
| reference_startup | 200 us | 7.94 us | sf_1v62_0c |
| range_change_deviation | 60 mV | 28.0 mV | ff_1v62_85c_passives_low |
| range_change_settling | 50 us | 2.56 us | sf_1v62_85c |

## Findings

No row is missed at any crossing. Three printed figures leave the range seen at the sign-off corners, and none of them is read by a specification row:

- rz_gm falls to 1.09 at fs_1v62 and 1.10 at fs_1v98, both at 85 C in active at 0.2 mA. At ff_1v62_85c_passives_low it is 1.14 at the same point. At the three sign-off corners the schematic gives 1.15 at its lowest and the extracted core 1.19, both at ff_hot, 85 C, active, 0.2 mA, and the window in Rufous-rail architecture (First-cut operating points) is 1.2 to 2.5. Rz still exceeds 1/gm_pass, so the zero stays in the left half plane, and the phase margin at these points is 70.1 to 73.8 degrees.
- x_v is lowest at sf, 0 C, in active at 5 mA (0.216 V at 1.62 V and 0.217 V at 1.98 V), against 0.24 V at ss_cold. The replica mirror stays saturated there: at sf_1v62_0c, 0 C, 5 mA the output device Mn2 has 0.216 V across it against a Vdsat of 0.104 V and carries 4.7 uA (the loop deck with the device's operating point printed, run once with `signoff sim characterisation/crossings.toml loop --corner sf_1v62_0c --samples 0`, schematic).
- The boot bench's lowest VOUT reaches -0.55 mV at sf_1v62_0c and -0.47 mV at ss_1v62_0c, a little beyond the -0.40 mV of the schematic at ss_cold. The extracted core reads -0.51 mV at ss_cold.

Four rows are worse at a sign-off corner than at any crossing. On the schematic they read:

| Row | Sign-off corner | Worst over the crossings |
|---|---|---|
| sleep_pm | 63.0 deg at ff_hot, 85 C, 20 uA | 64.2 deg |
| active_pm | 69.0 deg at ff_hot, 85 C, 0.2 mA | 70.0 deg |
| cold_boot | 122.7 us at ss_cold | 102.3 us |
| range_change_deviation | 29.5 mV at ff_hot | 28.0 mV |

The load point of each loop figure above was read from the per-point output of the same benches, run again into build/crossings/points/ with `signoff sim characterisation/crossings.toml loop --corner CORNER --samples 0 --out build/crossings/points/loop.CORNER`. The schematic figures at the sign-off corners come from the same command with the loop, boot, dc and range benches at tt, ss_cold and ff_hot, and the extracted ones from `make datasheet`.
