driver loop gain by Tian's method, fed by the tia and loaded with 0.5 pF
* run in benches/blocks with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b driver_loop.sp

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../cells/tia.spice
.include ../../cells/driver.spice

vsupply vdd 0 {vdd}

* bias sinks
iptia ptia 0 50u
ipdrv pdrv 0 50u

* conveyor Z stand-in
* Its 25 uS goes to a quiet 0.5 V node, so no DC flows into the input in the dark.
rz in zref 40k
vzref zref 0 0.5
cz in 0 0.6p

* probes between the summing node and the gate
vprobe gate sum dc 0 ac 1
iprobe 0 sum dc 0 ac 0

xtia in in tout ptia vdd 0 tia
xdriver tout sum gate out pdrv vdd 0 driver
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
let a = {$run_v}.v(sum)
let b = {$run_v}.i(vprobe)
let c = -{$run_i}.v(sum)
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
