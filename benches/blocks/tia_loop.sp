tia loop gain by Tian's method, fed by the conveyor's Z and loaded with the driver
* run in benches/blocks with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b tia_loop.sp

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../cells/bias.spice
.include ../../cells/ccii.spice
.include ../../cells/ccbias.spice
.include ../../cells/rcomp.spice
.include ../../cells/tia.spice
.include ../../cells/driver.spice
.include ../photodiode.spice

.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vsupply vdd 0 {vdd}
etrim0 trim0 0 vdd 0 {bit0}
etrim1 trim1 0 vdd 0 {bit1}
etrim2 trim2 0 vdd 0 {bit2}
etrim3 trim3 0 vdd 0 {bit3}

* front end as in rebcon, with the photodiode dark
xpd in junction 0 photodiode
xbias nsink pcas pcore ptia pdrv vdd 0 bias
xccb g gf pff pls pls plsf nsink pcas pcore vdd 0 ccbias
xccii in y z zb g gl gl gf pff plsf vdd 0 ccii
xrcomp zb y trim0 trim1 trim2 trim3 vdd 0 rcomp

* probes between the tia input node and the gate
vprobe gate z dc 0 ac 1
iprobe 0 z dc 0 ac 0

xtia gate z tout ptia vdd 0 tia
xdriver tout dsum dsum out pdrv vdd 0 driver
cload out 0 0.5p

.control
set num_threads=1

* voltage run, then current run
ac dec 50 1meg 100g
set run_v = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1meg 100g
set run_i = $curplot

* Tian's return ratio
* The current run's readings change sign, because iprobe pushes its current into the node.
let a = {$run_v}.v(z)
let b = {$run_v}.i(vprobe)
let c = -{$run_i}.v(z)
let d = -{$run_i}.i(vprobe)
let t = (2*(a*d - b*c) - a + d)/(2*(b*c - a*d) + a - d + 1)
let t_db = db(t)
let t_deg = 180/pi*cph(t)

let unity = -1
let phase = -999
meas ac loop_db find t_db at=1meg
meas ac unity when t_db=0 fall=1
meas ac phase find t_deg at=unity
if unity > 0
  let pm_deg = 180 + phase
  let unity_mhz = unity/1e6
  echo "pm_deg = $&pm_deg"
  echo "unity_mhz = $&unity_mhz"
  echo "loop_gain_db = $&loop_db"
else
  echo "pm_deg = failed"
  echo "unity_mhz = failed"
end
.endc
.end
