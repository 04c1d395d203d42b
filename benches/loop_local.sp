* rebcon conveyor's local loops by Tian's method: the boost loop at the shunt's gate, the level-shift servo at its output
.include surround.spice
.param vac=0 iac=0 vacs=0 iacs=0
ipd junction 0 dc 0

* The two loops are opened at once, each with its own probe, and driven one at a time.
* Each is measured with the other closed through its probe's 0 V source.
xdut in out trim0 trim1 trim2 trim3 vdd 0 z z z sum sum gld probe plsd probes rebcon_core

* boost loop: return side gld (the mirror's gate line), probe side gl (the X shunt's gate)
vprobe gld probe dc 0 ac {vac}
iprobe 0 probe dc 0 ac {iac}

* servo: return side plsd (the amplifier's diode), probe side pls (the replica's gate)
vprobes plsd probes dc 0 ac {vacs}
iprobes 0 probes dc 0 ac {iacs}

* The default solver: KLU's operating point fails here at tt and falls back to a transient's first point.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam vac=1
reset
ac dec 40 1meg 30g
wrdata boost_voltage.txt v(probe) i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1meg 30g
wrdata boost_current.txt v(probe) i(vprobe)
alterparam iac=0
alterparam vacs=1
reset
ac dec 40 1 1g
wrdata servo_voltage.txt v(probes) i(vprobes)
alterparam vacs=0
alterparam iacs=1
reset
ac dec 40 1 1g
wrdata servo_current.txt v(probes) i(vprobes)
.endc
.end
