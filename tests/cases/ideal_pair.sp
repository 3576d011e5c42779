* ideal diode pair, 1 and 5 uA, twelve-state rotation
.model ideal d is=1e-16 n=1 rs=0

* PAIR
* qa carries one unit while swap is low and five while it is high
iqa 0 qa pulse(1u 5u 63.75u 10n 10n 60u 120u)
iqb 0 qb pulse(5u 1u 63.75u 10n 10n 60u 120u)
da qa 0 ideal
db qb 0 ideal
vswap swap 0 pulse(0 3.3 63.75u 10n 10n 60u 120u)
vphi1 phi1 0 pulse(0 3.3 0 5n 5n 5u 10u)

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
wrdata ideal_pair.txt v(qa) v(qb) v(swap) v(phi1) v(ref) v(refhi)
.endc
.end
