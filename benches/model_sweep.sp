* rebcon behavioural model, photocurrent swept to 1 mA
.include surround.spice
.param code=8
ipd junction 0 dc 0
ndut in out trim0 trim1 trim2 trim3 vdd 0 rebcon_fit
* model card

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ipd 0 1m 1u
wrdata model_sweep.txt v(out)
.endc
.end
