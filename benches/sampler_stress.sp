sampler_stress: terminal voltages of both samplers over the conversion frame
* Conversions towards 0 and 1023, with a rail-to-rail input step in hold before each tracking phase

* supply ramped from zero, so the first tracking phase follows power-up
vsupply vdd_src 0 pwl(0 0 50n {vdd})
rsupply vdd_src vdda 1
csupply vdda 0 1n

* inputs from 100 ohm, rail-to-rail steps in hold at cycles 16.5 and 32.5
vinp_src vinp_src 0 pwl(0 0 1031.25n 0 1032.25n {vref} 2031.25n {vref} 2032.25n 0)
rinp vinp_src vin_p 100
vinn_src vinn_src 0 pwl(0 {vref} 1031.25n {vref} 1032.25n 0 2031.25n 0 2032.25n {vref})
rinn vinn_src vin_n 100

* tracking from the falling edge of cycle 13 to the rising edge of cycle 3
vrequest request_src 0 pwl(0 0 343.75n 0 343.95n {vdd} 687.5n {vdd} 687.7n 0 1343.75n 0 1343.95n {vdd} 1687.5n {vdd} 1687.7n 0 2343.75n 0 2343.95n {vdd} 2687.5n {vdd} 2687.7n 0)
.include sampler_clocks.inc

* samplers
xsp vin_p top_p sample sample_b vcm_node vdda 0 sar_sampler
xsn vin_n top_n sample sample_b vcm_node vdda 0 sar_sampler

* arrays as one kit capacitor a side, bottom plates stepped as merged capacitor switching
* The first conversion is all zeros (P groups to VREF), the second all ones.
xarray_p top_p bottom_p cap_cmim w=37.4u l=37.4u
xarray_n top_n bottom_n cap_cmim w=37.4u l=37.4u
vbottom_p bottom_p_src 0 pwl(0 {vcm} 750n {vcm} 750.2n {vcm+0.5*(vref-vcm)} 812.5n {vcm+0.5*(vref-vcm)} 812.7n {vcm+0.75*(vref-vcm)} 875n {vcm+0.75*(vref-vcm)} 875.2n {vcm+0.875*(vref-vcm)} 937.5n {vcm+0.875*(vref-vcm)} 937.7n {vcm+0.9375*(vref-vcm)} 1000n {vcm+0.9375*(vref-vcm)} 1000.2n {vcm+0.96875*(vref-vcm)} 1062.5n {vcm+0.96875*(vref-vcm)} 1062.7n {vcm+0.984375*(vref-vcm)} 1125n {vcm+0.984375*(vref-vcm)} 1125.2n {vcm+0.992188*(vref-vcm)} 1187.5n {vcm+0.992188*(vref-vcm)} 1187.7n {vcm+0.996094*(vref-vcm)} 1250n {vcm+0.996094*(vref-vcm)} 1250.2n {vcm+0.998047*(vref-vcm)} 1312.5n {vcm+0.998047*(vref-vcm)} 1312.7n {vcm} 1750n {vcm} 1750.2n {vcm-0.5*vcm} 1812.5n {vcm-0.5*vcm} 1812.7n {vcm-0.75*vcm} 1875n {vcm-0.75*vcm} 1875.2n {vcm-0.875*vcm} 1937.5n {vcm-0.875*vcm} 1937.7n {vcm-0.9375*vcm} 2000n {vcm-0.9375*vcm} 2000.2n {vcm-0.96875*vcm} 2062.5n {vcm-0.96875*vcm} 2062.7n {vcm-0.984375*vcm} 2125n {vcm-0.984375*vcm} 2125.2n {vcm-0.992188*vcm} 2187.5n {vcm-0.992188*vcm} 2187.7n {vcm-0.996094*vcm} 2250n {vcm-0.996094*vcm} 2250.2n {vcm-0.998047*vcm} 2312.5n {vcm-0.998047*vcm} 2312.7n {vcm})
rbottom_p bottom_p_src bottom_p 100
vbottom_n bottom_n_src 0 pwl(0 {vcm} 750n {vcm} 750.2n {vcm-0.5*vcm} 812.5n {vcm-0.5*vcm} 812.7n {vcm-0.75*vcm} 875n {vcm-0.75*vcm} 875.2n {vcm-0.875*vcm} 937.5n {vcm-0.875*vcm} 937.7n {vcm-0.9375*vcm} 1000n {vcm-0.9375*vcm} 1000.2n {vcm-0.96875*vcm} 1062.5n {vcm-0.96875*vcm} 1062.7n {vcm-0.984375*vcm} 1125n {vcm-0.984375*vcm} 1125.2n {vcm-0.992188*vcm} 1187.5n {vcm-0.992188*vcm} 1187.7n {vcm-0.996094*vcm} 1250n {vcm-0.996094*vcm} 1250.2n {vcm-0.998047*vcm} 1312.5n {vcm-0.998047*vcm} 1312.7n {vcm} 1750n {vcm} 1750.2n {vcm+0.5*(vref-vcm)} 1812.5n {vcm+0.5*(vref-vcm)} 1812.7n {vcm+0.75*(vref-vcm)} 1875n {vcm+0.75*(vref-vcm)} 1875.2n {vcm+0.875*(vref-vcm)} 1937.5n {vcm+0.875*(vref-vcm)} 1937.7n {vcm+0.9375*(vref-vcm)} 2000n {vcm+0.9375*(vref-vcm)} 2000.2n {vcm+0.96875*(vref-vcm)} 2062.5n {vcm+0.96875*(vref-vcm)} 2062.7n {vcm+0.984375*(vref-vcm)} 2125n {vcm+0.984375*(vref-vcm)} 2125.2n {vcm+0.992188*(vref-vcm)} 2187.5n {vcm+0.992188*(vref-vcm)} 2187.7n {vcm+0.996094*(vref-vcm)} 2250n {vcm+0.996094*(vref-vcm)} 2250.2n {vcm+0.998047*(vref-vcm)} 2312.5n {vcm+0.998047*(vref-vcm)} 2312.7n {vcm})
rbottom_n bottom_n_src bottom_n 100

* top-plate wiring and comparator input
xload_p top_p 0 cparasitic c=30f
xload_n top_n 0 cparasitic c=30f

.save vdda vin_p vin_n top_p top_n sample sample_b vcm_node xclocks.sa1 xclocks.sb1
+ xsp.pwell xsp.mid xsp.gate xsp.mid_stack xsp.well_stack xsp.hold_slow xsp.boost_hi xsp.boost_lo xsp.link xsp.cascode
+ xsn.pwell xsn.mid xsn.gate xsn.mid_stack xsn.well_stack xsn.hold_slow xsn.boost_hi xsn.boost_lo xsn.link xsn.cascode

.tran 0.5n 2750n uic

.control
set num_threads=1
run
write sampler_stress.raw

* boost in the first tracking phase after power-up against a later one, same input
meas tran gate_first find v(xsp.gate) at=600n > /dev/null
meas tran gate_later find v(xsp.gate) at=2600n > /dev/null
meas tran input_first find v(vin_p) at=600n > /dev/null
meas tran input_later find v(vin_p) at=2600n > /dev/null
let first_track_boost_v = gate_first - input_first
let later_track_boost_v = gate_later - input_later
echo "first_track_boost_v = $&first_track_boost_v"
echo "later_track_boost_v = $&later_track_boost_v"
.endc
.end
