* Pass device, sense copy and divider with their wires to the core. SENSE is
* the divider's top, a remote-sense pin that the chip ties to VOUT at the pin.
* The loop bench breaks the loop there.
.subckt ldo_output VIN VOUT VSS GATE ISENSE FB SENSE TRIM3 TRIM2 TRIM1 TRIM0
Xpass VIN GATE VOUT ISENSE ldo_pass
Xdivider SENSE FB VSS VIN TRIM3 TRIM2 TRIM1 TRIM0 ldo_divider

* ESTIMATED WIRE LOADS
* gate and isense cross from the core to the pass array, about 150 um of met2.
Cw_gate GATE VSS 25f
Cw_isense ISENSE VSS 20f
Cw_fb FB VSS 8f
Cw_sense SENSE VSS 10f
.ends ldo_output

.subckt rufous_rail VIN VOUT VSS VREF RANGE SENSE REFSEL TRIM3 TRIM2 TRIM1 TRIM0
Xcore VIN VSS refin fb gate VOUT isense RANGE pbias ldo_core
Xreference VIN VSS en vrefi ref_ok pbias ldo_reference
Xselect VIN VSS VREF vrefi REFSEL ref_ok gate refin en ldo_select
Xoutput VIN VOUT VSS gate isense fb SENSE TRIM3 TRIM2 TRIM1 TRIM0 ldo_output
.ends rufous_rail
