Rufous-rail supply rejection in the active range
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param load=200u refsel=0 trim=8
Vin vin_source 0 {vdd} ac 1
Vrange range_source 0 {vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* Rejection is taken from the VIN pin to VOUT at both ends of the active span.
.control
set wr_singlescale
set wr_vecnames
set ends = ( low high )
set loads = ( 200u 5m )
foreach point 1 2
  alterparam load = $loads[$point]
  reset
  op
  let rsrc_op = v(xcore.xbias.rsrc)
  set rsrc_op = "$&rsrc_op"
  ac dec 20 100 10meg
  let vin_re = real(v(vin))
  let vin_im = imag(v(vin))
  let vout_re = real(v(vout))
  let vout_im = imag(v(vout))
  let rsrc = 0 * vin_re + $rsrc_op
  wrdata psrr_active_$ends[$point].dat vin_re vin_im vout_re vout_im rsrc
end
.endc
.end
