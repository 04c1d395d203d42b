* rebcon conveyor operating point in the dark: X, Y, the dark current into the TIA and the conveyor's node voltages
.include surround.spice
.param code=8
ipd junction 0 dc 0

* the macro as rebcon wires it, with a probe between the conveyor's Z and the TIA
.subckt rebcon_probe in out trim0 trim1 trim2 trim3 vdd vss
xcore in out trim0 trim1 trim2 trim3 vdd vss z z zc sum sum gl gl pls pls rebcon_core
vdark zc z dc 0
.ends rebcon_probe
xdut in out trim0 trim1 trim2 trim3 vdd 0 rebcon_probe

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(in) v(xdut.xcore.y) i(v.xdut.vdark)
.endc
.end
