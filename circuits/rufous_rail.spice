* The divider top is brought out as SENSE so that the loop bench can break
* the loop between VOUT and the divider. rufous_rail ties it to VOUT.
.subckt ldo_regulator VIN VOUT VSS VREF RANGE SENSE
Xcore VIN VSS VREF fb gate VOUT isense RANGE ldo_core
Xpass VIN gate VOUT isense ldo_pass
Xdivider SENSE fb VSS ldo_divider

* ESTIMATED WIRE LOADS
* gate and isense cross from the core to the pass array, about 150 um of met2.
Cw_gate gate VSS 25f
Cw_isense isense VSS 20f
Cw_fb fb VSS 8f
Cw_sense SENSE VSS 10f
.ends ldo_regulator

.subckt rufous_rail VIN VOUT VSS VREF RANGE
Xregulator VIN VOUT VSS VREF RANGE VOUT ldo_regulator
.ends rufous_rail
