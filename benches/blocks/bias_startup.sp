bias start-up from supply ramps of 1 us and 100 us, with the conveyor and its loads
* run in benches/blocks with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b bias_startup.sp
* The corners that matter are ss_cold and ff_hot.

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../cells/bias.spice
.include ../../cells/ccii.spice
.include ../../cells/ccbias.spice
.include ../../cells/tia.spice
.include ../../cells/driver.spice
.include ../photodiode.spice

.param tramp=1u

* The dc value is for the reference operating point, the ramp is for the transient.
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xpd in junction 0 photodiode
xbias nsink pcas pcore ptia pdrv vdd 0 bias
xccb g gf pff pls pls plsf nsink pcas pcore vdd 0 ccbias
xccii in y z zb g gl gl gf pff plsf vdd 0 ccii
* stand-in for rcomp
rstring1 zb y 30
rstring2 y 0 130
xtia z z tout ptia vdd 0 tia
xdriver tout dsum dsum out pdrv vdd 0 driver
cload out 0 0.5p

.options method=gear reltol=1e-4

.control
set num_threads=1

* reference operating point
op
let icore_op_ua = @n.xbias.xmn2.nsg13_lv_nmos[ids]*1e6
let istartup_op_na = @n.xbias.xsui.nsg13_lv_nmos[ids]*1e9
let x_op_v = v(in)
echo "icore_op_ua = $&icore_op_ua"
echo "istartup_op_na = $&istartup_op_na"
echo "x_op_v = $&x_op_v"
* Vectors stay in their own plot, so the reference values travel as variables.
set icore_op = $&icore_op_ua
set x_op = $&x_op_v

foreach k 1 2
  if $k = 1
    alterparam tramp=1u
    set tstop = 20e-6
    set tag = ramp1us
  else
    alterparam tramp=100u
    set tstop = 150e-6
    set tag = ramp100us
  end
  reset
  save @n.xbias.xmn2.nsg13_lv_nmos[ids] @n.xbias.xsui.nsg13_lv_nmos[ids] v(in)
  tran 20n $tstop 0 100n uic
  let tend = $tstop - 0.1e-6
  let icore = @n.xbias.xmn2.nsg13_lv_nmos[ids]*1e6
  let isu = @n.xbias.xsui.nsg13_lv_nmos[ids]*1e9
  let icore_end_ua = -1
  let istartup_end_na = -1
  let x_end_v = -1
  let t99 = -1
  meas tran icore_end_ua find icore at=$&tend
  meas tran istartup_end_na find isu at=$&tend
  meas tran x_end_v find v(in) at=$&tend
  let target = 0.99*$icore_op
  meas tran t99 when icore=$&target rise=1
  let icore_error_pct = 100*(icore_end_ua - $icore_op)/$icore_op
  let x_error_mv = 1e3*(x_end_v - $x_op)
  let t99_us = t99*1e6
  echo "icore_end_ua_{$tag} = $&icore_end_ua"
  echo "icore_error_pct_{$tag} = $&icore_error_pct"
  echo "istartup_end_na_{$tag} = $&istartup_end_na"
  echo "x_error_mv_{$tag} = $&x_error_mv"
  echo "core_at_99pct_us_{$tag} = $&t99_us"
end
.endc
.end
