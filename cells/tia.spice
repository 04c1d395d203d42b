* rebcon tia: shunt-feedback common source

* The input device's gate has a port of its own, so that the loop bench can open the
* loop there. The top level joins gate to in.
.subckt tia gate in out ptia vdd vss

* input device
* narrow, so Z sits 0.13 V or more above X (0.50 to 0.59 V) for the shunt copies' cascode
xm1 out gate vss vss sg13_lv_nmos w=36u l=0.13u ng=9

* current-source load
* 19 fingers of the diode's unit for 0.95 mA, long for a high ro
xm2 out ptia vdd vdd sg13_lv_pmos w=152u l=0.8u ng=19
* one unit at the 50 uA that the bias sinks
xm3 ptia ptia vdd vdd sg13_lv_pmos w=8u l=0.8u ng=1
* 2 pF: the load's Cgd to out would let ptia lag vdd from about 10 MHz, and the
* load would then turn supply ripple into output current
xcdec ptia vdd cap_cmim w=36.5u l=36.5u

* feedback
* 2.1 kOhm, sets the transimpedance
xrf out in vss rppd w=1u l=8u b=0

* wire loads, estimated
* Z from the conveyor to the input device and Rf, 150 um
cwin in vss 22f
* output to the driver's R2, 100 um
cwout out vss 15f

.ends tia
