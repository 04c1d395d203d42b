* rebcon output driver: inverting shunt-feedback stage

* The input device's gate has a port of its own, so that the loop bench can open the
* loop there. The top level joins gate to sum.
.subckt driver in sum gate out pdrv vdd vss

* input device
* replica of the tia input device at the same density, so no DC flows in xr2
xm4 out gate vss vss sg13_lv_nmos w=36u l=0.13u ng=9

* current-source load
* 19 fingers of the diode's unit for 0.95 mA, long for a high ro
xm5 out pdrv vdd vdd sg13_lv_pmos w=152u l=0.8u ng=19
* one unit at the 50 uA that the bias sinks
xm6 pdrv pdrv vdd vdd sg13_lv_pmos w=8u l=0.8u ng=1
* 2 pF holds pdrv to vdd where the load's Cgd would let it lag
xcdec pdrv vdd cap_cmim w=36.5u l=36.5u

* input and feedback resistors
* 580 Ohm, which is also most of the tia's output load
xr2 in sum vss rppd w=1u l=2u b=0
* 970 Ohm for a closed-loop gain near 1.15
xr2f sum out vss rppd w=1u l=3.5u b=0

* equalizing zero
* R2's twin in series with 0.94 pF across R2: a zero near 150 MHz that offsets the
* conveyor's roll-off, and a pole at twice it, so the lift stops at 6 dB out of band.
xrz in rz vss rppd w=1u l=2u b=0
xcz rz sum cap_cmim w=25u l=25u

* wire loads, estimated
* summing node, 30 um
cwsum sum vss 5f
* R2's twin to the capacitor, 20 um
cwrz rz vss 3f
* output to the pin, 80 um
cwout out vss 12f

.ends driver
