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
* A power-down pulse from 40 to 45 us clamps the core to its zero-current state, so the release
* shows that the start-up circuit restarts the loop.
vpd gpd 0 pwl(0 0 40u 0 40.01u {vdd} 45u {vdd} 45.01u 0)
rpd gpd pd 10k
vpdb gpdb 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 45u 0 45.01u {vdd})
rpdb gpdb pd_b 10k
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
tran 10n 85u 0 20n

* SETTLED VALUES
* each current just before the power-down pulse
let ref_ota1 = 0
let ref_ota2 = 0
let ref_cmp = 0
let ref_fe = 0
let ref_bias = 0
let ref_vdda = 0
let ref_vcm = 0
meas tran ref_ota1 find i(vsota1) at=39.9u
meas tran ref_ota2 find i(vsota2) at=39.9u
meas tran ref_cmp find i(vscmp) at=39.9u
meas tran ref_fe find i(vsfe) at=39.9u
meas tran ref_bias find i(vsbias) at=39.9u
meas tran ref_vdda find v(vdda) at=39.9u
meas tran ref_vcm find v(vcm) at=39.9u
let found = ref_ota1 gt 0 and ref_ota2 gt 0 and ref_cmp gt 0 and ref_fe gt 0 and ref_bias gt 0 and ref_vdda gt 0

* START-UP FROM THE SUPPLY RAMP
* Errors count up to 40 us only. One still above 1% there crosses 1% at 40 us, which is then its time.
let before = time lt 40u
let e_ota1 = abs(i(vsota1) / ref_ota1 - 1) * before
let e_ota2 = abs(i(vsota2) / ref_ota2 - 1) * before
let e_cmp = abs(i(vscmp) / ref_cmp - 1) * before
let e_fe = abs(i(vsfe) / ref_fe - 1) * before
let e_bias = abs(i(vsbias) / ref_bias - 1) * before
let e_ramp = e_ota1
let e_ramp = (e_ramp gt e_ota2) * e_ramp + (e_ramp le e_ota2) * e_ota2
let e_ramp = (e_ramp gt e_cmp) * e_ramp + (e_ramp le e_cmp) * e_cmp
let e_ramp = (e_ramp gt e_fe) * e_ramp + (e_ramp le e_fe) * e_fe
let e_ramp = (e_ramp gt e_bias) * e_ramp + (e_ramp le e_bias) * e_bias
let t90 = -1
let t_ramp = -1
let v90 = 0.9 * ref_vdda
meas tran t90 when v(vdda)=v90 cross=1
meas tran t_ramp when e_ramp=0.01 cross=last

* RESTART FROM POWER-DOWN
* Errors count from the release at 45 us and start at 100%.
let after = time gt 45.01u
let e_ota1 = abs(i(vsota1) / ref_ota1 - 1) * after + (1 - after)
let e_ota2 = abs(i(vsota2) / ref_ota2 - 1) * after + (1 - after)
let e_cmp = abs(i(vscmp) / ref_cmp - 1) * after + (1 - after)
let e_fe = abs(i(vsfe) / ref_fe - 1) * after + (1 - after)
let e_bias = abs(i(vsbias) / ref_bias - 1) * after + (1 - after)
let e_restart = e_ota1
let e_restart = (e_restart gt e_ota2) * e_restart + (e_restart le e_ota2) * e_ota2
let e_restart = (e_restart gt e_cmp) * e_restart + (e_restart le e_cmp) * e_cmp
let e_restart = (e_restart gt e_fe) * e_restart + (e_restart le e_fe) * e_fe
let e_restart = (e_restart gt e_bias) * e_restart + (e_restart le e_bias) * e_bias
let t_restart = -1
meas tran t_restart when e_restart=0.01 cross=last

if found and t90 gt 0 and t_ramp gt t90
  let settle_us = (t_ramp - t90) * 1e6
  let ib_ota1_ua = ref_ota1 * 1e6
  let ib_ota2_ua = ref_ota2 * 1e6
  let ib_cmp_ua = ref_cmp * 1e6
  let i_frontend_ua = ref_fe * 1e6
  let i_source_ua = ref_fe * 1e6 / 6
  let i_bias_ua = ref_bias * 1e6
  let i_total_ua = (ref_bias + ref_fe) * 1e6
  let vcm_v = ref_vcm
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
  echo "error: the supply ramp, a settled current or its last 1% crossing was not found"
end

* A loop that never restarts leaves every error near 100%, so no crossing is found. The figure is then
* the whole 40 us after the release, which no limit accepts, and a note says so.
if t_restart gt 45.01u
  let restart_us = (t_restart - 45.01u) * 1e6
else
  let restart_us = 40
  echo "note: the bias did not come within 1% of its settled currents in the 40 us after release"
end
echo "restart_us = $&restart_us"

* CURRENT AGAINST THE RESISTOR
* The rppd length moves by -5% and +5% from its 140 um. A current that goes as 1/R gives an exponent of
* -1, one that goes as 1/R^2 gives -2.
alterparam rt_bias rlength=133u
reset
tran 10n 40u 0 20n
let i_short = i(vsfe)[length(time) - 1]
set i_short = "$&i_short"
alterparam rt_bias rlength=147u
reset
tran 10n 40u 0 20n
let i_long = i(vsfe)[length(time) - 1]
set i_long = "$&i_long"
let rppd_exponent = ln($i_long / $i_short) / ln(147 / 133)
echo "rppd_exponent = $&rppd_exponent"
.endc

.end
