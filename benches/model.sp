* rebcon behavioural model in the macro's fixture
.include surround.spice
.param code=8
ipd junction 0 dc 0 ac 1
ndut in out trim0 trim1 trim2 trim3 vdd 0 rebcon_fit
* model card

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 3g
wrdata model_ac.txt v(out)
dc ipd 0 600u 1u
wrdata model_dc.txt v(out)
.endc
.end
