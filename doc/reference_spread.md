# Spread of the on-die reference

The trim reaches -6.08% to +6.01% of VOUT, so the project row vrefi_window_mismatch holds the untrimmed VREFI of every mismatch sample within -4.2% and +4.8% of 0.6 V (0.5748 to 0.6287 V). That keeps a quarter of the trim range in reserve for the regulator's own offset. The row reads VREFI from the trim bench, at the trim point and at VIN 1.62 and 1.98 V, 0 and 85 C, on 30 samples at each of tt, ss_cold and ff_hot, with the core extracted.

As built, one sample of the 30 leaves the window, at two corners. Sample 17 reads 0.5736 V at tt and 0.5723 V at ff_hot at the VIN and temperature ends, 1.1 and 2.5 mV under the limit, and 0.5749 V at ss_cold, just inside it. Its trimmed VOUT is still within the sleep window, and the worst trimmed VOUT over all 90 samples is 1.1856 V (ff_hot, sample 30). The sigma of VREFI at the trim point is 1.48% at each corner. These figures are from the trim bench of the CI run of `signoff run signoff/rufous_rail.toml` on commit 77348d4 (extracted core, reference as schematic).

## Where the spread comes from

VREFI = R3 (dVbe / R1 + Vbe / R2). The amplifier's offset enters through dVbe and reaches VREFI multiplied by R3 / R1 (5.75). The output mirror's mismatch to the branch mirrors enters directly. The PNPs' mismatch and the follower's offset add to both. The resistors are long strings of res_high_po, so their ratios contribute little.

## Attempts

Each attempt is judged with the trim bench on the extracted core, 30 samples, unless it says otherwise. The start-up column is the row vrefi_startup_mismatch (VREFI within 1% in 40 us at ss_cold, 30 samples, from the boot bench with REFSEL = 1).

| # | What changed | Lowest VREFI over the samples | Sigma of VREFI | VREFI start-up, worst sample at ss_cold |
|---|---|---|---|---|
| 1 | plain W 10, L 10 pfet_01v8 mirrors and a W 20, L 4 lvt pair | +5.5% on one sample (schematic core, reference bench) | 2.0% (schematic core) | not run |
| 2 | 750 kOhm of res_high_po under each mirror source and a W 40, L 4 pair (160 um2), as built | 0.5723 V at ff_hot, sample 17 (CI run of 77348d4) | 1.48% (CI run of 77348d4) | 29.8 us (CI run of 77348d4) |
| 3 | as 2, with the lvt pair and the follower's pair twice as wide (W 80 and W 40) | 0.5763 V at ff_hot, sample 17 | 1.3% | 43.2 us |
| 4 | as 3, with a fourth tail copy (96 nA) to speed the amplifier | not run | not run | 49.2 us |

Attempt 3 brings every sample into the window, but the wider pairs load the amplifier's nodes and the start-up at ss_cold grows from 29.8 to 43.2 us on the samples (39.9 us nominal), which misses vrefi_startup_mismatch. Attempt 4 makes it slower still, because the faster loop rings longer before it settles within 1%. The second mode boots in series and the start-up limit protects the specification's cold boot, so the design stays at attempt 2 and vrefi_window_mismatch is listed in signoff/pending with its figure.

The runs of attempts 3 and 4 were made on copies of the tree with `signoff sim signoff/rufous_rail.toml trim --corner C --samples 30` and `signoff sim signoff/rufous_rail.toml boot --corner ss_cold --samples 30 --at refsel=1`.
