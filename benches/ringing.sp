Rufous-rail closed-loop ringing after a small load step, against the loop bench
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 load=20u step=2u refsel=0 trim=8
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* A 10% step with a 10 ns edge straight into VOUT, so the sink mirror's own
* pole does not shape the excitation. Tight tolerances keep the small late
* turning points above the solver's noise.
Istep vout 0 PWL(0 0 50u 0 50.01u {step})
.options reltol=1e-6 vntol=1e-9 abstol=1e-13

.save v(vout) v(xcore.xbias.rsrc)
.control
set wr_singlescale
set wr_vecnames
set names = ( sleep active )
set actives = ( 0 1 )
set loads = ( 20u 200u )
set steps = ( 2u 20u )
foreach point 1 2
  alterparam active = $actives[$point]
  alterparam load = $loads[$point]
  alterparam step = $steps[$point]
  reset
  tran 0.02u 600u 0 0.05u
  let vout = v(vout)
  let rsrc = v(xcore.xbias.rsrc)
  wrdata ringing_$names[$point].dat vout rsrc
end
.endc
.end
