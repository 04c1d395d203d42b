* rebcon model block: TIA and driver, transimpedance, output impedance and swing
.include ../cells/tia.spice
.include ../cells/driver.spice
.include ../cells/bias.spice

* the conveyor's dark current into the TIA, from the conveyor block's run
.param iz_dark=0

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xbias nsink pcas pcore ptia pdrv vdd 0 bias

* input current
iin 0 tin dc {iz_dark} ac 1
xtia tin tin tout ptia vdd 0 tia
xdriver tout sum sum out pdrv vdd 0 driver
cload out 0 0.5p
iout 0 out dc 0 ac 0

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata model_tia_op.txt v(out) v(tin)
ac dec 40 1meg 3g
wrdata model_tia_ac.txt v(out)
alter iin ac = 0
alter iout ac = 1
ac dec 40 1meg 3g
wrdata model_tia_zout.txt v(out)
dc iin -1m 1m 5u
wrdata model_tia_dc.txt v(out)
.endc
.end
