cmp_decide: sar_comparator decision time on 0.98 mV past its trip point

.param trim_code=0 overdrive_sign=1
.param vin_test=0
.param force_mv=10

* supply
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
CSUP vdda 0 1n

* trim code
VT4 t4s 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
VT3 t3s 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
VT2 t2s 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
VT1 t1s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
VT0 t0s 0 {vdd*(trim_code-2*floor(trim_code/2))}
RT4 t4s trim4 1k
RT3 t3s trim3 1k
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k

* LATCH from a kit-sized buffer, evaluate 2 to 12 ns and from 43.25 ns
VBUF vbuf 0 {vdd}
VCK cks 0 pwl(0 0 2n 0 2.15n {vdd} 12n {vdd} 12.15n 0 43.25n 0 43.4n {vdd})
RCK cks ckin 50
XB1N ckb ckin 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XB1P ckb ckin vbuf vbuf sg13_lv_pmos w=1.12u l=0.13u ng=1
XB2N latch ckb 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4
XB2P latch ckb vbuf vbuf sg13_lv_pmos w=4.48u l=0.13u ng=4

* top plates
* Each top plate floats on its 2.1 pF array as in hold. The bleed sets the test level
* at the operating point, and the bottom plates step the forcing input in and out.
VBP bps 0 pwl(0 {vcm} 1n {vcm} 1.2n {vcm-overdrive_sign*force_mv*0.5m} 12.5n {vcm-overdrive_sign*force_mv*0.5m} 12.7n {vcm})
VBN bns 0 pwl(0 {vcm} 1n {vcm} 1.2n {vcm+overdrive_sign*force_mv*0.5m} 12.5n {vcm+overdrive_sign*force_mv*0.5m} 12.7n {vcm})
RBP bps botp 500
RBN bns botn 500
CARP botp inp 2.1p
CARN botn inn 2.1p
CPP inp 0 30f
CPN inn 0 30f
VLP levp 0 {vcm+vin_test/2}
VLN levn 0 {vcm-vin_test/2}
* 10 Mohm keeps the gate leakage drop under 10 uV and lets the top plate float for the run
RLP levp inp 10meg
RLN levn inn 10meg

* the latch would otherwise start from its metastable point
.nodeset v(cmp)=0 v(cmp_b)={vdd}

XDUT inp inn latch trim4 trim3 trim2 trim1 trim0 cmp cmp_b vdda 0 sar_comparator

* logic input
XLN logic cmp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XLP logic cmp vbuf vbuf sg13_lv_pmos w=1.12u l=0.13u ng=1
XWL cmp 0 cparasitic c=5f
CLOG logic 0 2f

.save v(latch) v(cmp) v(vdda) v(sign) i(vsup) i(vbuf)

* A breakpoint every 10 ps through the second evaluation keeps the timestep noise of the
* regeneration well under the 5 uV resolution of the search.
VTICK tick 0 pulse(0 1m 43n 10p 10p 0 20p)
RTICK tick 0 1k

* the sign as a node, so that the control block can read it
VSG sign 0 {overdrive_sign}
RSG sign 0 1k

.control
set num_threads=1
let half = 0
let sign = 0
let level = 0
let low = -40e-3
let high = 40e-3
let decision = 0
let expected = 0
let count = 0
let ok = 1
let value = 0
let common = (@vlp[dc] + @vln[dc])/2
let cmp_edge = -1
let latch_edge = -1

* bracket of the trip point
foreach bound -40e-3 40e-3
  let value = common + $bound/2
  alter vlp dc = $&value
  let value = common - $bound/2
  alter vln dc = $&value
  tran 0.5n 48n
  meas tran cmp_end find v(cmp) at=47.9n
  let half = v(vdda)[0]/2
  let sign = v(sign)[0]
  let decision = cmp_end gt half
  let expected = $bound gt 0
  if decision ne expected
    echo "no trip point within 40 mV at $bound"
    let ok = 0
  end
end

* bisection, each trial after one cycle forced the other way
while count lt 12
  let level = (low + high)/2
  let value = common + level/2
  alter vlp dc = $&value
  let value = common - level/2
  alter vln dc = $&value
  tran 0.5n 48n
  meas tran cmp_end find v(cmp) at=47.9n
  if cmp_end gt half
    let high = level
  else
    let low = level
  end
  let count = count + 1
end
let level = (low + high)/2
let trip_mv = level*1e3
echo "trip_mv = $&trip_mv"

* timed trial
let level = level + sign*0.98e-3
let value = common + level/2
alter vlp dc = $&value
let value = common - level/2
alter vln dc = $&value
tran 10p 52n
meas tran cmp_before find v(cmp) at=43n
meas tran latch_edge when v(latch)=$&half rise=2
if sign gt 0
  let decision = cmp_before lt half
  meas tran cmp_edge when v(cmp)=$&half rise=1 from=43n
else
  let decision = cmp_before gt half
  meas tran cmp_edge when v(cmp)=$&half fall=1 from=43n
end
if decision eq 0
  echo "the cycle before the timed trial did not force the opposite decision"
  let ok = 0
end

* one whole cycle of the forced decision, from the first LATCH edge
meas tran supply_charge integ i(vsup) from=2n to=43.25n
meas tran buffer_charge integ i(vbuf) from=2n to=43.25n
let energy_pj = -supply_charge*2*half*1e12
let latch_energy_pj = -buffer_charge*2*half*1e12
echo "energy_pj = $&energy_pj"
echo "latch_energy_pj = $&latch_energy_pj"

if cmp_edge lt 0
  let ok = 0
end
if latch_edge lt 0
  let ok = 0
end
if ok eq 1
  let decide_ns = (cmp_edge - latch_edge)*1e9
  echo "decide_ns = $&decide_ns"
else
  echo "decide_ns = failed"
end
.endc

.end
