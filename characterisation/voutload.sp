Rufous-rail VOUT against load in each range, one operating point per load
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 load=20u refsel=0 trim=8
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

* Each point is its own operating point, so rsrc proves the reference at
* every load. The results are gathered in lists and written once per range,
* with the bench current as the scale and the sink's own current beside it.
.control
set wr_singlescale
set wr_vecnames
set sleep_loads = ( 10u 14u 19.6u 27.3u 38.2u 53.5u 74.8u 105u 146u 205u 286u 400u )
set active_loads = ( 100u 152u 231u 351u 534u 811u 1.23m 1.87m 2.85m 4.33m 6.58m 10m )
set ranges = ( sleep active )
set actives = ( 0 1 )
foreach index 1 2
  alterparam active = $actives[$index]
  if $index = 1
    set loads = ( $sleep_loads )
  else
    set loads = ( $active_loads )
  end
  set biases = ( )
  set vouts = ( )
  set sinks = ( )
  set rsrcs = ( )
  foreach load $loads
    alterparam load = $load
    reset
    op
    let bias_op = @iload[dc]
    let vout_op = v(vout)
    let sink_op = i(v.xload.vsense)
    let rsrc_op = v(xcore.xbias.rsrc)
    set biases = ( $biases "$&bias_op" )
    set vouts = ( $vouts "$&vout_op" )
    set sinks = ( $sinks "$&sink_op" )
    set rsrcs = ( $rsrcs "$&rsrc_op" )
  end
  compose load values $biases
  compose vout values $vouts
  compose drawn values $sinks
  compose rsrc values $rsrcs
  setscale load
  wrdata voutload_$ranges[$index].dat vout drawn rsrc
end
.endc
.end
