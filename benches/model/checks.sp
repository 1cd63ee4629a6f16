Rufous-rail figures for the model's testbench, loads between the fitted ends, dropout and cold boot in both modes
.include ${header}
.include ${netlist}
.include ${root}/benches/fixture.spice
.include ${root}/circuits/rufous_rail.spice

* Plain Newton never converges on this closed loop, so each operating point goes
* straight to gmin stepping.
.option klu noopiter
.param refsel=0 trim=8 active=0 load=20u vin_start={vdd} vin_level={vdd}

* VIN holds at vin_level, or ramps to it from 0 in 10 us with vin_start = 0
Vin vin_source 0 PWL(0 {vin_start} 10u {vin_level})
Vrange range_source 0 {active*vin_level}
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* LOAD BIAS CLAMP
* load_bias has only 1 GOhm of its own, and gmin stepping in dropout at 5 mA can
* end with it far above the rails, where ngspice falls back to a transient
* operating point. The diode keeps it under 2 V and is reverse biased at its
* real 0.5 to 0.7 V.
Vclamp clamp 0 1.2
Dclamp load_bias clamp bench_clamp
.model bench_clamp d is=1e-15

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* OPERATING POINTS
* Ground current and VOUT at a load inside each span that the model was not
* fitted to, then VIN under dropout in each range. The last two set how far the
* amplifier pulls the gate in dropout, at a VIN and load of their own.
set names = ( sleep_mid active_mid dropout_active dropout_sleep swing_active swing_sleep )
set actives = ( 0 1 1 0 1 0 )
set loads = ( 100u 1m 5m 200u 1m 20u )
set levels = ( ${vdd} ${vdd} 1.2 1.0 1.1 1.0 )
foreach point 1 2 3 4 5 6
  alterparam active = $actives[$point]
  alterparam load = $loads[$point]
  alterparam vin_start = $levels[$point]
  alterparam vin_level = $levels[$point]
  reset
  op
  let vin_pin = v(vin_source)
  let vout = v(vout)
  let vgate = v(gate)
  let vfb = v(fb)
  let rsrc = v(xcore.xbias${separator}rsrc)
  let supply = -i(vin)
  let drawn = i(v.xload.vsense)
  wrdata op_$names[$point].dat vin_pin vout vgate vfb rsrc supply drawn
end

* COLD BOOT
* As the boot bench, sleep at 20 uA, in each mode
alterparam active = 0
alterparam load = 20u
alterparam vin_start = 0
alterparam vin_level = ${vdd}
set selects = ( 0 1 )
foreach mode 1 2
  alterparam refsel = $selects[$mode]
  reset
  save v(vout) v(vin) v(gate) v(xcore.xbias${separator}rsrc) v(xcore.ready) v(ref_ok) v(vrefi)
  tran 0.1u 300u 0 0.5u uic
  let vout = v(vout)
  let vin_pin = v(vin)
  let gate = v(gate)
  let rsrc = v(xcore.xbias${separator}rsrc)
  let ready = v(xcore.ready)
  let ref_ok = v(ref_ok)
  let vrefi = v(vrefi)
  wrdata boot_refsel$selects[$mode].dat vout vin_pin gate rsrc ready ref_ok vrefi
end
.endc
.end
