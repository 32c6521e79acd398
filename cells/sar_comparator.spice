.subckt sar_comparator INP INN LATCH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP CMP_B VDDA VSSA

* clock complement
XMLBN LATCH_B LATCH VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMLBP LATCH_B LATCH VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* first stage
XMT1 TAIL1 LATCH VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
* 6.3 um2 a device, so 2.2 mV sigma for the pair alone
XM1 DI_P INP TAIL1 VSSA sg13_lv_nmos w=7u l=0.9u ng=2
XM2 DI_N INN TAIL1 VSSA sg13_lv_nmos w=7u l=0.9u ng=2
XMR1 DI_P LATCH VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMR2 DI_N LATCH VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* second stage
* A weak tail and long latch PMOS keep the outputs low until the first stage has gain,
* so the latch PMOS adds under 1 mV of offset sigma.
XMT2 TAIL2 LATCH_B VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
* 2.8 um of gate loads DI_P and DI_N, and with the trim units sets the trim step
XMI1 OUTP DI_P VSSA VSSA sg13_lv_nmos w=2.8u l=0.5u ng=1
XMI2 OUTN DI_N VSSA VSSA sg13_lv_nmos w=2.8u l=0.5u ng=1
XMLP1 OUTP OUTN TAIL2 VDDA sg13_lv_pmos w=2u l=0.5u ng=1
XMLP2 OUTN OUTP TAIL2 VDDA sg13_lv_pmos w=2u l=0.5u ng=1
XMLN1 OUTP OUTN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMLN2 OUTN OUTP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* the second stage rests low, so both latch inputs would be set without these inverters
XMSN SET_B OUTP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP SET_B OUTP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMRN RESET_B OUTN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRP RESET_B OUTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* set-reset latch
XMAN1 CMP SET_B NA1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMAN2 NA1 CMP_B VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMAP1 CMP SET_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMAP2 CMP CMP_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMBN1 CMP_B RESET_B NB1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMBN2 NB1 CMP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMBP1 CMP_B RESET_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMBP2 CMP_B CMP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* trim drivers
* Both arrays hang on inverters whose width follows the bit weight, so every unit sees
* the same source resistance and code 16 stays balanced while the nodes fall.
XMC4N T4_B TRIM4 VSSA VSSA sg13_lv_nmos w=4.8u l=0.13u ng=4
XMC4P T4_B TRIM4 VDDA VDDA sg13_lv_pmos w=9.6u l=0.13u ng=4
XMD4N T4_D T4_B VSSA VSSA sg13_lv_nmos w=4.8u l=0.13u ng=4
XMD4P T4_D T4_B VDDA VDDA sg13_lv_pmos w=9.6u l=0.13u ng=4
XMC3N T3_B TRIM3 VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u ng=2
XMC3P T3_B TRIM3 VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u ng=2
XMD3N T3_D T3_B VSSA VSSA sg13_lv_nmos w=2.4u l=0.13u ng=2
XMD3P T3_D T3_B VDDA VDDA sg13_lv_pmos w=4.8u l=0.13u ng=2
XMC2N T2_B TRIM2 VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1
XMC2P T2_B TRIM2 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1
XMD2N T2_D T2_B VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1
XMD2P T2_D T2_B VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1
XMC1N T1_B TRIM1 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
XMC1P T1_B TRIM1 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XMD1N T1_D T1_B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
XMD1P T1_D T1_B VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XMC0N T0_B TRIM0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMC0P T0_B TRIM0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD0N T0_D T0_B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD0P T0_D T0_B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
* drivers of the fixed units
XMXN T_LOW VDDA VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMXP T_LOW VDDA VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMYN T_HIGH VSSA VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMYP T_HIGH VSSA VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* trim array on DI_P
* Every unit is its own device, as drawn, so that each draws its own mismatch. The 0.16 um
* length sets the step to about 0.62 mV on the extracted cell, whose wiring nearly doubles
* the load on DI_P and DI_N.
* A unit loads its node when its source and drain sit at VSSA (channel inverted) and
* barely when they sit at VDDA, so DI_P takes the complements and DI_N the true bits.
XTP400 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP401 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP402 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP403 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP404 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP405 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP406 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP407 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP408 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP409 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP410 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP411 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP412 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP413 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP414 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP415 T4_B DI_P T4_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP300 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP301 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP302 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP303 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP304 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP305 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP306 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP307 T3_B DI_P T3_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP200 T2_B DI_P T2_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP201 T2_B DI_P T2_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP202 T2_B DI_P T2_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP203 T2_B DI_P T2_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP100 T1_B DI_P T1_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP101 T1_B DI_P T1_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTP000 T0_B DI_P T0_B VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
* never loads, to match the fixed unit of DI_N
XTPX T_HIGH DI_P T_HIGH VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1

* trim array on DI_N
XTN400 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN401 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN402 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN403 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN404 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN405 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN406 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN407 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN408 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN409 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN410 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN411 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN412 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN413 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN414 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN415 T4_D DI_N T4_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN300 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN301 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN302 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN303 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN304 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN305 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN306 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN307 T3_D DI_N T3_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN200 T2_D DI_N T2_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN201 T2_D DI_N T2_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN202 T2_D DI_N T2_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN203 T2_D DI_N T2_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN100 T1_D DI_N T1_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN101 T1_D DI_N T1_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
XTN000 T0_D DI_N T0_D VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1
* always loads, so code 16 balances the two nodes
XTNX T_LOW DI_N T_LOW VSSA sg13_lv_nmos w=0.15u l=0.16u ng=1

.ends
