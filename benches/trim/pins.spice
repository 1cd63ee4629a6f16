* TRIM PINS FROM A CODE VOLTAGE
* The code is the voltage on code (0 to 15), so alter or a DC sweep of one
* source sets it without reloading the circuit. Each pin follows VIN through
* 1 kOhm, as in bench_mode.
.subckt trim_pins vin_source code trim3 trim2 trim1 trim0
Btrim3 trim3_source 0 V = v(vin_source) * floor((v(code) + 0.5) / 8)
Btrim2 trim2_source 0 V = v(vin_source) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim1 trim1_source 0 V = v(vin_source) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim0 trim0_source 0 V = v(vin_source) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k
.ends trim_pins
