* rebcon sample fixture: the macro in its surround
.include surround.spice

xdut in out trim0 trim1 trim2 trim3 vdd 0 rebcon
