* rebcon behavioural model, 155 Mb/s PRBS-15 photocurrent
.include surround.spice
.param code=8
ndut in out trim0 trim1 trim2 trim3 vdd 0 rebcon_fit
* model card
* pattern

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 212u 0 0.1n
wrdata model_eye.txt v(out)
.endc
.end
