Rufous-rail loop gain below each load span, broken between VOUT and the top of the divider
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

* Voltage injection on the low-impedance side of the divider, as in the loop bench
Vinject sense vout dc 0 ac 1

* REFERENCE CC
* Twelve 30 um plates as in ldo_miller, for Rz from the Miller branch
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

* LOADS UNDER EACH SPAN
* A zero load leaves load_bias with no current, so the sink is off and VOUT
* carries the divider and the replica alone. The sink's own current goes
* into the data file to show it.
.control
set wr_singlescale
set wr_vecnames
set ranges = ( sleep sleep sleep sleep sleep sleep sleep active active active active active active active )
set labels = ( "20u" "10u" "5u" "2u" "1u" "500n" "0" "200u" "100u" "50u" "20u" "10u" "5u" "0" )
set actives = ( 0 0 0 0 0 0 0 1 1 1 1 1 1 1 )
foreach point 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam active = $actives[$point]
  alterparam load = $labels[$point]
  reset
  op
  let rsrc_op = v(xcore.xbias.rsrc)
  let x_op = v(xcore.xmiller.x)
  let vout_op = v(vout)
  let sink_op = i(v.xload.vsense)
  let gm_op = @m.xoutput.xpass.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xoutput.xpass.xmp2.msky130_fd_pr__pfet_01v8[gm]
  set rsrc_op = "$&rsrc_op"
  set x_op = "$&x_op"
  set vout_op = "$&vout_op"
  set sink_op = "$&sink_op"
  set gm_op = "$&gm_op"

  ac dec 20 0.01 100meg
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
  let x_v = zero + $x_op
  let gm_pass = zero + $gm_op
  let vout_dc = zero + $vout_op
  let sink = zero + $sink_op
  wrdata lightload_$ranges[$point]_$labels[$point].dat t_re t_im m_re m_im cref_re cref_im rsrc x_v gm_pass vout_dc sink
end
.endc
.end
