* ruddytherm one conversion from reset
.param pd_time=5u sleep_time=1
.include whole_circuit.inc

.control
set num_threads=1
* ngspice drops trtol to 1 for a deck with XSPICE devices; 7 is its own default for analog devices
set xtrtol=7
save v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(xdut.phi1d) v(xdut.phi2d) v(xdut.bs_h) v(xdut.swap_h) v(xdut.order_h) v(xdut.dir0_h) v(xdut.dir1_h) v(xdut.dir2_h) v(xdut.dir3_h) v(xdut.dir4_h) v(xdut.dir5_h)
tran 1u 2460u uic
let phi1d = v(xdut.phi1d)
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
wrdata selects.txt phi1d phi2d bs swap order dir0 dir1 dir2 dir3 dir4 dir5

* COUNT
* count settles with the rising edge of valid, so it is read as valid falls
let valid_fall = -1
meas tran valid_fall when v(valid)=0.5 fall=1
meas tran b0 find v(c0) when v(valid)=0.5 fall=1
meas tran b1 find v(c1) when v(valid)=0.5 fall=1
meas tran b2 find v(c2) when v(valid)=0.5 fall=1
meas tran b3 find v(c3) when v(valid)=0.5 fall=1
meas tran b4 find v(c4) when v(valid)=0.5 fall=1
meas tran b5 find v(c5) when v(valid)=0.5 fall=1
meas tran b6 find v(c6) when v(valid)=0.5 fall=1
meas tran b7 find v(c7) when v(valid)=0.5 fall=1
meas tran b8 find v(c8) when v(valid)=0.5 fall=1
meas tran b9 find v(c9) when v(valid)=0.5 fall=1
meas tran b10 find v(c10) when v(valid)=0.5 fall=1
meas tran b11 find v(c11) when v(valid)=0.5 fall=1
meas tran b12 find v(c12) when v(valid)=0.5 fall=1
meas tran b13 find v(c13) when v(valid)=0.5 fall=1
meas tran b14 find v(c14) when v(valid)=0.5 fall=1
if valid_fall gt 0
  let count = 1 * (b0 gt 0.5) + 2 * (b1 gt 0.5) + 4 * (b2 gt 0.5) + 8 * (b3 gt 0.5) + 16 * (b4 gt 0.5) + 32 * (b5 gt 0.5) + 64 * (b6 gt 0.5) + 128 * (b7 gt 0.5) + 256 * (b8 gt 0.5) + 512 * (b9 gt 0.5) + 1024 * (b10 gt 0.5) + 2048 * (b11 gt 0.5) + 4096 * (b12 gt 0.5) + 8192 * (b13 gt 0.5) + 16384 * (b14 gt 0.5)
* trim is held at 0, so the density is the count over W
  let density = count / 14520
  echo "count = $&count"
  echo "density = $&density"
else
  echo "error: valid never pulsed, so no conversion finished"
end
rusage all
.endc
.end
