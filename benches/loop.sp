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
set wr_singlescale
set wr_vecnames
set ranges = ( sleep sleep active active )
set ends = ( low high low high )
set actives = ( 0 0 1 1 )
set loads = ( 20u 200u 200u 5m )
foreach point 1 2 3 4
  alterparam active = $actives[$point]
  alterparam load = $loads[$point]
  reset
  op
  let rsrc_op = v(xdut.xcore.xbias.rsrc)
  let x_v = v(xdut.xcore.xmiller.x)
  let gm_pass = @m.xdut.xpass.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xpass.xmp2.msky130_fd_pr__pfet_01v8[gm]
  let g_a = @m.xdut.xcore.xmiller.xra1.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xcore.xmiller.xra2.msky130_fd_pr__pfet_01v8[gds]
  let g_b = @m.xdut.xcore.xmiller.xrb.msky130_fd_pr__pfet_01v8[gds]
  let g_switch = @m.xdut.xcore.xmiller.xsw.msky130_fd_pr__pfet_01v8[gds]
  let r_bound = @r.xdut.xcore.xmiller.xrbd.rhead[resistance] + @r.xdut.xcore.xmiller.xrbd.rbody[resistance]
  let rz = 1 / (g_a + g_b * g_switch / (g_b + g_switch) + 1 / r_bound)
  let rz_gm = rz * gm_pass
  if rsrc_op > 0.02
    echo "rz_gm = $&rz_gm"
    echo "x_v = $&x_v"
  end
  set rsrc_op = "$&rsrc_op"

  ac dec 20 1 100meg
  let return_ratio = -v(vout) / v(sense)
  let t_re = real(return_ratio)
  let t_im = imag(return_ratio)
  let rsrc = 0 * t_re + $rsrc_op
  wrdata loop_$ranges[$point]_$ends[$point].dat t_re t_im rsrc
end
.endc
.end
