Rufous-rail trim search at 27 C and VIN 1.8 V, then the trimmed VOUT over VIN, temperature and sleep load
.include ${header}
.include ${netlist}
.include ${root}/benches/fixture.spice
.include ${root}/circuits/rufous_rail.spice
.include ${root}/benches/trim/pins.spice

* Plain Newton iterations never converge on this closed loop, so every point
* ends in gmin stepping, which takes about 2 s on the extracted core. The plain
* attempts are skipped or cut short.
.option klu noopiter itl2=10

* bench_mode would need alterparam and a reset, which reloads the circuit, for
* each code. Here the code is the voltage of Vcode and is set by alter, so the
* sample is loaded once and keeps its mismatch.
.param refsel=${refsel}
Vin vin_source 0 DC 1.8 PWL(${vin_pwl})
Vrange range_source 0 0
Vcode code 0 8
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel unused3 unused2 unused1 unused0 bench_mode select={refsel} code=8
Xpins vin_source code trim3 trim2 trim1 trim0 trim_pins
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias DC 20u PWL(${load_pwl})

.control
set wr_singlescale
set wr_vecnames

* UNTRIMMED, CODE 1000
option temp = 27
op
${probes}
${taps}
wrdata untrimmed.dat ${columns} ${tap_columns}

* CHOSEN CODE
* search.py predicts VOUT at every code from the tap voltages above and writes
* the code nearest 1.200 V as an alter script. It writes nothing when it fails,
* and search.py then refuses the run.
shell ${python} ${script} choose ${folder} --refsel ${refsel}
source ${choice}
op
${probes}
wrdata trimmed.dat ${columns}

* TRIMMED VOUT
* option temp keeps the sample's mismatch. Each transient boots from VIN at 0
* and steps VIN and the load through the judged points.
${sweeps}
.endc
.end
