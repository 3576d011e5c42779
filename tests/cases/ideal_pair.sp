* ideal diode pair, 1 and 5 uA, twelve-state rotation
.model ideal d is=1e-16 n=1 rs=0

* PAIR
* qa carries one unit while swap is low and five while it is high
* dir0 to dir5 follow state k = cycle mod 12
iqa 0 qa pulse(1u 5u 63.75u 10n 10n 60u 120u)
iqb 0 qb pulse(5u 1u 63.75u 10n 10n 60u 120u)
da qa 0 ideal
db qb 0 ideal
vswap swap 0 pulse(0 3.3 63.75u 10n 10n 60u 120u)
vdir0 dir0 0 pwl(0 3.3 13.75u 3.3 13.76u 0 73.75u 0 73.76u 3.3 133.75u 3.3 133.76u 0 193.75u 0 193.76u 3.3)
vdir1 dir1 0 pwl(0 0 13.75u 0 13.76u 3.3 23.75u 3.3 23.76u 0 63.75u 0 63.76u 3.3 73.75u 3.3 73.76u 0 83.75u 0 83.76u 3.3 123.75u 3.3 123.76u 0 133.75u 0 133.76u 3.3 143.75u 3.3 143.76u 0 183.75u 0 183.76u 3.3 193.75u 3.3 193.76u 0 203.75u 0 203.76u 3.3 243.75u 3.3 243.76u 0)
vdir2 dir2 0 pwl(0 0 23.75u 0 23.76u 3.3 33.75u 3.3 33.76u 0 63.75u 0 63.76u 3.3 83.75u 3.3 83.76u 0 93.75u 0 93.76u 3.3 123.75u 3.3 123.76u 0 143.75u 0 143.76u 3.3 153.75u 3.3 153.76u 0 183.75u 0 183.76u 3.3 203.75u 3.3 203.76u 0 213.75u 0 213.76u 3.3 243.75u 3.3 243.76u 0)
vdir3 dir3 0 pwl(0 0 33.75u 0 33.76u 3.3 43.75u 3.3 43.76u 0 63.75u 0 63.76u 3.3 93.75u 3.3 93.76u 0 103.75u 0 103.76u 3.3 123.75u 3.3 123.76u 0 153.75u 0 153.76u 3.3 163.75u 3.3 163.76u 0 183.75u 0 183.76u 3.3 213.75u 3.3 213.76u 0 223.75u 0 223.76u 3.3 243.75u 3.3 243.76u 0)
vdir4 dir4 0 pwl(0 0 43.75u 0 43.76u 3.3 53.75u 3.3 53.76u 0 63.75u 0 63.76u 3.3 103.75u 3.3 103.76u 0 113.75u 0 113.76u 3.3 123.75u 3.3 123.76u 0 163.75u 0 163.76u 3.3 173.75u 3.3 173.76u 0 183.75u 0 183.76u 3.3 223.75u 3.3 223.76u 0 233.75u 0 233.76u 3.3 243.75u 3.3 243.76u 0)
vdir5 dir5 0 pwl(0 0 53.75u 0 53.76u 3.3 113.75u 3.3 113.76u 0 173.75u 0 173.76u 3.3 233.75u 3.3 233.76u 0)
vphi1 phi1 0 pulse(0 3.3 0 5n 5n 5u 10u)
vphi2 phi2 0 pulse(0 3.3 5.02u 5n 5n 4.96u 10u)

* REFERENCE
iref 0 ref pulse(1u 5u 20u 10n 10n 20u 40u)
dref ref 0 ideal
vrefhi refhi 0 pulse(0 1 20u 10n 10n 20u 40u)

.temp 27
.control
set num_threads=1
tran 20n 250u
set wr_singlescale
set wr_vecnames
wrdata ideal_pair.txt v(qa) v(qb) v(swap) v(phi1) v(phi2) v(dir0) v(dir1) v(dir2) v(dir3) v(dir4) v(dir5) v(ref) v(refhi)
.endc
.end
