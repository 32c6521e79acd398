* Bottom-plate pair driver of one bit group, both DAC sides
.subckt sar_driver BOTP BOTN DN CM VREF VCM VDDA VSSA size=1

* Side N always takes the opposite rail of side P, so one break-before-make
* chain serves both: PDOWN puts P at VSSA and N at VREF, PUP the reverse.

* Switch widths scale with the group's unit count, with a floor for the small groups.
* The 256 group sets the slope: its step must settle to 0.25 LSB in 29 ns at
* slow_cold through its own switch and the VCM switches of the other 256 units.
.param wvss = {max(0.3u, size*16n)}
.param wref = {max(0.6u, size*40n)}
.param wcmn = {max(0.5u, size*120n)}
.param wcmp = {max(0.5u, size*40n)}

* Gate drivers, each about a fifth to an eighth of the gates it drives. A leg
* NOR drives one side's VSSA gate and the other side's VREF gate inverter, and
* the VCM chain drives the VCM switches of both sides.
.param wpg = {max(0.3u, wref/6)}
.param wleg = {max(0.3u, (wvss + 3*wpg)/6)}
.param wgc = {max(0.3u, wcmn/4)}
.param wgcb = {max(0.3u, size*24n)}
.param wnor = {max(0.3u, size*6n)}

* Side P switches
* VSSA, about 360 ohm for the 256 group at slow_cold
xvss_p BOTP PDOWN VSSA VSSA sg13_lv_nmos w={wvss} l=0.13u ng={max(1, floor(wvss/2u + 0.999))}
* VREF, about 430 ohm for the 256 group at slow_cold
xref_p BOTP REFP_B VREF VDDA sg13_lv_pmos w={wref} l=0.13u ng={max(1, floor(wref/2u + 0.999))}
* At 0.5 V the VCM NMOS has about 0.1 V of overdrive at slow_cold (71 kohm um),
* so it is made wide (2.3 kohm for the 256 group) and sets the settling tail. The PMOS adds
* little at VCM and mainly speeds the return from VREF.
xcmn_p BOTP GC VCM VSSA sg13_lv_nmos w={wcmn} l=0.13u ng={max(1, floor(wcmn/4u + 0.999))}
xcmp_p BOTP GCB VCM VDDA sg13_lv_pmos w={wcmp} l=0.13u ng={max(1, floor(wcmp/4u + 0.999))}

* Side N switches, the same sizes
xvss_n BOTN PUP VSSA VSSA sg13_lv_nmos w={wvss} l=0.13u ng={max(1, floor(wvss/2u + 0.999))}
xref_n BOTN REFN_B VREF VDDA sg13_lv_pmos w={wref} l=0.13u ng={max(1, floor(wref/2u + 0.999))}
xcmn_n BOTN GC VCM VSSA sg13_lv_nmos w={wcmn} l=0.13u ng={max(1, floor(wcmn/4u + 0.999))}
xcmp_n BOTN GCB VCM VDDA sg13_lv_pmos w={wcmp} l=0.13u ng={max(1, floor(wcmp/4u + 0.999))}

* Input inverters
xcmb_p CMB CM VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
xcmb_n CMB CM VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xdnb_p DNB DN VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
xdnb_n DNB DN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* Break-before-make
* Each switch turns on only once the gates of the others are seen off. Leaving VCM, the
* PMOS gate GCB opens first and GC last, and the legs wait for GC. Returning, GC waits
* for both legs.

* PDOWN leg: high when DN is high and CM and GC are low
* CM goes in directly, since a leg and GC would otherwise form a latch that can
* rest with both VSSA and CM high
xdown_pa PDOWN_1 DNB VDDA VDDA sg13_lv_pmos w={3*wleg} l=0.13u ng=1
xdown_pb PDOWN_2 CM PDOWN_1 VDDA sg13_lv_pmos w={3*wleg} l=0.13u ng=1
xdown_pc PDOWN GC PDOWN_2 VDDA sg13_lv_pmos w={3*wleg} l=0.13u ng=1
xdown_na PDOWN DNB VSSA VSSA sg13_lv_nmos w={wleg} l=0.13u ng=1
xdown_nb PDOWN CM VSSA VSSA sg13_lv_nmos w={wleg} l=0.13u ng=1
xdown_nc PDOWN GC VSSA VSSA sg13_lv_nmos w={wleg} l=0.13u ng=1
xrefn_p REFN_B PDOWN VDDA VDDA sg13_lv_pmos w={2*wpg} l=0.13u ng=1
xrefn_n REFN_B PDOWN VSSA VSSA sg13_lv_nmos w={wpg} l=0.13u ng=1

* PUP leg: high when DN, CM and GC are all low
xup_pa PUP_1 DN VDDA VDDA sg13_lv_pmos w={3*wleg} l=0.13u ng=1
xup_pb PUP_2 CM PUP_1 VDDA sg13_lv_pmos w={3*wleg} l=0.13u ng=1
xup_pc PUP GC PUP_2 VDDA sg13_lv_pmos w={3*wleg} l=0.13u ng=1
xup_na PUP DN VSSA VSSA sg13_lv_nmos w={wleg} l=0.13u ng=1
xup_nb PUP CM VSSA VSSA sg13_lv_nmos w={wleg} l=0.13u ng=1
xup_nc PUP GC VSSA VSSA sg13_lv_nmos w={wleg} l=0.13u ng=1
xrefp_p REFP_B PUP VDDA VDDA sg13_lv_pmos w={2*wpg} l=0.13u ng=1
xrefp_n REFP_B PUP VSSA VSSA sg13_lv_nmos w={wpg} l=0.13u ng=1

* VCM chain: GC high when CM is high and both legs are low
xgcx_pa GCX_1 CMB VDDA VDDA sg13_lv_pmos w={3*wnor} l=0.13u ng=1
xgcx_pb GCX_2 PDOWN GCX_1 VDDA sg13_lv_pmos w={3*wnor} l=0.13u ng=1
xgcx_pc GCX PUP GCX_2 VDDA sg13_lv_pmos w={3*wnor} l=0.13u ng=1
xgcx_na GCX CMB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xgcx_nb GCX PDOWN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xgcx_nc GCX PUP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xgcb_p GCB GCX VDDA VDDA sg13_lv_pmos w={2.5*wgcb} l=0.13u ng={max(1, floor(2.5*wgcb/4u + 0.999))}
xgcb_n GCB GCX VSSA VSSA sg13_lv_nmos w={wgcb} l=0.13u ng={max(1, floor(wgcb/4u + 0.999))}
xgc_p GC GCB VDDA VDDA sg13_lv_pmos w={2.5*wgc} l=0.13u ng={max(1, floor(2.5*wgc/4u + 0.999))}
xgc_n GC GCB VSSA VSSA sg13_lv_nmos w={wgc} l=0.13u ng={max(1, floor(wgc/4u + 0.999))}

.ends sar_driver
