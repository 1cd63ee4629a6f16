Rufous-rail loop gain, broken between VOUT and the top of the divider
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 load=20u
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xdut vin vout 0 vref range sense ldo_regulator
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* Voltage injection on the low-impedance side of the divider, so the FB pole
* stays in the loop. The DC loop is closed through the source.
Vinject sense vout dc 0 ac 1

* Both ends of each load span. Rz is the triode segments (B through its
* switch) in parallel with the bound, read from the operating point.
.control
set ranges = ( sleep sleep active active )
set actives = ( 0 0 1 1 )
set loads = ( 20u 200u 200u 5m )
foreach point 1 2 3 4
  alterparam active = $actives[$point]
  alterparam load = $loads[$point]
  reset
  op
  let ref_mv = v(xdut.xcore.xbias.rsrc) * 1000
  let x_v = v(xdut.xcore.xmiller.x)
  let gm_pass = @m.xdut.xpass.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xpass.xmp2.msky130_fd_pr__pfet_01v8[gm]
  let g_a = @m.xdut.xcore.xmiller.xra1.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xcore.xmiller.xra2.msky130_fd_pr__pfet_01v8[gds]
  let g_b = @m.xdut.xcore.xmiller.xrb.msky130_fd_pr__pfet_01v8[gds]
  let g_switch = @m.xdut.xcore.xmiller.xsw.msky130_fd_pr__pfet_01v8[gds]
  let r_bound = @r.xdut.xcore.xmiller.xrbd.rhead[resistance] + @r.xdut.xcore.xmiller.xrbd.rbody[resistance]
  let rz = 1 / (g_a + g_b * g_switch / (g_b + g_switch) + 1 / r_bound)
  let rz_gm = rz * gm_pass
  set ref_mv = "$&ref_mv"
  set x_v = "$&x_v"
  set rz_gm = "$&rz_gm"

  ac dec 20 1 100meg
  let loop_gain = -v(vout) / v(sense)
  let gain_db = db(loop_gain)
  let phase = cph(loop_gain) * 180 / pi
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_ugf find phase at=ugf
  let pm = 180 + phase_ugf
  let ugf_khz = ugf / 1000
  let dc_gain_db = gain_db[0]
  if $ref_mv > 20
    echo "pm_$ranges[$point] = $&pm"
    echo "ugf_khz = $&ugf_khz"
    echo "dc_gain_db = $&dc_gain_db"
    echo "rz_gm = $rz_gm"
    echo "x_v = $x_v"
  end
end
.endc
.end
