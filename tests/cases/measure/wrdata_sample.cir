* wrdata header and row format, as read by scripts/wavedata.tcl
vsrc src 0 sin(0 1 1e9 0 0 0)
rsrc src rf1 50
rload rf1 0 50
vgate g1 0 pwl(0 0 1n 0 1.15n 1.2)
rgate g1 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 3n
wrdata wrdata_sample.txt v(rf1) v(g1) src
.endc
.end
