* Bootstrapped top-plate sampling switch with a T main path, one side
.subckt sar_sampler VIN TOP SAMPLE SAMPLE_B VCM VDDA VSSA

* isolated p-well of the main path
xiso_main PWELL VDDA VSSA isolbox w=16u l=8u

* main switch, two halves in series
* 268 to 309 ohm in all at slow_hot, against 551 ohm for distortion. Only the top half
* leaks into TOP in hold, so it is the narrow one (6 um leaks 0.14 LSB by b0 at fast_hot).
xmain_in MID GATE VIN PWELL sg13_lv_nmos w=10u l=0.13u ng=2
xmain_top TOP GATE MID PWELL sg13_lv_nmos w=6u l=0.13u ng=2

* midpoint to VCM in hold
* The late gate sits next to MID, since GATE's fall kicks MID below VSSA until it conducts.
xmid_late MID HOLD_SLOW MID_STACK VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xmid_hold MID_STACK SAMPLE_B VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* p-well to VIN while tracking, to VSSA in hold
* xwell_track is long, so that PWELL does not run ahead of TOP after a full-scale step.
xwell_track PWELL GATE VIN PWELL sg13_lv_nmos w=0.3u l=1u ng=1
xwell_late PWELL HOLD_SLOW WELL_STACK VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xwell_hold WELL_STACK SAMPLE_B VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* slow hold
* Crosses mid-supply about 3 ns after the hold edge and 4 ns into tracking at typical.
* The late fall keeps BOOST_LO grounded until TOP has followed a full-scale step, since
* GATE is dragged down with TOP and would pull a released BOOST_LO below VSSA.
xslow_up HOLD_SLOW SAMPLE VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1
xslow_down HOLD_SLOW SAMPLE VSSA VSSA sg13_lv_nmos w=0.15u l=1u ng=1
xslow_load HOLD_SLOW VSSA cap_cmim w=8u l=8u

* boost capacitor
* 296 fF against about 22 fF on GATE, so GATE - VIN is 0.93 VDDA. A 150 fF capacitor
* cost 4 dB of distortion at fast_hot.
xboost BOOST_HI BOOST_LO cap_cmim w=14u l=14u
xcharge_hi VDDA GATE BOOST_HI BOOST_HI sg13_lv_pmos w=1u l=0.13u ng=1

* low plate to VSSA
* xground_fast sets the hold edge together with the GATE pull-down. xground_slow keeps
* BOOST_LO grounded into tracking while GATE takes its charge.
xground_fast BOOST_LO SAMPLE_B VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=2
xground_slow BOOST_LO HOLD_SLOW VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=2
* damps the SAMPLE_B kick through xground_fast and xpull
xboost_load BOOST_LO VSSA cap_cmim w=6u l=6u

* low plate to VIN while tracking
* Weak on purpose (tau about 7 ns). GATE rises with BOOST_LO, and after a full-scale step
* between samples TOP must charge ahead of it to stay within 1.32 V of GATE.
xiso_low BOOST_LO VDDA VSSA isolbox w=4u l=4u
xlift BOOST_LO GATE VIN BOOST_LO sg13_lv_nmos w=0.15u l=2u ng=1

* boost onto GATE
xlink GATE LINK BOOST_HI BOOST_HI sg13_lv_pmos w=4u l=0.13u ng=1
xlink_off VDDA SAMPLE LINK VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xlink_on LINK SAMPLE BOOST_LO VSSA sg13_lv_nmos w=0.15u l=0.3u ng=1
xlink_follow LINK GATE BOOST_LO BOOST_LO sg13_lv_nmos w=0.6u l=0.13u ng=1
* GATE charges over about 1 ns, so BOOST_LO stays near VSSA
xlink_load LINK VSSA cap_cmim w=4.5u l=4.5u

* GATE pull-down, cascoded, into BOOST_LO
* The stack ends on BOOST_LO rather than VSSA, so CASCODE falls no faster than the low
* plate and GATE - CASCODE stays within the boost voltage at every input. CASCODE has its
* own well at its source, so that no junction of the stack forward-biases in the edge.
xiso_cascode CASCODE VDDA VSSA isolbox w=4u l=4u
xcascode GATE VDDA CASCODE CASCODE sg13_lv_nmos w=3u l=0.13u ng=1
xpull CASCODE SAMPLE_B BOOST_LO VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xcascode_hold VDDA SAMPLE_B CASCODE VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xcascode_load CASCODE VSSA cap_cmim w=4u l=4u

* SAMPLE and SAMPLE_B damping
* 38 fF each on the sar_clkgen outputs lowers their overshoot past the rails at fast_hot
xsample_load SAMPLE VSSA cap_cmim w=5u l=5u
xsample_b_load SAMPLE_B VSSA cap_cmim w=5u l=5u

* wire loads
* BOOST_HI includes the n-well of xcharge_hi and xlink, which sits at BOOST_HI
xwire_gate GATE VSSA cparasitic c=4f
xwire_boost BOOST_HI VSSA cparasitic c=5f
xwire_low BOOST_LO VSSA cparasitic c=5f
xwire_mid MID VSSA cparasitic c=1f
xwire_top TOP VSSA cparasitic c=1f

.ends
