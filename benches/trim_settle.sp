* rebcon trim reading: V(in) after the tester's forced current steps, photodiode open
.include fixture.spice
.param code=8
.param r_link=1e12
ipd junction 0 dc 0
iforce 0 in pwl(0 0 2u 0 2.001u 50u 22u 50u 22.002u -50u)

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 42u 0 5n
wrdata trim_settle.txt v(in)
.endc
.end
