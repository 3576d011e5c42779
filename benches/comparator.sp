* rt_comparator: decision delay, resolution and supply current with its real strobe, source and load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/rt_levelup.spice
.include spice/rt_comparator.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vma vdda vdda_cmp 0
vmd vddd vddd_cmp 0

* STROBE
* The phase bit, high in slots 0 and 1 of each 10 us cycle, so the comparator evaluates through phi1 and resets
* in phi2. The sequencer drives both polarities, each through its own inverter.
vph src 0 pulse(0 {vddd} 0 1n 1n 4.999u 10u)
vphb srcb 0 pulse({vddd} 0 0 1n 1n 4.999u 10u)
rsrc src a 1k
rsrcb srcb ab 1k
xinv phl ab vddd 0 sg13g2_inv_1
xinvb phl_b a vddd 0 sg13g2_inv_1
xlu vddd vdda 0 phl phl_b strobe strobe_b rt_levelup

* BIAS
* the sink that the bias block provides
ibias ibias 0 1u

* INPUTS
* Differential input of each cycle, set during phi2 of the cycle before:
* +200m, -1m, +1m, -200m, +1m, +200m, -1m, +0.1m, -0.1m, +200m
vdp dp 0 pwl(0 0.2 6u 0.2 6.1u -1m 16u -1m 16.1u 1m 26u 1m 26.1u -0.2 36u -0.2 36.1u 1m
+ 46u 1m 46.1u 0.2 56u 0.2 56.1u -1m 66u -1m 66.1u 0.1m 76u 0.1m 76.1u -0.1m 86u -0.1m 86.1u 0.2)
* integrator output impedance
binp sp 0 v = 1.2 + v(dp) / 2
binn sn 0 v = 1.2 - v(dp) / 2
rsp sp inp 5k
rsn sn inn 5k
xcp inp 0 cparasitic c=300f
xcn inn 0 cparasitic c=300f

* DEVICE UNDER TEST
xcmp vdda_cmp vddd_cmp 0 inp inn strobe strobe_b ibias out rt_comparator

* BITSTREAM REGISTER
* clocked on the rising clk edge that starts slot 1, 2.5 us after the strobe
vck cks 0 pulse(0 {vddd} 2.5u 1n 1n 1.249u 10u)
rck cks ck 1k
xbck ckl ck vddd 0 sg13g2_buf_1
xreg bs ckl out vddd vddd 0 sg13g2_dfrbpq_1

.tran 10n 100u

.control
set num_threads=1
save v(vdda) v(vddd) v(phl) v(out) v(bs) v(dp) i(vma) i(vmd)
run
let vmid = 0.5 * v(vdda)[0]
let dd = v(vddd)[0]
let dhi = 0.9 * dd
let dlo = 0.1 * dd
let dmid = 0.5 * dd

* DELAY FROM THE LOGIC STROBE TO SETTLED OUTPUT, LEVEL SHIFTER INCLUDED
meas tran fall_1 trig v(phl) val=$&dmid td=9u rise=1 targ v(out) val=$&dlo td=9u fall=1
meas tran rise_2 trig v(phl) val=$&dmid td=19u rise=1 targ v(out) val=$&dhi td=19u rise=1
meas tran fall_3 trig v(phl) val=$&dmid td=29u rise=1 targ v(out) val=$&dlo td=29u fall=1
meas tran rise_4 trig v(phl) val=$&dmid td=39u rise=1 targ v(out) val=$&dhi td=39u rise=1
meas tran fall_6 trig v(phl) val=$&dmid td=59u rise=1 targ v(out) val=$&dlo td=59u fall=1
meas tran rise_7 trig v(phl) val=$&dmid td=69u rise=1 targ v(out) val=$&dhi td=69u rise=1
meas tran fall_8 trig v(phl) val=$&dmid td=79u rise=1 targ v(out) val=$&dlo td=79u fall=1
meas tran rise_9 trig v(phl) val=$&dmid td=89u rise=1 targ v(out) val=$&dhi td=89u rise=1
compose rises values rise_2 rise_4 rise_7 rise_9
compose falls values fall_1 fall_3 fall_6 fall_8
let delay_rise_ns = 1e9 * vecmax(rises)
let delay_fall_ns = 1e9 * vecmax(falls)
let delay_ns = (delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns)) / 2

* DECISIONS AT EACH REGISTER EDGE, AND THE REGISTERED BITS
let expect = vector(10)
compose expect values 1 0 1 0 1 1 0 1 0 1
let wrong_small = 0
let wrong_tiny = 0
let wrong_large = 0
let k = 0
while k < 10
  let t = k * 10u + 2.5u
  meas tran vdec find v(out) at=$&t
  let tq = k * 10u + 3.25u
  meas tran vreg find v(bs) at=$&tq
  let bad = 0
  if expect[k] = 1
    if vdec < dhi
      let bad = 1
    end
    if vreg < dhi
      let bad = 1
    end
  else
    if vdec > dlo
      let bad = 1
    end
    if vreg > dlo
      let bad = 1
    end
  end
  if k = 7 | k = 8
    let wrong_tiny = wrong_tiny + bad
  else
    if k = 1 | k = 2 | k = 4 | k = 6
      let wrong_small = wrong_small + bad
    else
      let wrong_large = wrong_large + bad
    end
  end
  let k = k + 1
end

* smallest tested input that resolves in both directions
let resolve_mv = 200
if wrong_small = 0
  let resolve_mv = 1
  if wrong_tiny = 0
    let resolve_mv = 0.1
  end
end
if wrong_large > 0
  let resolve_mv = 1000
end
let wrong_decisions = wrong_large + wrong_small + wrong_tiny

* SUPPLY CURRENT OVER ONE CYCLE
meas tran ia avg i(vma) from=19u to=29u
meas tran id avg i(vmd) from=19u to=29u
let i_cmp_ua = 1e6 * abs(ia)
let i_cmp_vddd_ua = 1e6 * abs(id)

print delay_ns delay_rise_ns delay_fall_ns resolve_mv wrong_decisions i_cmp_ua i_cmp_vddd_ua
rusage all
.endc
.end
