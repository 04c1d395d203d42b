* rebcon model block: the trimmed conveyor, its input impedance and its current into the TIA
.include ../cells/ccii.spice
.include ../cells/ccbias.spice
.include ../cells/rcomp.spice
.include ../cells/tia.spice
.include ../cells/driver.spice
.include ../cells/bias.spice
.include photodiode.spice

.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supply and trim pins
vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
etrim0 trim0 0 vdd 0 {bit0}
etrim1 trim1 0 vdd 0 {bit1}
etrim2 trim2 0 vdd 0 {bit2}
etrim3 trim3 0 vdd 0 {bit3}

* photodiode, and the probe of the current into X
xpd pad junction 0 photodiode
ipd junction 0 dc 0 ac 1
vpin pad in dc 0

* conveyor, string and their bias, wired as at the top level
xbias nsink pcas pcore ptia pdrv vdd 0 bias
xccb g gf pff pls pls plsf nsink pcas pcore vdd 0 ccbias
xccii in y z zb g gl gl gf pff plsf vdd 0 ccii
xrcomp zb y trim0 trim1 trim2 trim3 vdd 0 rcomp
cwzb zb 0 15f
cwy y 0 15f

* next stage: the TIA behind a probe of the current into it, the driver and the load
vpz z tin dc 0
xtia tin tin tout ptia vdd 0 tia
xdriver tout sum sum out pdrv vdd 0 driver
cload out 0 0.5p

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata model_ccii_op.txt v(in) i(vpz) v(out)
ac dec 40 1meg 3g
wrdata model_ccii_ac.txt v(in) i(vpin) i(vpz)
.endc
.end
