cmp_noise: sar_comparator input-referred noise, an estimate from .noise

* KLU breaks .noise, and the post script checks that the log names SPARSE
.options sparse

.param trim_code=16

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

* inputs
* Noiseless sources, so that the kT/C of the top plates stays out of this figure. The
* input-referred noise is taken at VINP, which carries the whole differential input.
VINP inp 0 dc {vcm} ac 1
VINN inn 0 dc {vcm}

* LATCH
VLATCH latch_s 0 dc {vdd} pulse(0 {vdd} 1n 150p 150p 10n 20n)
RLATCH latch_s latch 50

* DI_P and DI_N held for the noise analysis
* The first stage integrates, so it has no DC operating point of its own. For .noise
* we hold both of its outputs at three quarters of the supply, halfway down their
* swing, with LATCH high, and read the difference of the two holding currents
* through noiseless current sensors. The holds sit behind 1 Tohm in the transient and
* 1 mohm in the noise analysis.
VHOLDP holdp 0 dc {0.75*vdd}
VHOLDN holdn 0 dc {0.75*vdd}
RHOLDP holdp xdut.di_p 1e12
RHOLDN holdn xdut.di_n 1e12
HSENSEP sensep 0 VHOLDP 1k
HSENSEN sensen 0 VHOLDN 1k

* latch starts decided
.nodeset v(cmp)=0 v(cmp_b)={vdd}

XDUT inp inn latch trim4 trim3 trim2 trim1 trim0 cmp cmp_b vdda 0 sar_comparator

* logic input
XLN logic cmp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XLP logic cmp vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1
CLOG logic 0 2f

* the supply for the control block
.csparam supply={vdd}


.control
set num_threads=1

* Vectors made after the first analysis would vanish with its plot, so every
* vector is made first.
let half = supply/2
let integration_ns = 0
let bandwidth = 0
let bandwidth_ghz = 0
let input_noise_uv = 0

* integration time, LATCH edge to DI_P at half the supply
tran 5p 4n
meas tran integration trig v(latch) val=$&half rise=1 targ v(xdut.di_p) val=$&half fall=1
let integration_ns = integration*1e9

* White noise integrated for a time T has the noise bandwidth 1/(2T), so the
* analysis stops there. It starts at 1 MHz, since slower noise is a drifting offset
* that the trim and the next conversion see alike.
alter rholdp 1m
alter rholdn 1m
let bandwidth = 0.5/(integration_ns*1e-9)
let bandwidth_ghz = bandwidth/1e9
noise v(sensep, sensen) vinp dec 40 1meg $&bandwidth
setplot noise2
let input_noise_uv = inoise_total*1e6

echo "estimate from .noise, not a transient noise simulation"
print integration_ns bandwidth_ghz input_noise_uv
.endc
