* two-block top level for the supply-path split
.subckt rebcon_core in out trim0 trim1 trim2 trim3 vdd vss gate z
xbias nb vdd vss bias
xtia gate z out nb vdd vss tia
cwz z vss 10f
.ends rebcon_core

.subckt rebcon in out trim0 trim1 trim2 trim3 vdd vss
xcore in out trim0 trim1 trim2 trim3 vdd vss z z rebcon_core
.ends rebcon
