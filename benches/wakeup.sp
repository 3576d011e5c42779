* ruddytherm wake-up from power-down
.param pd_time=5u sleep_time=1
.include whole_circuit.inc

.control
set num_threads=1
save v(xdut.qa) v(xdut.qb) v(xdut.swap_h) v(xdut.phi1) v(pd) v(xdut.dir0_h) v(xdut.dir1_h) v(xdut.dir2_h) v(xdut.dir3_h) v(xdut.dir4_h) v(xdut.dir5_h)
tran 10n 330u uic
let qa = v(xdut.qa)
let qb = v(xdut.qb)
let swap = v(xdut.swap_h)
let phi1 = v(xdut.phi1)
let pin = v(pd)
let dir0 = v(xdut.dir0_h)
let dir1 = v(xdut.dir1_h)
let dir2 = v(xdut.dir2_h)
let dir3 = v(xdut.dir3_h)
let dir4 = v(xdut.dir4_h)
let dir5 = v(xdut.dir5_h)
set wr_singlescale
set wr_vecnames
wrdata frontend.txt qa qb swap phi1 pin dir0 dir1 dir2 dir3 dir4 dir5
.endc
.end
