* rebcon DC transfer, photocurrent swept to 1 mA
.include fixture.spice
.param code=8
ipd junction 0 dc 0

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ipd 0 1m 1u
wrdata transfer.txt v(out)
.endc
.end
