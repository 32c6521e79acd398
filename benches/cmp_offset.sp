cmp_offset: sar_comparator trip points over the trim code and the production trim

.param trim_code=16
.param vin_test=0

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

* LATCH from a kit-sized buffer, one evaluation from 0.5 ns
VBUF vbuf 0 {vdd}
VCK cks 0 pwl(0 0 0.5n 0 0.65n {vdd})
RCK cks ckin 50
XB1N ckb ckin 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XB1P ckb ckin vbuf vbuf sg13_lv_pmos w=1.12u l=0.13u ng=1
XB2N latch ckb 0 0 sg13_lv_nmos w=2.96u l=0.13u ng=4
XB2P latch ckb vbuf vbuf sg13_lv_pmos w=4.48u l=0.13u ng=4

* top plates, floating on their arrays with the test level set at the operating point
RBP vcm_bottom botp 500
RBN vcm_bottom botn 500
VBOT vcm_bottom 0 {vcm}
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

.save v(cmp) v(vdda)

.control
set num_threads=1
let supply = @vsup[dc]
let common = @vbot[dc]
let half = supply/2
let trips = vector(32)*0
let done = vector(32)*0
let wide = vector(32)*0
let jobs = vector(8)*0 - 1
let code = 16
let job = 0
let low = 0
let high = 0
let level = 0
let count = 0
let steps = 0
let narrow = 0
let expected = 0
let slope = 0
let value = 0
let bit = 0
let decision = 0
let first_decision = 0
let trial_index = 0
let direction = 1
let stepping = 1
let change = -1
let kept = -1
let ok = 1
let missed = 0
let low_start = 0
let high_start = 0

* Each trial starts from the reset state at the operating point and evaluates once.
* A 10 ps step limit keeps the timestep noise of the regeneration well under 10 uV.

* production trim: inputs shorted, step the code from 0 until the decision changes
* The decision is monotonic in the code, so we read codes 0 and 16 and then step from
* 16 towards the change. That finds the code that stepping from 0 finds, in a third of
* the trials.
alter vlp dc = $&common
alter vln dc = $&common
let code = 0
let trial_index = 0
let direction = 1
let stepping = 1
while stepping eq 1
  let bit = supply*(floor(code/16) - 2*floor(code/32))
  alter vt4 dc = $&bit
  let bit = supply*(floor(code/8) - 2*floor(code/16))
  alter vt3 dc = $&bit
  let bit = supply*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&bit
  let bit = supply*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&bit
  let bit = supply*(code - 2*floor(code/2))
  alter vt0 dc = $&bit
  tran 10p 3n
  meas tran cmp_end find v(cmp) at=2.9n
  let decision = cmp_end gt half
  if trial_index eq 0
    let first_decision = decision
    let code = 16
  else
    if trial_index eq 1
      if decision ne first_decision
        let change = 16
        let direction = -1
      end
    else
      if decision ne first_decision
        let change = code
        if direction gt 0
          let stepping = 0
        end
      else
        if direction lt 0
          let stepping = 0
        end
      end
    end
    let code = code + direction
    if code lt 1
      let stepping = 0
    end
    if code gt 31
      let stepping = 0
    end
  end
  let trial_index = trial_index + 1
end

* trip points: code 16, the ends, the MSB transition and the codes around the change
let jobs[0] = 16
let jobs[1] = 0
let jobs[2] = 31
let jobs[3] = 15
if change gt 0
  let jobs[4] = change - 1
  let jobs[5] = change
  if change ge 2
    let jobs[6] = change - 2
  end
  if change le 30
    let jobs[7] = change + 1
  end
else
  echo "the decision never changed over the trim range"
end

let job = 0
while job lt 8
  let code = jobs[job]
  let job = job + 1
  if code lt 0
    continue
  end
  if done[code] eq 1
    continue
  end
  let steps = 12
  let narrow = 0
  if code eq 16
    let steps = 14
    let low = -40e-3
    let high = 40e-3
  else
    if code eq 0
      let low = trips[16] - 40e-3
      let high = trips[16]
      let steps = 9
    else
      if code eq 31
        let low = trips[16]
        let high = trips[16] + 40e-3
        let steps = 9
      else
        let slope = (trips[31] - trips[0])/31
        let expected = trips[16] + (code - 16)*slope
        let low = expected - 1e-3
        let high = expected + 1e-3
        let steps = 9
        let narrow = 1
        if wide[code] eq 1
          let narrow = 0
          let low = expected - 6e-3
          let high = expected + 6e-3
          let steps = 12
        end
      end
    end
  end
  let low_start = low
  let high_start = high

  let bit = supply*(floor(code/16) - 2*floor(code/32))
  alter vt4 dc = $&bit
  let bit = supply*(floor(code/8) - 2*floor(code/16))
  alter vt3 dc = $&bit
  let bit = supply*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&bit
  let bit = supply*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&bit
  let bit = supply*(code - 2*floor(code/2))
  alter vt0 dc = $&bit

  let count = 0
  while count lt steps
    let level = (low + high)/2
    let value = common + level/2
    alter vlp dc = $&value
    let value = common - level/2
    alter vln dc = $&value
    tran 10p 3n
    meas tran cmp_end find v(cmp) at=2.9n
    if cmp_end gt half
      let high = level
    else
      let low = level
    end
    let count = count + 1
  end

  * a bisection that never moved one end has its trip point outside the bracket
  let missed = (low eq low_start) + (high eq high_start)
  if missed eq 0
    let trips[code] = (low + high)/2
    let done[code] = 1
  else
    if narrow eq 1
      echo "trip point of code $&code outside its first bracket, searching wider"
      let wide[code] = 1
      let job = job - 1
    else
      echo "trip point of code $&code outside its bracket"
      let ok = 0
    end
  end
end
let trips = trips*1e3

* of the two codes around the change, keep the one whose trip point is nearer zero
* and with no change, the end of the range nearer zero
if change gt 0
  let value = abs(trips[change])
  let expected = abs(trips[change-1])
  if value lt expected
    let kept = change
  else
    let kept = change - 1
  end
else
  let kept = 31
  if abs(trips[0]) lt abs(trips[31])
    let kept = 0
  end
end

* steps: the MSB transition and every step between the codes searched around the change
let largest_step_mv = trips[16] - trips[15]
let smallest_step_mv = largest_step_mv
let msb_step_mv = largest_step_mv
let code = 1
while code le 31
  let value = done[code] + done[code-1]
  if value eq 2
    let value = trips[code] - trips[code-1]
    if abs(value) gt abs(largest_step_mv)
      let largest_step_mv = value
    end
    if value lt smallest_step_mv
      let smallest_step_mv = value
    end
  end
  let code = code + 1
end
let largest_step_mv = abs(largest_step_mv)

let offset_untrimmed_mv = trips[16]
let range_low_mv = trips[0]
let range_high_mv = trips[31]
let range_margin_mv = -range_low_mv
if range_high_mv lt range_margin_mv
  let range_margin_mv = range_high_mv
end
let offset_trimmed_mv = abs(trips[kept])
let kept_code = kept
let change_code = change
let offset_kept_mv = trips[kept]

if ok eq 1
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "range_margin_mv = $&range_margin_mv"
  echo "offset_trimmed_mv = $&offset_trimmed_mv"
  echo "largest_step_mv = $&largest_step_mv"
else
  echo "offset_untrimmed_mv = failed"
  echo "range_margin_mv = failed"
  echo "offset_trimmed_mv = failed"
  echo "largest_step_mv = failed"
end
echo "smallest_step_mv = $&smallest_step_mv"
echo "msb_step_mv = $&msb_step_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "offset_kept_mv = $&offset_kept_mv"
echo "kept_code = $&kept_code"
echo "change_code = $&change_code"
.endc
.end
