* ruddytherm one conversion from reset
.param pd_time=5u sleep_time=1
.include whole_circuit.inc

* COUNT
* count settles with the rising edge of valid, so it is read as valid falls
.meas tran valid_fall when v(valid)=0.5 fall=1
.meas tran b0 find v(c0) when v(valid)=0.5 fall=1
.meas tran b1 find v(c1) when v(valid)=0.5 fall=1
.meas tran b2 find v(c2) when v(valid)=0.5 fall=1
.meas tran b3 find v(c3) when v(valid)=0.5 fall=1
.meas tran b4 find v(c4) when v(valid)=0.5 fall=1
.meas tran b5 find v(c5) when v(valid)=0.5 fall=1
.meas tran b6 find v(c6) when v(valid)=0.5 fall=1
.meas tran b7 find v(c7) when v(valid)=0.5 fall=1
.meas tran b8 find v(c8) when v(valid)=0.5 fall=1
.meas tran b9 find v(c9) when v(valid)=0.5 fall=1
.meas tran b10 find v(c10) when v(valid)=0.5 fall=1
.meas tran b11 find v(c11) when v(valid)=0.5 fall=1
.meas tran b12 find v(c12) when v(valid)=0.5 fall=1
.meas tran b13 find v(c13) when v(valid)=0.5 fall=1
.meas tran b14 find v(c14) when v(valid)=0.5 fall=1
.meas tran count param='b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7 + 256*b8 + 512*b9 + 1024*b10 + 2048*b11 + 4096*b12 + 8192*b13 + 16384*b14'
* trim is held at 0, so the density is the count over W
.meas tran density param='count / 14520'

.control
set num_threads=1
save v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(xdut.phi2) v(xdut.phi2d) v(xdut.bs_h) v(xdut.swap_h) v(xdut.order_h) v(xdut.dir0_h) v(xdut.dir1_h) v(xdut.dir2_h) v(xdut.dir3_h) v(xdut.dir4_h) v(xdut.dir5_h)
tran 10n 2460u uic
let phi2 = v(xdut.phi2)
let phi2d = v(xdut.phi2d)
let bs = v(xdut.bs_h)
let swap = v(xdut.swap_h)
let order = v(xdut.order_h)
let dir0 = v(xdut.dir0_h)
let dir1 = v(xdut.dir1_h)
let dir2 = v(xdut.dir2_h)
let dir3 = v(xdut.dir3_h)
let dir4 = v(xdut.dir4_h)
let dir5 = v(xdut.dir5_h)
set wr_singlescale
set wr_vecnames
wrdata selects.txt phi2 phi2d bs swap order dir0 dir1 dir2 dir3 dir4 dir5
.endc
.end
