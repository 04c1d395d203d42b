* rebcon supply paths: ripple on one block's own supply pin, every other block on a quiet supply
.include surround.spice
.param code=8
.param ac_supply=1
ipd junction 0 dc 0

* quiet supply, with the rippling one's source resistance
vquiet quietsource 0 dc {vdd}
rquiet quietsource vq 0.1

* The macro with a supply pin a block is written in here by python3 -m rebcon.bench psr_paths.
* PATHS

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 100meg
wrdata paths.txt v(out) v(vdd) v(in)
.endc
.end
