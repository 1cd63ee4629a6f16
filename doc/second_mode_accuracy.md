# Trimmed accuracy

## Output trim

The divider is a string of 2 x 1.2 MOhm of res_high_po with sixteen taps around its middle. Each half holds nine coarse units (w 0.35, l 127, 124.5 kOhm) and eight fine units (w 0.35, l 9, 9.72 kOhm), so tap T8 sits at exactly half of SENSE whatever the sheet resistance. A tree of NMOS switches, one level for each TRIM bit, puts the selected tap on FB. No switch carries string current, so the switches' resistance never enters the ratio. The lead capacitor (0.66 pF of cap_mim_m3_1) sits on FB, after the tree.

A higher code taps lower on the string and raises VOUT. Code 1000 gives VOUT = 2 VREF as before.

| Code | VOUT against code 1000 |
|---|---|
| 0000 | -6.08% |
| 0111 | -0.80% |
| 1001 | +0.82% |
| 1111 | +6.01% |

These are predicted from the simulated tap voltages at code 1000 (tt, schematic, `signoff sim signoff/rufous_rail.toml trim --corner tt --schematic --samples 0 --at refsel=0`). Each step is 0.77% to 0.86% of VOUT at the three corners, and 0.75% to 0.88% over 30 mismatch samples at each corner.

## Trim search

Production trims at 27 C and VIN 1.8 V, so the trim bench does the same for each corner's process and each mismatch sample, in sleep at 20 uA. It simulates the regulator once at code 1000, predicts VOUT at every code from the sample's own tap voltages, and applies the code nearest 1.200 V. It then simulates that code at the trim point, where it must land within 1 mV of its prediction, and at 0 and 85 C, VIN 1.62 and 1.98 V and both ends of the sleep load span. The code stays on the TRIM pins through alter and the temperature changes through option temp, so the sample's mismatch is kept throughout. A second, separate run checks that every code puts its own tap on FB.

Over the 93 runs below (three corners, each nominal and with 30 samples) the prediction missed the simulated VOUT by 2.5 uV at most.

## Contributions with the VREF pin

Our goal for the trimmed accuracy is 1.5% (18 mV). The table gives the regulator's own terms, measured with the VREF pin (REFSEL = 0), so the trim removes the amplifier's offset and the divider's mismatch and leaves what follows. Each figure is the worst over tt, ss_cold and ff_hot with 30 mismatch samples each, from `signoff sim signoff/rufous_rail.toml trim --corner CORNER --schematic --samples 30 --at refsel=0` (schematic).

| Contribution | Figure | Share of VOUT | Bench figure |
|---|---|---|---|
| Quantisation, trimmed VOUT at the trim point | -4.65 to +4.69 mV | 0.39% | quantisation_mv |
| Temperature, 0 and 85 C against the 27 C trim | -1.62 to +0.53 mV | 0.14% | cold_mv, hot_mv |
| VIN, 1.62 to 1.98 V | -0.04 to +0.05 mV | 0.004% | line_mv |
| Load, 20 to 200 uA | -1.87 to -1.80 mV | 0.16% | load_mv |

The largest temperature term is the hot end at ff_hot, where VOUT falls 1.3 to 1.6 mV from 27 to 85 C. Quantisation is half of the step next to the chosen code.

With these terms together, the trimmed VOUT stays within 1.1921 to 1.2052 V over every point of the 93 runs, an error of 0.66% at most (trimmed_error_pct, ff_hot). Untrimmed, the same samples gave 1.1986 to 1.2076 V at code 1000.

## Contributions with the on-die reference

The sign-off run trims the second mode itself (REFSEL = 1), so the reference's own spread and drift enter each term, and the trim removes the reference's untrimmed error together with the regulator's. Each figure is the least and the greatest over tt, ss_cold and ff_hot, nominal and with 30 mismatch samples each (93 runs), from the trim bench of the CI run of `signoff run signoff/rufous_rail.toml` on commit 77348d4 (`python3 benches/trim/search.py --refsel 1`, extracted core, with the reference, the select block and the divider as schematic).

| Contribution | Figure | Share of VOUT | Bench figure |
|---|---|---|---|
| Quantisation, trimmed VOUT at the trim point | -5.00 to +4.77 mV | 0.42% | quantisation_mv |
| Temperature, 0 C against the 27 C trim | -4.42 to -1.72 mV | 0.37% | cold_mv |
| Temperature, 85 C against the 27 C trim | -2.93 to +3.62 mV | 0.30% | hot_mv |
| VIN, VOUT at 1.98 V less VOUT at 1.62 V | +6.08 to +7.38 mV | 0.31% each way from the 1.8 V trim point | line_mv |
| Load, 20 to 200 uA | -1.94 to -1.76 mV | 0.16% | load_mv |

The reference brings two terms that the VREF pin does not have. Its curvature leaves VOUT 2 to 4 mV low at 0 C against 27 C, with the hot end up or down by sample. Its supply rejection is weak at DC: VREFI moves 3.0 to 3.7 mV over the VIN range, and VOUT twice that, where the regulator alone moves 0.05 mV.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| untrimmed VREFI, nominal, over VIN and temperature (V) | 0.5981 to 0.6033 | 0.5994 to 0.6044 | 0.5968 to 0.6023 |
| untrimmed VREFI, 30 samples (V) | 0.5736 to 0.6182 | 0.5749 to 0.6193 | 0.5723 to 0.6171 |
| untrimmed VOUT at the trim point, nominal / 30 samples (V) | 1.2067 / 1.1557 to 1.2365 | 1.2087 / 1.1577 to 1.2384 | 1.2047 / 1.1537 to 1.2346 |
| chosen code, nominal / 30 samples | 7 / 4 to 13 | 7 / 4 to 12 | 8 / 4 to 13 |
| trimmed VOUT over every judged point, nominal (V) | 1.1882 to 1.2006 | 1.1905 to 1.2027 | 1.1955 to 1.2069 |
| trimmed VOUT over every judged point, 30 samples (V) | 1.1859 to 1.2097 | 1.1866 to 1.2092 | 1.1856 to 1.2065 |
| largest trimmed error, 30 samples (%) | 1.18 | 1.12 | 1.20 |
| step between adjacent codes, 30 samples (%) | 0.738 to 0.874 | 0.738 to 0.874 | 0.738 to 0.875 |

In the second mode the untrimmed VOUT spreads over 1.1537 to 1.2384 V (-3.9% to +3.2%), and the trim brings every judged point of every sample within 1.1856 to 1.2097 V, an error of 1.20% at most (ff_hot, sample 30), inside the goal of 1.5% and the sleep window of plus or minus 4% (internal_sleep_vout and internal_sleep_vout_mismatch). The trim's prediction missed the simulated VOUT by 16 uV at most. Sample 17 is the lowest VREFI at every corner and needs code 12 or 13, two or three codes from the end, and it is the sample that vrefi_window_mismatch lists in signoff/pending (doc/reference_spread.md).
