tia and driver: transimpedance, bandwidth, supply current, supply rejection and noise
* run in benches/blocks with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b tia_driver_ac.sp

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../cells/tia.spice
.include ../../cells/driver.spice

vsupply vdd 0 {vdd} ac 0

* bias sinks
iptia ptia 0 50u
ipdrv pdrv 0 50u

* photocurrent, which the conveyor Z stand-in copies twice into the tia input
ipd 0 sense dc 0 ac 1
vsense sense 0 0
fz 0 in vsense 2
* The stand-in's 25 uS goes to a quiet 0.5 V node and makes no noise, because both
* belong to the conveyor.
rz in zref 40k noisy=0
vzref zref 0 0.5
cz in 0 0.6p

xtia in in tout ptia vdd 0 tia
xdriver tout dsum dsum out pdrv vdd 0 driver
cload out 0 0.5p

.control
set num_threads=1

* dark operating point
op
let supply_ma = -i(vsupply)*1e3
let tia_out_v = v(tout)
let out_v = v(out)
echo "supply_ma = $&supply_ma"
echo "tia_out_v = $&tia_out_v"
echo "out_v = $&out_v"

* transimpedance from the photocurrent
ac dec 50 1meg 10g
let zt = vdb(out)
let zt_tia = vdb(tout)
let zt10 = -999
let zt_tia10 = -999
let peak = -999
let bw = -1
meas ac zt10 find zt at=10meg
meas ac zt_tia10 find zt_tia at=10meg
meas ac peak max zt from=1meg to=10g
let limit = zt10 - 3
meas ac bw when zt=limit fall=1
let peaking_db = peak - zt10
echo "zt_dbohm = $&zt10"
echo "tia_zt_dbohm = $&zt_tia10"
if bw > 0
  let bw_mhz = bw/1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "bw_mhz = failed"
end
echo "peaking_db = $&peaking_db"

* supply to output
alter ipd acmag=0
alter vsupply acmag=1
ac dec 50 1meg 100meg
let psr = vdb(out)
let psr100 = 999
let psrmax = 999
meas ac psr100 find psr at=100meg
meas ac psrmax max psr from=1meg to=100meg
echo "psr_db = $&psr100"
echo "psr_max_db = $&psrmax"

* input-referred noise at 50 MHz
alter vsupply acmag=0
alter ipd acmag=1
noise v(out) ipd lin 1 50meg 50meg
let noise_pa = inoise_spectrum*1e12
echo "noise_pa = $&noise_pa"
.endc
.end
