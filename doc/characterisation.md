# Characterisation

These runs cover what the datasheet states beyond the specification's rows: how light a load each range can carry, VOUT over a wider load span, a sleep load step, a line step over the whole VIN range and a cold boot on a slow VIN ramp. Every figure here is from the extracted core (ldo_core extracted by Magic, capacitance only) with ldo_pass, ldo_divider, ldo_reference and ldo_select as schematic and REFSEL = 0, the whole regulator driven and loaded through the bench fixture as in the sign-off benches.

The configuration is characterisation/datasheet.toml. It includes the locked limits unchanged, which give it the three sign-off corners, and lists ldo_core with its layout exactly as signoff/rufous_rail.toml does, so that the extracted core is simulated. No row reads its benches, so each runs at its corner's own VIN and temperature.

| Corner | Process | VIN (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal |
| ss_cold | ss | 1.62 | 0 | high |
| ff_hot | ff | 1.98 | 85 | low |

## Running

`make characterise` runs each bench below at the three corners, three runs at a time, with

```
signoff sim characterisation/datasheet.toml BENCH --corner CORNER -j 1 --out build/characterise/BENCH.CORNER
```

The output of each run goes to build/characterise/BENCH.CORNER.log and its deck, ngspice log, data files and figures (post.log) to build/characterise/BENCH.CORNER/. The target prints every run's figures at the end and fails if any run fails. Every figure below is from one `make characterise` run on commit 086ead4. They are printed by characterisation/measure.py, which reuses the sign-off benches' measurements.

| Bench | Deck | Analysis |
|---|---|---|
| lightload | characterisation/lightload.sp | operating point and .ac with the loop broken between VOUT and the divider, as in the loop bench, at seven loads under each span |
| voutload | characterisation/voutload.sp | one operating point per load, twelve log-spaced loads in each range |
| sleepstep | characterisation/sleepstep.sp | transient, sleep, 20 to 200 uA at 50 us and back at 300 us, 1 us edges |
| linestep | characterisation/linestep.sp | transient, VIN 1.62 to 1.98 V at 50 us and back at 250 us, 1 us edges, sleep at 200 uA and active at 5 mA |
| slowboot | characterisation/slowboot.sp | transient, VIN from 0 to the corner's VIN in 1 ms, sleep, 20 uA |

Loads are given as the bench current that sets the fixture's sink, and the sink draws exactly that current because its mirror's reference copy sits at the sink's drain voltage.

## Least stable load

Phase margin (deg) and crossover (kHz) at each load.

### Sleep range

| Load | tt | ss_cold | ff_hot | Rz x gm_pass at tt |
|---|---|---|---|---|
| 20 uA | 68.3, 20.3 | 72.3, 15.7 | 64.0, 27.0 | 1.31 |
| 10 uA | 56.8, 18.3 | 61.0, 14.3 | 52.5, 23.8 | 1.09 |
| 5 uA | 45.4, 15.5 | 49.0, 12.3 | 41.6, 19.9 | 0.86 |
| 2 uA | 33.3, 12.0 | 35.9, 9.5 | 30.0, 15.0 | 0.57 |
| 1 uA | 26.7, 9.8 | 28.8, 7.9 | 23.9, 12.2 | 0.41 |
| 0.5 uA | 22.2, 8.3 | 24.0, 6.7 | 19.8, 10.3 | 0.30 |
| 0 (sink off) | 15.7, 6.2 | 16.9, 4.9 | 14.2, 7.7 | 0.17 |

### Active range

| Load | tt | ss_cold | ff_hot | Rz x gm_pass at tt |
|---|---|---|---|---|
| 200 uA | 76.3, 108.9 | 80.5, 83.6 | 70.4, 144.2 | 1.41 |
| 100 uA | 66.1, 102.3 | 71.8, 80.0 | 59.0, 132.0 | 1.24 |
| 50 uA | 53.2, 89.3 | 59.4, 71.8 | 46.6, 112.8 | 1.11 |
| 20 uA | 37.4, 67.2 | 42.2, 55.1 | 32.8, 84.4 | 0.96 |
| 10 uA | 28.3, 52.2 | 31.9, 42.7 | 24.9, 65.6 | 0.84 |
| 5 uA | 21.5, 40.2 | 24.0, 32.7 | 18.8, 50.4 | 0.70 |
| 0 (sink off) | 4.7, 14.2 | 5.7, 11.3 | 4.0, 17.6 | 0.17 |

The sleep range keeps 45 degrees down to 10 uA at every corner, with 52.5 degrees at ff_hot. At tt and ss_cold it keeps it down to 5 uA (with 0.4 degrees to spare at tt), while ff_hot reads 41.6 degrees there. The active range keeps 45 degrees down to 50 uA at every corner, with 46.6 degrees at ff_hot, and misses at 20 uA at every corner. These are the least loads that the datasheet states (least_stable_load_ua_sleep and least_stable_load_ua_active of the lightload bench, which read 5, 5 and 10 uA in sleep and 50 uA in active at tt, ss_cold and ff_hot).

Below them the phase margin falls steadily with load, to 14 to 17 degrees in sleep and 4.0 to 5.7 degrees in active with no load at all. The margin stays positive at every load, but the active range without load is close to oscillation. VOUT does not run away, because the pass device can still be throttled. It rises only 2.3 mV in sleep and 3.9 mV in active from the span's minimum to no load at tt (1.2035 to 1.2058 V and 1.2029 to 1.2068 V), and by 2.5 mV and 4.1 to 4.2 mV at the other corners. The margin is lost in the loop instead. Rz x gm_pass falls under 1 at about the load where 45 degrees is lost, so Rz no longer exceeds 1/gm of the pass device and the Miller zero moves into the right half plane, while the output pole gm_pass / CL falls with the load.

The zero load leaves the bench current at 0, so the fixture's mirror and sink are off. The operating point converges at every corner with the reference running (rsrc is checked at every load), and the sink then draws 19 pA at tt, 3.4 pA at ss_cold and 0.12 nA at ff_hot. VOUT carries only the divider and the replica diode.

## VOUT against load

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sleep VOUT at 10 uA (V) | 1.2040 | 1.2036 | 1.2028 |
| sleep VOUT at 400 uA (V) | 1.2011 | 1.2008 | 1.1997 |
| sleep spread, 10 to 400 uA (mV) | 2.84 | 2.76 | 3.11 |
| active VOUT at 0.1 mA (V) | 1.2034 | 1.2030 | 1.2037 |
| active VOUT at 10 mA (V) | 1.1993 | 1.1988 | 1.1993 |
| active spread, 0.1 to 10 mA (mV) | 4.13 | 4.22 | 4.38 |

VOUT falls smoothly with load and stays within 5 mV over twice each span's width, inside the sleep_vout window and the load regulation rows' 15 mV. Each point is its own operating point, and the bench fails if the reference is off at any of them. The curves are doc/img/vout_load.png.

## Sleep load step

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| droop, 20 to 200 uA (mV) | 134.4 | 126.2 | 142.0 |
| overshoot, 200 to 20 uA (mV) | 108.3 | 102.9 | 113.8 |
| settling to 1% after the rise (us) | 19.8 | 25.4 | 14.9 |
| settling to 1% after the fall (us) | 18.7 | 23.5 | 14.5 |

A full sleep-span step in 1 us moves VOUT by 10 to 12%, far outside the ±4% of sleep_vout, and the droop is larger than the 25 to 27 mV of the active step from 0.2 to 5 mA in 50 us (active_load_step, `make datasheet`). The sleep loop crosses at 16 to 27 kHz, so the 1 nF carries most of the step until the loop responds. No row of the specification bounds a sleep load step. We record it as a limit of the sleep range for the domain, since a full-span step this fast moves VOUT by more than 10%.

## Line step

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sleep, 200 uA, peak after VIN rises (mV) | +332.0 | +337.5 | +322.2 |
| sleep, settling to 1% after the rise (us) | 29.2 | 38.2 | 20.8 |
| sleep, peak after VIN falls (mV) | -325.3 | -331.5 | -315.4 |
| sleep, settling to 1% after the fall (us) | 31.9 | 42.2 | 23.1 |
| active, 5 mA, peak after VIN rises (mV) | +267.1 | +285.8 | +239.6 |
| active, settling to 1% after the rise (us) | 5.7 | 7.5 | 4.1 |
| active, peak after VIN falls (mV) | -293.9 | -310.8 | -267.9 |
| active, settling to 1% after the fall (us) | 6.1 | 8.2 | 4.3 |

A 360 mV VIN edge in 1 us reaches VOUT almost whole. VOUT goes to 1.54 V in sleep at tt and down to 0.88 V on the way back. This is the mechanism of doc/supply_rejection.md in the time domain. The pass gate is held to VOUT by Cc and does not follow VIN within the edge, so the step appears as Vsg of the pass device. When VIN rises the pass device charges the 1 nF, and when it falls the pass current drops and the load discharges the 1 nF until the amplifier pulls the gate down. Recovery is set by the loop, about 30 us in sleep and 6 us in active at tt. No row of the specification bounds a line step, and the figures are recorded as measured. A VIN this fast must be filtered ahead of the regulator if the domain cannot take such an excursion.

## Cold boot with a 1 ms VIN ramp

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| reference out of its zero-current state (us) | 605.2 | 692.4 | 594.0 |
| VOUT within 3% of its final value (us) | 708.3 | 837.0 | 657.3 |
| VIN when VOUT is within 3% (V) | 1.27 | 1.36 | 1.30 |
| overshoot over the final VOUT (mV) | 15.8 | 16.6 | 14.3 |
| lowest VOUT (mV) | -0.59 | -0.45 | -0.90 |
| final VOUT (V) | 1.2035 | 1.2031 | 1.2023 |

Times are from the start of the ramp. The reference starts once VIN reaches 1.09 V at tt (1.12 V at ss_cold, 1.19 V at ff_hot), and VOUT is within 3% 63 to 145 us later, when VIN is 0.1 to 0.2 V above VOUT. The overshoot stays under 17 mV, and VOUT never goes more than 1 mV below ground.

## Datasheet curves

`make datasheet` runs the loop, boot, range, loadstep and psrr benches of signoff/rufous_rail.toml and the voutload bench above at the three corners, each with

```
signoff sim CONFIG BENCH --corner CORNER -j 1 --out build/characterise/datasheet/BENCH.CORNER
```

and then draws the curves with doc/img/plots.py. It installs matplotlib into build/venv on first use. The script fails if any data file it needs is missing or garbled, so no curve is drawn from a partial set. The 18 runs and the curves took about 33 minutes on this machine, three runs at a time, on commit 086ead4. Every curve is from the extracted core. That run's loop data at tt, 0 C held a false operating point of the bench load at 200 uA in sleep (doc/failures.md), and the figure showed it as the tt panel of least margin. After the bench load's clamp (commit 77348d4) the three loop runs were made again with the same command and the curves redrawn, and the tt panel is now tt at 85 C. The other 15 runs were not repeated: the CI run of 77348d4 gives the same figures as before the clamp, to the four digits of its table, for every row of the boot, range, loadstep and psrr benches, and the voutload data holds the current that the sink drew at each point.

| Curve | Run | Content |
|---|---|---|
| doc/img/vout_load.png | voutload | VOUT against load current in each range, three corners |
| doc/img/loop_gain.png | loop | loop gain and phase at both ends of each span, at tt and at the corner of least phase margin (tt and ff_hot at 85 C, the loop rows' temperature of least margin) |
| doc/img/cold_boot.png | boot | VOUT after a 10 us VIN ramp, three corners |
| doc/img/range_change.png | range | VOUT at both range changes at 200 uA, three corners |
| doc/img/load_step.png | loadstep | VOUT through the active load step, three corners |
| doc/img/psrr.png | psrr | rejection from VIN to VOUT at 0.2 and 5 mA, three corners |

![VOUT against load](img/vout_load.png)

![Loop gain](img/loop_gain.png)
