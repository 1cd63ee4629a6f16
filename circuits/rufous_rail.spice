* Pass device, sense copy and divider with their wires to the core. The
* divider top is brought out as SENSE so that the loop bench can break the
* loop between VOUT and the divider. rufous_rail ties it to VOUT.
.subckt ldo_output VIN VOUT VSS GATE ISENSE FB SENSE
Xpass VIN GATE VOUT ISENSE ldo_pass
Xdivider SENSE FB VSS ldo_divider

* ESTIMATED WIRE LOADS
* gate and isense cross from the core to the pass array, about 150 um of met2.
Cw_gate GATE VSS 25f
Cw_isense ISENSE VSS 20f
Cw_fb FB VSS 8f
Cw_sense SENSE VSS 10f
.ends ldo_output

.subckt rufous_rail VIN VOUT VSS VREF RANGE
Xcore VIN VSS VREF fb gate VOUT isense RANGE ldo_core
Xoutput VIN VOUT VSS gate isense fb VOUT ldo_output
.ends rufous_rail
