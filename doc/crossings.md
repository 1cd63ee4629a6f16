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

Note that 1.62 V is not the worst supply for every figure at this corner. A side run at both supply ends reads the phase margin lower at 1.98 V (63.3 degrees in sleep against 64.3 at 1.62 V, and 70.0 in active against 71.0), because the loop gain and crossover rise with VIN. Range deviation is also slightly higher there (26.0 mV against 25.3 mV), while load regulation and boot are worse at 1.62 V. Both supplies meet every row. The side run was made for each of the four benches with:

```
signoff sim characterisation/crossings.toml BENCH --corner ss_1v62_85c_passives_low --samples 0 --at vdd=1.62,1.98
```

Some rows carry their own conditions, which apply at every corner:

- sleep_vout runs at VIN 1.62 and 1.98 V and at 0 and 85 C whatever the corner's VIN and temperature. All four sf corners therefore give the same sleep_vout, and so do the four fs corners.
- sleep_pm and active_pm run at 0 and 85 C, so the corner's temperature never reaches the loop bench. The 0 C and 85 C corners of each skew and supply give the same loop figures.
- Load regulation, boot and range change run at the corner's own VIN and temperature.
- The reference bench measures VREFI at the corner's own VIN and temperature and again at VIN 1.62 and 1.98 V, 0 and 85 C, in the same run. The four points at the ends are the same at every corner of a skew.

## Running

`make crossings` runs the five benches below at each of the 12 corners, one run after another, with

```
signoff sim characterisation/crossings.toml BENCH --corner CORNER --samples 0
```

| Bench | Blocks | Rows |
|---|---|---|
| dc | error amplifier, divider, pass device | sleep_vout, sleep_load_regulation, active_load_regulation |
| loop | Miller network | sleep_pm, active_pm (also prints rz_gm and x_v) |
| boot | bias | reference_startup, cold_boot |
| range | range switch, Rz segment B | range_change_deviation, range_change_settling |
| reference | on-die reference, REFSEL = 1 | vrefi_window, vrefi_startup (also prints the reference's current and noise) |

Each run's output goes to build/crossings/BENCH.CORNER.log, and the target prints the row lines that signoff prints. Every run goes on to the end. A run that signoff ends with a non-zero status, which is a missed row or a run that failed, is named at the end and makes the target exit 1. The 60 runs took about 5 minutes on this machine, while other runs shared it.

Not run at the crossings:

- sleep_vout_mismatch, which `--samples 0` leaves out. It keeps its three corners in CI.
- The iq, function, loadstep and psrr benches. Ground current is specified at tt only.
- The model and trim command benches, which run at the three sign-off corners in CI.
- The second mode on the regulator's own benches (REFSEL = 1). The crossings run those benches with REFSEL = 0.

## Results

Every figure below is from the schematic, printed by `make crossings` on the circuits of commit 086ead4. The crossings configuration simulates the schematic, whose ldo_core has lost its estimated wire loads to the drawn layout. Each cell is the worst value of the row at that corner over the row's own points. All 60 runs completed, and no row was missed at any crossing.

### dc

| Corner | sleep_vout (V), lowest to highest | sleep_load_regulation (mV) | active_load_regulation (mV) |
|---|---|---|---|
| ss_1v62_0c | 1.2012 to 1.2035 | 1.74 | 2.70 |
| ff_1v62_85c_passives_low | 1.1999 to 1.2044 | 2.06 | 3.04 |
| ss_1v62_85c_passives_low | 1.2013 to 1.2037 | 1.97 | 3.03 |
| ff_1v98_0c_passives_high | 1.1990 to 1.2031 | 1.66 | 2.53 |
| sf_1v62_0c | 1.2012 to 1.2040 | 1.08 | 2.73 |
| sf_1v62_85c | 1.2012 to 1.2040 | 1.99 | 3.10 |
| sf_1v98_0c | 1.2012 to 1.2040 | 1.67 | 2.53 |
| sf_1v98_85c | 1.2012 to 1.2040 | 1.90 | 2.93 |
| fs_1v62_0c | 1.1931 to 1.2032 | 1.73 | 2.65 |
| fs_1v62_85c | 1.1931 to 1.2032 | 2.23 | 3.13 |
| fs_1v98_0c | 1.1931 to 1.2032 | 1.64 | 2.51 |
| fs_1v98_85c | 1.1931 to 1.2032 | 2.13 | 3.00 |

### loop

Phase margin is the lowest over both load ends and both temperatures. rz_gm is Rz times gm_pass over the same points, x_v is the lowest replica gate voltage and UGF the highest crossover.

| Corner | sleep_pm (deg) | active_pm (deg) | rz_gm | x_v (V) | UGF (kHz) |
|---|---|---|---|---|---|
| ss_1v62_0c | 67.7 | 74.7 | 1.19 to 2.19 | 0.245 | 118 |
| ff_1v62_85c_passives_low | 64.4 | 71.2 | 1.14 to 2.29 | 0.318 | 150 |
| ss_1v62_85c_passives_low | 64.3 | 71.0 | 1.19 to 2.16 | 0.245 | 151 |
| ff_1v98_0c_passives_high | 69.1 | 76.8 | 1.16 to 2.35 | 0.319 | 103 |
| sf_1v62_0c, sf_1v62_85c | 67.8 | 74.8 | 1.24 to 2.35 | 0.216 | 119 |
| sf_1v98_0c, sf_1v98_85c | 66.8 | 73.9 | 1.26 to 2.36 | 0.217 | 126 |
| fs_1v62_0c, fs_1v62_85c | 67.8 | 74.9 | 1.09 to 2.09 | 0.341 | 116 |
| fs_1v98_0c, fs_1v98_85c | 66.3 | 73.5 | 1.10 to 2.14 | 0.342 | 125 |

### boot

| Corner | cold_boot (us) | reference_startup (us) | lowest VOUT (mV) |
|---|---|---|---|
| ss_1v62_0c | 97.0 | 7.63 | -0.40 |
| ff_1v62_85c_passives_low | 47.9 | 6.50 | 0.00 |
| ss_1v62_85c_passives_low | 49.6 | 6.66 | -0.01 |
| ff_1v98_0c_passives_high | 84.7 | 6.27 | 0.00 |
| sf_1v62_0c | 101.2 | 7.92 | -0.53 |
| sf_1v62_85c | 65.3 | 6.87 | 0.00 |
| sf_1v98_0c | 75.6 | 6.59 | 0.00 |
| sf_1v98_85c | 48.2 | 5.76 | 0.00 |
| fs_1v62_0c | 89.4 | 7.25 | 0.00 |
| fs_1v62_85c | 59.1 | 6.33 | -0.01 |
| fs_1v98_0c | 66.3 | 6.08 | 0.00 |
| fs_1v98_85c | 39.3 | 5.28 | -0.01 |

### range

| Corner | range_change_deviation (mV) | range_change_settling (us) |
|---|---|---|
| ss_1v62_0c | 18.0 | 2.26 |
| ff_1v62_85c_passives_low | 27.0 | 2.38 |
| ss_1v62_85c_passives_low | 25.3 | 2.32 |
| ff_1v98_0c_passives_high | 16.8 | 2.50 |
| sf_1v62_0c | 18.6 | 2.30 |
| sf_1v62_85c | 22.5 | 2.70 |
| sf_1v98_0c | 19.5 | 2.28 |
| sf_1v98_85c | 23.3 | 2.65 |
| fs_1v62_0c | 17.9 | 2.29 |
| fs_1v62_85c | 26.4 | 2.64 |
| fs_1v98_0c | 18.6 | 2.26 |
| fs_1v98_85c | 27.0 | 2.61 |

### reference

VREFI is the lowest and highest over the corner's own point and the four VIN and temperature ends. The current is the reference's and the mux's at the corner's own VIN and temperature, and the noise is integrated over 10 Hz to 100 kHz.

| Corner | vrefi_window (V) | vrefi_startup (us) | Current (uA) | Noise (uV rms) |
|---|---|---|---|---|
| ss_1v62_0c | 0.5986 to 0.6037 | 22.9 | 0.531 | 645 |
| ff_1v62_85c_passives_low | 0.5969 to 0.6024 | 16.9 | 0.629 | 712 |
| ss_1v62_85c_passives_low | 0.5977 to 0.6032 | 12.8 | 0.648 | 686 |
| ff_1v98_0c_passives_high | 0.5985 to 0.6036 | 27.3 | 0.462 | 705 |
| sf_1v62_0c | 0.5919 to 0.6019 | 24.2 | 0.508 | 679 |
| sf_1v62_85c | 0.5919 to 0.6019 | 21.3 | 0.532 | 776 |
| sf_1v98_0c | 0.5919 to 0.6019 | 24.6 | 0.523 | 737 |
| sf_1v98_85c | 0.5919 to 0.6019 | 21.7 | 0.544 | 777 |
| fs_1v62_0c | 0.5999 to 0.6042 | 21.7 | 0.533 | 640 |
| fs_1v62_85c | 0.5999 to 0.6042 | 20.3 | 0.567 | 705 |
| fs_1v98_0c | 0.5999 to 0.6042 | 22.3 | 0.547 | 638 |
| fs_1v98_85c | 0.5999 to 0.6042 | 20.6 | 0.588 | 700 |

### Worst case over the crossings

| Row | Limit | Worst | Where |
|---|---|---|---|
| sleep_vout | 1.152 to 1.248 V | 1.2044 V (lowest 1.1931 V) | ff_1v62_85c_passives_low (lowest: fs at 85 C, 1.62 V) |
| sleep_load_regulation | 15 mV | 2.23 mV | fs_1v62_85c |
| active_load_regulation | 15 mV | 3.13 mV | fs_1v62_85c |
| sleep_pm | 45 deg | 64.3 deg | ss_1v62_85c_passives_low at 85 C, 20 uA |
| active_pm | 45 deg | 71.0 deg | ss_1v62_85c_passives_low at 85 C, 0.2 mA |
| cold_boot | 200 us | 101.2 us | sf_1v62_0c |
| reference_startup | 200 us | 7.92 us | sf_1v62_0c |
| range_change_deviation | 60 mV | 27.0 mV | ff_1v62_85c_passives_low and fs_1v98_85c |
| range_change_settling | 50 us | 2.70 us | sf_1v62_85c |
| vrefi_window (project row) | 0.5748 to 0.6287 V | 0.5919 V | sf at 0 or 85 C, 1.62 or 1.98 V |
| vrefi_startup (project row) | 40 us | 27.3 us | ff_1v98_0c_passives_high |
| reference current (printed) | 0.6 uA at tt | 0.648 uA | ss_1v62_85c_passives_low (low res_high_po, hot) |

## Findings

No row is missed at any crossing. Three printed figures leave the range seen at the sign-off corners, and none of them is read by a specification row:

- rz_gm falls to 1.09 at fs_1v62 and 1.10 at fs_1v98, both at 85 C in active at 0.2 mA. At ff_1v62_85c_passives_low it is 1.14 at the same point. The window in Rufous-rail architecture (First-cut operating points) is 1.2 to 2.5. Rz still exceeds 1/gm_pass, so the zero stays in the left half plane, and the lowest active phase margin at these corners is 71.2 to 74.9 degrees.
- x_v is lowest at sf, 0 C, in active at 5 mA (0.216 V at 1.62 V and 0.217 V at 1.98 V), against 0.24 V at ss_cold. The replica mirror stays saturated there: at sf_1v62_0c, 0 C, 5 mA the output device Mn2 had 0.216 V across it against a Vdsat of 0.104 V and carried 4.7 uA in an earlier run of the same replica circuit (the loop deck with the device's operating point printed, `signoff sim characterisation/crossings.toml loop --corner sf_1v62_0c --samples 0`, schematic).
- The boot bench's lowest VOUT reaches -0.53 mV at sf_1v62_0c, a little beyond the -0.40 mV at ss_1v62_0c and the -0.30 mV of the schematic at ss_cold.

The reference meets its rows at every crossing. Its lowest VREFI (0.5919 V at sf) and its slowest start-up (27.3 us at ff_1v98_0c_passives_high) stay inside the window and the 40 us of the sign-off rows. Its current reaches 0.648 uA with low res_high_po at 85 C, over the 0.6 uA that the project row holds at tt alone, because the branch currents scale with 1/R.

Four rows are worse at a sign-off corner than at any crossing. On the schematic they read:

| Row | Sign-off corner | Worst over the crossings |
|---|---|---|
| sleep_pm | 63.2 deg at ff_hot, 85 C, 20 uA | 64.3 deg |
| active_pm | 70.0 deg at ff_hot, 85 C, 0.2 mA | 71.0 deg |
| cold_boot | 120.1 us at ss_cold | 101.2 us |
| range_change_deviation | 27.9 mV at ff_hot | 27.0 mV |

The schematic figures at the sign-off corners come from `signoff sim signoff/rufous_rail.toml BENCH --corner CORNER --schematic --samples 0` with the loop, boot and range benches, on the same circuits.
