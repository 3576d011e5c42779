* ruddytherm wake-up from power-down
* pd falls 25 ns after a rising clock edge, the release phase that waits longest for the synchroniser
.param pd_time=6.275u sleep_time=1
.include whole_circuit.inc

.control
set num_threads=1
* ngspice drops trtol to 1 for a deck with XSPICE devices; 7 is its own default for analog devices
set xtrtol=7
save v(xdut.qa) v(xdut.qb) v(xdut.swap_h) v(xdut.phi1) v(xdut.phi2) v(xdut.phi2d) v(xdut.rst_h) v(xdut.bs_h) v(pd)
+ v(xdut.dir0_h) v(xdut.dir1_h) v(xdut.dir2_h) v(xdut.dir3_h) v(xdut.dir4_h) v(xdut.dir5_h)
+ v(xdut.vcm) v(xdut.vbp) v(xdut.vbpc) v(xdut.xfe.xs0_nd)
* The run holds about two rotations of ΔVBE cycles after the first integrating one at fast_hot, where
* ΔVBE cycles are fewest, so that every state comes round again after any cycle the measurement may return.
tran 1u 570u uic
let qa = v(xdut.qa)
let qb = v(xdut.qb)
let swap = v(xdut.swap_h)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let phi2d = v(xdut.phi2d)
let int_reset = v(xdut.rst_h)
let bs = v(xdut.bs_h)
let pin = v(pd)
let dir0 = v(xdut.dir0_h)
let dir1 = v(xdut.dir1_h)
let dir2 = v(xdut.dir2_h)
let dir3 = v(xdut.dir3_h)
let dir4 = v(xdut.dir4_h)
let dir5 = v(xdut.dir5_h)
set wr_singlescale
set wr_vecnames
wrdata frontend.txt qa qb swap phi1 phi2 phi2d int_reset bs pin dir0 dir1 dir2 dir3 dir4 dir5

* BIAS NODES
* The cascode node xs0.nd of the extracted front end is named xs0_nd.
let vcm = v(xdut.vcm)
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let cascode = v(xdut.xfe.xs0_nd)
wrdata bias.txt vcm vbp vbpc cascode pin

* END OF THE FIRST INTEGRATING CYCLE
* int_reset falls on the edge that starts phi1 of that cycle, while the phi2 before it is still ending,
* so the search for its phi2d edge starts 1 us later.
let half_vdda = vecmax(v(xdut.rst_h)) / 2
let half_vddd = vecmax(v(pd)) / 2
let release = -1
let reset_end = -1
let cycle_end = -1
meas tran release when v(pd)=$&half_vddd fall=1
meas tran reset_end when v(xdut.rst_h)=$&half_vdda fall=1
let search = reset_end + 1e-6
meas tran cycle_end when v(xdut.phi2d)=$&half_vdda fall=1 td=$&search
if release gt 0 and reset_end gt release and cycle_end gt search
  let first_cycle_us = (cycle_end - release) * 1e6
  echo "first_cycle_us = $&first_cycle_us"
else
  echo "error: the pd release, the end of the integrator reset or the phi2d edge after it was not found"
end
rusage all
.endc
.end
