* rebcon TIA loop by Tian's method, opened at the input device's gate
.include surround.spice
.param vac=0 iac=0
ipd junction 0 dc 0

* every other loop closed
xdut in out trim0 trim1 trim2 trim3 vdd 0 probe z z sum sum gl gl pls pls rebcon_core

* Tian probe: return side z, probe side the gate
vprobe z probe dc 0 ac {vac}
iprobe 0 probe dc 0 ac {iac}

* The default solver: KLU's operating point falls back to a transient's first point on this macro.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam vac=1
alterparam iac=0
reset
ac dec 40 100k 20g
wrdata tian_voltage.txt v(probe) i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100k 20g
wrdata tian_current.txt v(probe) i(vprobe)
.endc
.end
