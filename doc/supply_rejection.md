# Supply rejection in the active range

The active_psrr stretch row asks for 30 dB from VIN to VOUT at 10 kHz. The design as built reads 19.0 dB at ss_cold, 21.6 dB at tt and 24.4 dB at ff_hot on the extracted core (`signoff run signoff/rufous_rail.toml` in CI at commit 77348d4; 18.6, 21.1 and 23.8 dB at commit bba1906, before the drawn core's repairs), and 18.9, 21.4 and 24.2 dB on the schematic (`signoff sim signoff/rufous_rail.toml psrr --corner CORNER --schematic`). The figures at 0.2 and 5 mA agree within 0.1 dB.

## Why it sits there

Cc ties the pass gate to VOUT, and VOUT is held by the 1 nF load, so above a few hundred hertz the gate does not follow VIN. The pass device then sees nearly all of the VIN ripple as Vsg, and only the loop gain removes it. The bench shows rejection falling at 20 dB per decade from 61 dB at 100 Hz to 21 dB at 10 kHz (tt, schematic), which is the loop gain |T| of an active UGF near 118 kHz. By a hand estimate from the pass device's Cgs against Cc, the gate follows about 15% of the ripple, which is worth about 1.4 dB.

30 dB at 10 kHz therefore needs |T(10 kHz)| near 32 at every corner. ss_cold sets the need, since it reads 18.9 dB on the schematic, so its active UGF would have to rise by 11.1 dB, about 3.6 times. Raising the UGF moves it toward p2 = gm_pass / CL at 0.2 mA, and at ff_hot, 85 C, the active phase margin would fall from 70 to about 45 degrees. A capacitor from the gate to VIN large enough to make the gate follow VIN (about 1.7 Cc) would lower p2 by the same factor.

Every attempt was held to a phase margin of 60 degrees or more at every corner and to the plan's ground-current budget (6.3 uA in active). Each attempt costs margin on range_change_deviation, which the table gives.

## Attempts

All figures are from the schematic, with `signoff sim` on a copy of the circuits at each corner (psrr, loop, iq, range). Attempts 1 and 2 and the phase margins of attempt 3 were run before the core was drawn, with the earlier bench load whose sink drew 6% over at 200 uA. The ground current and range figures of attempt 3 were run later on the schematic with the exact bench load and the select block in place (`signoff sim signoff/rufous_rail.toml iq --corner tt --schematic` and `range --corner ff_hot --schematic` on the copy). Its supply rejection at ss_cold was run again then and read 23.46 dB, as before.

| # | What changed | active_psrr (ss_cold / tt / ff_hot) | Worst active PM | Worst sleep PM | Ground current at tt (sleep / active) | range_change_deviation at ff_hot |
|---|---|---|---|---|---|---|
| 0 | design as built | 18.9 / 21.4 / 24.2 dB | 70.1 deg | 65.0 deg | 1.56 / 4.95 uA | 29.4 mV |
| 1 | active tail from 3 to about 4 uA (range copy XMA from 25 to 35 fingers), inside the 6.3 uA budget | 21.2 / 23.7 / 26.4 dB | 65.8 deg | 65.0 deg | 1.56 / 6.12 uA | 42.7 mV |
| 2 | as 1, and Cc from 12 to 10 plates (18.2 pF) with the sleep tail cut by 0.8 (XMS from 5 to 4 fingers), so the sleep UGF stays put | 22.6 / 25.0 / 27.7 dB | 62.5 deg | 65.0 deg | 1.44 / 6.00 uA | 50.1 mV |
| 3 | as 2, and Cc to 9 plates (16.4 pF) | 23.5 / 26.0 / 28.6 dB | 60.2 deg | 62.8 deg | 1.43 / 5.97 uA | 54.3 mV |

Every attempt moves the range change. Sleep to active steps the tail current by a larger ratio, and the mirror lags the step, so the pair pulls charge from the gate that a smaller Cc turns into a larger gate step. At ff_hot the VOUT excursion grew from 29.4 mV to 42.7, 50.1 and 54.3 mV over the three attempts, against the 60 mV limit. Attempt 3 also spends sleep margin and leaves 0.2 degrees of active margin over 60 degrees before any layout parasitic.

## Outcome

No attempt reaches 30 dB. Each one trades range-change margin for a few dB, so the design stays as built. The row stays printed as a miss with the design's own figure, 19.0 dB at ss_cold on the extracted core. The best figure of the attempts, 23.5 dB at ss_cold, is from the schematic of attempt 3 and comes with the costs in the table.
