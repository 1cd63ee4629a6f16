Rufous-rail trim mux, the tap that each code puts on FB
.include ${header}
.include ${netlist}
.include ${root}/benches/trim/pins.spice

Vin vin 0 1.8
Vsense sense 0 1.2
Vcode code 0 0
Xpins vin code trim3 trim2 trim1 trim0 trim_pins
Xdivider sense fb 0 vin trim3 trim2 trim1 trim0 ldo_divider

.control
set wr_singlescale
set wr_vecnames
option temp = 27
dc vcode ${first_code} ${last_code} 1
let fb_v = v(fb)
${taps}
wrdata mux.dat fb_v ${tap_columns}
.endc
.end
