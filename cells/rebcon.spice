* rebcon: optical receiver front end, top level wiring

* Every local feedback loop has its two sides on ports of rebcon_core: the TIA's and the
* driver's input gates, the conveyor's boost loop and its level-shift servo. rebcon
* closes them all, and the loop benches open one at a time. The conveyor's Z output (zc)
* is a port of its own too, so that the operating-point bench can read its dark current.
.subckt rebcon_core in out trim0 trim1 trim2 trim3 vdd vss tia_gate z zc drv_gate drv_sum gld gl plsd pls
xbias nsink pcas pcore ptia pdrv vdd vss bias
xccb g gf pff plsd pls plsf nsink pcas pcore vdd vss ccbias
xccii in y zc zb g gld gl gf pff plsf vdd vss ccii
xrcomp zb y trim0 trim1 trim2 trim3 vdd vss rcomp
xtia tia_gate z tia_out ptia vdd vss tia
xdriver tia_out drv_sum drv_gate out pdrv vdd vss driver

* wire loads between the blocks, estimated
* ZB from the conveyor to the string, 100 um
cwzb zb vss 15f
* Y from the tap selector to the level shifter, 100 um
cwy y vss 15f
.ends rebcon_core

.subckt rebcon in out trim0 trim1 trim2 trim3 vdd vss
xcore in out trim0 trim1 trim2 trim3 vdd vss z z z sum sum gl gl pls pls rebcon_core
.ends rebcon
