Rufous-rail loop gain, broken between VOUT and the top of the divider
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 load=20u refsel=0 trim=8
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb sense trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* Voltage injection on the low-impedance side of the divider, so the FB pole
* stays in the loop. The DC loop is closed through the source.
Vinject sense vout dc 0 ac 1

* REFERENCE CC
* The kit's cap_mim_m3_1 at this corner, twelve 30 um plates as in ldo_miller.
* Rz comes from the time constant of the Miller branch over this Cc, because the
* extracted core has no device names to read Rz from. It must follow ldo_miller.
Vcref cref 0 dc 0 ac 1
XCREF1 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF2 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF3 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF4 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF5 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF6 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF7 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF8 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF9 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF10 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF11 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCREF12 cref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* Both ends of each load span. The operating point's pass gm and replica node
* go into the data file as constant columns, with the Miller branch ratio
* (mid - vout) / (gate - vout) and the reference Cc's current.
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
  * A false operating point of the sink would measure the loop at another load,
  * so the point writes no data unless the sink draws its load within 1%.
  let sink_error = abs(v.xload.vsense#branch / $loads[$point] - 1)
  if sink_error gt 0.01
    echo "loop: the sink draws another current than $loads[$point], no data for $ranges[$point] $ends[$point]"
    continue
  end
  let rsrc_op = v(xcore.xbias.rsrc)
  let x_v = v(xcore.xmiller.x)
  let gm_pass = @m.xoutput.xpass.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xoutput.xpass.xmp2.msky130_fd_pr__pfet_01v8[gm]
  set rsrc_op = "$&rsrc_op"
  set x_v = "$&x_v"
  set gm_pass = "$&gm_pass"

  ac dec 20 1 100meg
  let return_ratio = -v(vout) / v(sense)
  let t_re = real(return_ratio)
  let t_im = imag(return_ratio)
  let branch = (v(xcore.xmiller.mid) - v(vout)) / (v(gate) - v(vout))
  let m_re = real(branch)
  let m_im = imag(branch)
  let cref_re = real(i(vcref))
  let cref_im = imag(i(vcref))
  let zero = 0 * t_re
  let rsrc = zero + $rsrc_op
  let x_v = zero + $x_v
  let gm_pass = zero + $gm_pass
  wrdata loop_$ranges[$point]_$ends[$point].dat t_re t_im m_re m_im cref_re cref_im rsrc x_v gm_pass
end
.endc
.end
