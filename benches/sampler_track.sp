sampler_track: top-plate settling, hold droop and distortion of the sampler pair
* A conversion towards 0 and one towards 1023 with their droop, then a coherent sine sampled at 1 MS/s

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdda 1
csupply vdda 0 1n

* inputs from 100 ohm: 0 V on P, full-scale step in hold, then a sine at -0.5 dBFS
vinp_step vinp_step 0 pwl(0 0 1031.25n 0 1032.25n {vref} 1750n {vref} 1800n {vcm})
vinp_sine vinp_src vinp_step sin(0 {0.472*vref} 437500 2000n)
rinp vinp_src vin_p 100
vinn_step vinn_step 0 pwl(0 {vref} 1031.25n {vref} 1032.25n 0 1750n 0 1800n {vcm})
vinn_sine vinn_src vinn_step sin(0 {-0.472*vref} 437500 2000n)
rinn vinn_src vin_n 100

* tracking from the falling edge of cycle 13 to the rising edge of cycle 3, one frame a microsecond
vrequest request_src 0 pwl(0 0 343.75n 0 343.95n {vdd} 687.5n {vdd} 687.7n 0 1343.75n 0 1343.95n {vdd} 1687.5n {vdd} 1687.7n 0 2343.75n 0 2343.95n {vdd} 2687.5n {vdd} 2687.7n 0 3343.75n 0 3343.95n {vdd} 3687.5n {vdd} 3687.7n 0 4343.75n 0 4343.95n {vdd} 4687.5n {vdd} 4687.7n 0 5343.75n 0 5343.95n {vdd} 5687.5n {vdd} 5687.7n 0 6343.75n 0 6343.95n {vdd} 6687.5n {vdd} 6687.7n 0 7343.75n 0 7343.95n {vdd} 7687.5n {vdd} 7687.7n 0 8343.75n 0 8343.95n {vdd} 8687.5n {vdd} 8687.7n 0 9343.75n 0 9343.95n {vdd} 9687.5n {vdd} 9687.7n 0 10343.8n 0 10344n {vdd} 10687.5n {vdd} 10687.7n 0 11343.8n 0 11344n {vdd} 11687.5n {vdd} 11687.7n 0 12343.8n 0 12344n {vdd} 12687.5n {vdd} 12687.7n 0 13343.8n 0 13344n {vdd} 13687.5n {vdd} 13687.7n 0 14343.8n 0 14344n {vdd} 14687.5n {vdd} 14687.7n 0 15343.8n 0 15344n {vdd} 15687.5n {vdd} 15687.7n 0 16343.8n 0 16344n {vdd} 16687.5n {vdd} 16687.7n 0 17343.8n 0 17344n {vdd} 17687.5n {vdd} 17687.7n 0)
.include sampler_clocks.inc

* samplers, with their own supply ammeter
vamp_sampler vdda vdda_sampler 0
xsp vin_p top_p sample sample_b vcm_node vdda_sampler 0 sar_sampler
xsn vin_n top_n sample sample_b vcm_node vdda_sampler 0 sar_sampler

* arrays as one kit capacitor a side, bottom plates stepped as merged capacitor switching
* in the first two frames (all zeros, then all ones), and at VCM for the sine
xarray_p top_p bottom_p cap_cmim w=37.4u l=37.4u
xarray_n top_n bottom_n cap_cmim w=37.4u l=37.4u
vbottom_p bottom_p_src 0 pwl(0 {vcm} 750n {vcm} 750.2n {vcm+0.5*(vref-vcm)} 812.5n {vcm+0.5*(vref-vcm)} 812.7n {vcm+0.75*(vref-vcm)} 875n {vcm+0.75*(vref-vcm)} 875.2n {vcm+0.875*(vref-vcm)} 937.5n {vcm+0.875*(vref-vcm)} 937.7n {vcm+0.9375*(vref-vcm)} 1000n {vcm+0.9375*(vref-vcm)} 1000.2n {vcm+0.96875*(vref-vcm)} 1062.5n {vcm+0.96875*(vref-vcm)} 1062.7n {vcm+0.984375*(vref-vcm)} 1125n {vcm+0.984375*(vref-vcm)} 1125.2n {vcm+0.992188*(vref-vcm)} 1187.5n {vcm+0.992188*(vref-vcm)} 1187.7n {vcm+0.996094*(vref-vcm)} 1250n {vcm+0.996094*(vref-vcm)} 1250.2n {vcm+0.998047*(vref-vcm)} 1312.5n {vcm+0.998047*(vref-vcm)} 1312.7n {vcm} 1750n {vcm} 1750.2n {vcm-0.5*vcm} 1812.5n {vcm-0.5*vcm} 1812.7n {vcm-0.75*vcm} 1875n {vcm-0.75*vcm} 1875.2n {vcm-0.875*vcm} 1937.5n {vcm-0.875*vcm} 1937.7n {vcm-0.9375*vcm} 2000n {vcm-0.9375*vcm} 2000.2n {vcm-0.96875*vcm} 2062.5n {vcm-0.96875*vcm} 2062.7n {vcm-0.984375*vcm} 2125n {vcm-0.984375*vcm} 2125.2n {vcm-0.992188*vcm} 2187.5n {vcm-0.992188*vcm} 2187.7n {vcm-0.996094*vcm} 2250n {vcm-0.996094*vcm} 2250.2n {vcm-0.998047*vcm} 2312.5n {vcm-0.998047*vcm} 2312.7n {vcm})
rbottom_p bottom_p_src bottom_p 100
vbottom_n bottom_n_src 0 pwl(0 {vcm} 750n {vcm} 750.2n {vcm-0.5*vcm} 812.5n {vcm-0.5*vcm} 812.7n {vcm-0.75*vcm} 875n {vcm-0.75*vcm} 875.2n {vcm-0.875*vcm} 937.5n {vcm-0.875*vcm} 937.7n {vcm-0.9375*vcm} 1000n {vcm-0.9375*vcm} 1000.2n {vcm-0.96875*vcm} 1062.5n {vcm-0.96875*vcm} 1062.7n {vcm-0.984375*vcm} 1125n {vcm-0.984375*vcm} 1125.2n {vcm-0.992188*vcm} 1187.5n {vcm-0.992188*vcm} 1187.7n {vcm-0.996094*vcm} 1250n {vcm-0.996094*vcm} 1250.2n {vcm-0.998047*vcm} 1312.5n {vcm-0.998047*vcm} 1312.7n {vcm} 1750n {vcm} 1750.2n {vcm+0.5*(vref-vcm)} 1812.5n {vcm+0.5*(vref-vcm)} 1812.7n {vcm+0.75*(vref-vcm)} 1875n {vcm+0.75*(vref-vcm)} 1875.2n {vcm+0.875*(vref-vcm)} 1937.5n {vcm+0.875*(vref-vcm)} 1937.7n {vcm+0.9375*(vref-vcm)} 2000n {vcm+0.9375*(vref-vcm)} 2000.2n {vcm+0.96875*(vref-vcm)} 2062.5n {vcm+0.96875*(vref-vcm)} 2062.7n {vcm+0.984375*(vref-vcm)} 2125n {vcm+0.984375*(vref-vcm)} 2125.2n {vcm+0.992188*(vref-vcm)} 2187.5n {vcm+0.992188*(vref-vcm)} 2187.7n {vcm+0.996094*(vref-vcm)} 2250n {vcm+0.996094*(vref-vcm)} 2250.2n {vcm+0.998047*(vref-vcm)} 2312.5n {vcm+0.998047*(vref-vcm)} 2312.7n {vcm})
rbottom_n bottom_n_src bottom_n 100

* top-plate wiring and comparator input
xload_p top_p 0 cparasitic c=30f
xload_n top_n 0 cparasitic c=30f

.save v(top_p) v(top_n) v(vinp_src) v(vinn_src) v(vdda) i(vamp_sampler)

.tran 0.5n 18697.5n uic

.control
set num_threads=1
run

* end of the second tracking window, after the full-scale step
meas tran source_p find v(vinp_src) at=1687.2n > /dev/null
meas tran plate_p find v(top_p) at=1687.2n > /dev/null
meas tran source_n find v(vinn_src) at=1687.2n > /dev/null
meas tran plate_n find v(top_n) at=1687.2n > /dev/null
let settle_p = source_p - plate_p
let settle_n = source_n - plate_n

* One side LSB is 0.977 mV. The step moves the sides in opposite directions, so a side
* error in these units equals the differential error in 1.95 mV LSB.
let side_lsb = 1.0/1024
let track_error_lsb = max(abs(settle_p), abs(settle_n)) / side_lsb
echo "track_error_lsb = $&track_error_lsb"

* hold droop up to the b0 decision, 3 ns after the falling clock edge of cycle 12
* The drift between bottom-plate steps is read 3 ns after one step and 0.5 ns before the
* next, and scaled to the whole interval, so the charge shared at each step (with the
* junctions' own nonlinearity) does not count. The first interval runs from the sampling
* edge and is read from 15 ns on, once the p-well and the midpoint have settled in hold,
* since their coupling is part of the held sample and not a loss. A reading that fails
* leaves its default in place, and then no droop figure is printed.
let lsb = 2.0/1024
let droop = vector(4)
let failed = 0
let conversion = 0
while conversion < 2
  let start = 687.5e-9 + conversion*1e-6
  let decision = start + 9*62.5e-9 + 31.25e-9 + 3e-9
  let side = 0
  while side < 2
    let total = 0
    let interval = 0
    while interval < 10
      let begin = start + 62.5e-9*interval
      let finish = begin + 62.5e-9
      if interval eq 9
        let finish = decision
      end
      let first = begin + 3e-9
      if interval eq 0
        let first = begin + 15e-9
      end
      let last = finish - 0.5e-9
      let early = 1e3
      let late = -1e3
      if side eq 0
        meas tran early find v(top_p) at=$&first > /dev/null
        meas tran late find v(top_p) at=$&last > /dev/null
      else
        meas tran early find v(top_n) at=$&first > /dev/null
        meas tran late find v(top_n) at=$&last > /dev/null
      end
      if early eq 1e3
        let failed = failed + 1
      end
      if late eq -1e3
        let failed = failed + 1
      end
      let total = total + (late - early)*(finish - begin)/(last - first)
      let interval = interval + 1
    end
    let droop[2*conversion + side] = total
    let side = side + 1
  end
  let conversion = conversion + 1
end
let droop_zero_lsb = abs(droop[0] - droop[1])/lsb
let droop_full_lsb = abs(droop[2] - droop[3])/lsb
let droop_lsb = max(droop_zero_lsb, droop_full_lsb)
let droop_side_lsb = vecmax(abs(droop))/lsb
if failed eq 0
  echo "droop_lsb = $&droop_lsb"
  echo "droop_zero_lsb = $&droop_zero_lsb"
  echo "droop_full_lsb = $&droop_full_lsb"
  echo "droop_side_lsb = $&droop_side_lsb"
else
  echo "droop: $&failed readings failed"
end

* held samples, 30 ns after each sampling edge
let held = vector(16)
meas tran plus0 find v(top_p) at=2717.5n > /dev/null
meas tran minus0 find v(top_n) at=2717.5n > /dev/null
let held[0] = plus0 - minus0
meas tran plus1 find v(top_p) at=3717.5n > /dev/null
meas tran minus1 find v(top_n) at=3717.5n > /dev/null
let held[1] = plus1 - minus1
meas tran plus2 find v(top_p) at=4717.5n > /dev/null
meas tran minus2 find v(top_n) at=4717.5n > /dev/null
let held[2] = plus2 - minus2
meas tran plus3 find v(top_p) at=5717.5n > /dev/null
meas tran minus3 find v(top_n) at=5717.5n > /dev/null
let held[3] = plus3 - minus3
meas tran plus4 find v(top_p) at=6717.5n > /dev/null
meas tran minus4 find v(top_n) at=6717.5n > /dev/null
let held[4] = plus4 - minus4
meas tran plus5 find v(top_p) at=7717.5n > /dev/null
meas tran minus5 find v(top_n) at=7717.5n > /dev/null
let held[5] = plus5 - minus5
meas tran plus6 find v(top_p) at=8717.5n > /dev/null
meas tran minus6 find v(top_n) at=8717.5n > /dev/null
let held[6] = plus6 - minus6
meas tran plus7 find v(top_p) at=9717.5n > /dev/null
meas tran minus7 find v(top_n) at=9717.5n > /dev/null
let held[7] = plus7 - minus7
meas tran plus8 find v(top_p) at=10717.5n > /dev/null
meas tran minus8 find v(top_n) at=10717.5n > /dev/null
let held[8] = plus8 - minus8
meas tran plus9 find v(top_p) at=11717.5n > /dev/null
meas tran minus9 find v(top_n) at=11717.5n > /dev/null
let held[9] = plus9 - minus9
meas tran plus10 find v(top_p) at=12717.5n > /dev/null
meas tran minus10 find v(top_n) at=12717.5n > /dev/null
let held[10] = plus10 - minus10
meas tran plus11 find v(top_p) at=13717.5n > /dev/null
meas tran minus11 find v(top_n) at=13717.5n > /dev/null
let held[11] = plus11 - minus11
meas tran plus12 find v(top_p) at=14717.5n > /dev/null
meas tran minus12 find v(top_n) at=14717.5n > /dev/null
let held[12] = plus12 - minus12
meas tran plus13 find v(top_p) at=15717.5n > /dev/null
meas tran minus13 find v(top_n) at=15717.5n > /dev/null
let held[13] = plus13 - minus13
meas tran plus14 find v(top_p) at=16717.5n > /dev/null
meas tran minus14 find v(top_n) at=16717.5n > /dev/null
let held[14] = plus14 - minus14
meas tran plus15 find v(top_p) at=17717.5n > /dev/null
meas tran minus15 find v(top_n) at=17717.5n > /dev/null
let held[15] = plus15 - minus15

* power in every bin but DC and the fundamental, against the fundamental
* Seven periods over 16 samples put harmonics 2 to 8 on bins 2, 5, 4, 3, 6, 1 and 8, so every
* bin but 0 and 7 is distortion. The Nyquist bin has no mirror and is halved.
let index = vector(16)
let fundamental = 0
let rest = 0
let bin = 1
while bin <= 8
  let angle = 2*pi*bin*index/16
  let real_part = mean(held*cos(angle))
  let imag_part = mean(held*sin(angle))
  let power = real_part^2 + imag_part^2
  if bin eq 8
    let power = power/2
  end
  if bin eq 7
    let fundamental = power
  else
    let rest = rest + power
  end
  let bin = bin + 1
end
let distortion_dbc = 10*log10(rest/fundamental)
echo "distortion_dbc = $&distortion_dbc"

* supply charge over the 16 sine conversions
meas tran supply_charge integ i(vamp_sampler) from=2687.5n to=18687.5n > /dev/null
meas tran supply_voltage avg v(vdda) from=2687.5n to=18687.5n > /dev/null
let sampler_power_uw = supply_charge * supply_voltage / 16e-6 / 2 * 1e6
echo "sampler_power_uw = $&sampler_power_uw"

.endc
.end
