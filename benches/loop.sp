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

* Both ends of each load span. The operating point's pass gm, triode
* conductances and bound go into the data file as constant columns.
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
  set rsrc_op = "$&rsrc_op"
  set x_v = "$&x_v"
  set gm_pass = "$&gm_pass"
  set g_a = "$&g_a"
  set g_b = "$&g_b"
  set g_switch = "$&g_switch"
  set r_bound = "$&r_bound"

  ac dec 20 1 100meg
  let return_ratio = -v(vout) / v(sense)
  let t_re = real(return_ratio)
  let t_im = imag(return_ratio)
  let zero = 0 * t_re
  let rsrc = zero + $rsrc_op
  let x_v = zero + $x_v
  let gm_pass = zero + $gm_pass
  let g_a = zero + $g_a
  let g_b = zero + $g_b
  let g_switch = zero + $g_switch
  let r_bound = zero + $r_bound
  wrdata loop_$ranges[$point]_$ends[$point].dat t_re t_im rsrc x_v gm_pass g_a g_b g_switch r_bound
end
.endc
.end
