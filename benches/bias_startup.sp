* bias start-up from a supply ramp, rt_bias with the front end and stand-in loads

.include spice/rt_bias.spice
.include spice/rt_frontend.spice

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
rsupply supply vdda 10

* CURRENT SENSES
vsbias vdda vdda_bias 0
vsfe vdda vdda_fe 0
vsota1 vdda vdda_ota1 0
vsota2 vdda vdda_ota2 0
vscmp vdda vdda_cmp 0

* CONTROLS
rpd 0 pd 10k
rpdb vdda pd_b 10k
rdir0 vdda dir0 10k
rdir1 0 dir1 10k
rdir2 0 dir2 10k
rdir3 0 dir3 10k
rdir4 0 dir4 10k
rdir5 0 dir5 10k
rdir0b 0 dir0_b 10k
rdir1b vdda dir1_b 10k
rdir2b vdda dir2_b 10k
rdir3b vdda dir3_b 10k
rdir4b vdda dir4_b 10k
rdir5b vdda dir5_b 10k

* DEVICES UNDER TEST
xbias vdda_bias 0 pd pd_b vbp vbpc ib_ota1 ib_ota2 ib_cmp vcm rt_bias
xfe vdda_fe 0 vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb rt_frontend

* STAND-IN LOADS
* Each sink ends in a diode-connected mirror input like those of the OTAs and the comparator.
xlota1 ib_ota1 ib_ota1 vdda_ota1 vdda_ota1 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlota2 ib_ota2 ib_ota2 vdda_ota2 vdda_ota2 sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp ib_cmp ib_cmp vdda_cmp vdda_cmp sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sampling caps and cmfb on vcm
xlvcm vcm 0 cap_cmim w=14u l=14u

.control
set num_threads=1
save v(vdda) v(vcm) i(vsbias) i(vsfe) i(vsota1) i(vsota2) i(vscmp)
tran 10n 60u 0 20n

let last = length(time) - 1
let i_ota1 = i(vsota1)
let i_ota2 = i(vsota2)
let i_cmp = i(vscmp)
let i_fe = i(vsfe)
let i_bias = i(vsbias)
let e_ota1 = abs(i_ota1 / i_ota1[last] - 1)
let e_ota2 = abs(i_ota2 / i_ota2[last] - 1)
let e_cmp = abs(i_cmp / i_cmp[last] - 1)
let e_fe = abs(i_fe / i_fe[last] - 1)
let e_bias = abs(i_bias / i_bias[last] - 1)

* Each error starts at 100% with the supply at 0 V, so its last crossing of 1% always exists.
let t90 = -1
let t_ota1 = -1
let t_ota2 = -1
let t_cmp = -1
let t_fe = -1
let t_bias = -1
let v90 = 0.9 * v(vdda)[last]
meas tran t90 when v(vdda)=v90 cross=1
meas tran t_ota1 when e_ota1=0.01 cross=last
meas tran t_ota2 when e_ota2=0.01 cross=last
meas tran t_cmp when e_cmp=0.01 cross=last
meas tran t_fe when e_fe=0.01 cross=last
meas tran t_bias when e_bias=0.01 cross=last

let found = t90 gt 0 and t_ota1 gt 0 and t_ota2 gt 0 and t_cmp gt 0 and t_fe gt 0 and t_bias gt 0
if found
  let t_last = t_ota1
  if t_ota2 gt t_last
    let t_last = t_ota2
  end
  if t_cmp gt t_last
    let t_last = t_cmp
  end
  if t_fe gt t_last
    let t_last = t_fe
  end
  if t_bias gt t_last
    let t_last = t_bias
  end
  let settle_us = (t_last - t90) * 1e6
  let ib_ota1_ua = i_ota1[last] * 1e6
  let ib_ota2_ua = i_ota2[last] * 1e6
  let ib_cmp_ua = i_cmp[last] * 1e6
  let i_frontend_ua = i_fe[last] * 1e6
  let i_source_ua = i_fe[last] * 1e6 / 6
  let i_bias_ua = i_bias[last] * 1e6
  let i_total_ua = (i_bias[last] + i_fe[last]) * 1e6
  let vcm_v = v(vcm)[last]
  echo "settle_us = $&settle_us"
  echo "ib_ota1_ua = $&ib_ota1_ua"
  echo "ib_ota2_ua = $&ib_ota2_ua"
  echo "ib_cmp_ua = $&ib_cmp_ua"
  echo "i_source_ua = $&i_source_ua"
  echo "i_frontend_ua = $&i_frontend_ua"
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_total_ua = $&i_total_ua"
  echo "vcm_v = $&vcm_v"
else
  echo "error: a start-up measure found no event"
end
.endc

.end
