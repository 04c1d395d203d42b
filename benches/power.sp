* rebcon supply power in the dark, from a transient
.include fixture.spice
.param code=8
ipd junction 0 dc 0

* The default solver: KLU's operating point fails here at tt and falls back to a transient's first point.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 200n 0 0.1n
wrdata power.txt v(vdd) i(vsupply)
.endc
.end
