# fusain-sar datasheet

fusain-sar is a 10-bit, 1 MS/s fully differential SAR ADC for the analog front end of a
microcontroller. It is built from the 1.2 V core MOS of IHP SG13G2 and runs from 1.08 to 1.32 V
and -40 to 85 C. One conversion takes 16 cycles of a 16 MHz clock. The input range is plus and
minus 1.0 V differential around a 0.5 V common mode, so one LSB is 1.95 mV.

## Design

```
                            bottom plates                     TRIM[4:0]
 VINP --[sar_sampler]--+--[sar_cdac P]<--+                         |
                       |                 |                  +------v---------+
                       +----- TOPP ------|----------------->| sar_comparator |---CMP---+
                                         |                  |                |         |
                       +----- TOPN ------|----------------->| + trim array   |         |
                       |                 |                  +------^---------+         |
 VINN --[sar_sampler]--+--[sar_cdac N]<--+                         | LATCH             v
           ^                             |                         |             +------------+
           |                    +--------+--------+                |             |  sar_ctrl  |--> DOUT[9:0]
           |      VREF, VCM --->|  9 x sar_driver |<---- CM[8:0], DN[8:0] -------|  (16 MHz)  |--> DVALID
           |                    +-----------------+                |             +--^---^---^-+
           | SAMPLE, SAMPLE_B (both samplers)                      |                |   |   |
     +-----+-------------------------------------------------------+-----+     CLK  |   |   |
     | sar_clkgen: clock buffer, LATCH, SAMPLE, SAMPLE_B                 |----------+   |   |
     |                                                                   |<-------------+   |
     +---------------^---------------------------------------------------+  CMP_EN,         |
                     |                                                      SAMPLE_REQ      |
                   CLK_IN                                                           RST_N --+
```

The input is sampled onto the top plates of two capacitor arrays, one a side, each of 2^9 unit
cap_cmim (1.6 um square, 4.1 fF, 2.1 pF a side) plus a dummy unit. The bottom plates rest at VCM
while the input is tracked. Once the sampling switches open, the comparator decides the MSB on the
held input with no switching at all. Each following step moves one bit group of bottom plates,
and the comparator decides the next bit, until all ten bits are known.

The array uses merged capacitor switching. For a 1 (top P above top N, CMP high), group k of
side P goes from VCM down to VSSA and group k of side N goes up to VREF, and for a 0 the reverse.
Each step moves each top plate by 2^k x 0.977 mV towards the other, so both plates converge on
VCM, their common mode stays at VCM through the whole search, and they never leave 0 to 1.0 V.
Because the MSB costs nothing and every later step moves a group from VCM by only half the
reference, an ideal 10-bit array draws about 170 C Vref^2 a conversion on average from VREF,
against about 1363 C Vref^2 with conventional switching (switching_energy, below).

For example, take +0.3 V at the input. The MSB is 1, so group 256 of side P goes to VSSA and
that of side N to VREF. Each top plate moves 0.25 V, which takes 0.5 V from the difference and
leaves -0.2 V. The next bit is therefore 0, group 128 moves the other way and leaves +0.05 V, and
so on down to code 665.

| Block | What it does | Why it looks like this |
|---|---|---|
| sar_sampler | Bootstrapped NMOS switch, one a side. The main path is a T of two series halves whose midpoint is pulled to VCM in hold, in an isolated p-well whose bulk follows the input while tracking. On the hold edge the boost capacitor's low plate is grounded and the gate pulled down in the same instant. | The T stops the held plate leaking through the off switch (droop at most 0.25 LSB by the b0 decision). The single hold edge makes the sampling instant independent of the input (distortion 75 dBc or better). The cascoded pull-down is there to keep every terminal pair within 1.32 V, which fast_hot misses by 19 mV (Open items). |
| sar_cdac | 512 unit cap_cmim a side in binary groups 256 to 1, plus a dummy unit at VCM. Every unit is its own instance. | 1.6 um squares keep kT/C and mismatch in the error budget (0.63 % sigma a unit) with a top-plate gain alpha of at least 0.97 against the parasitics of the comparator, samplers and wiring. |
| sar_driver | One pair driver per bit group, driving side P and side N to VSSA, VCM or VREF from the logic's CM and DN controls, break-before-make. | Every switch, the VCM switches included, is sized so that the group-256 step settles to 0.25 LSB in 29 ns at slow_cold while the rest of the array is held at VCM through its own switches. |
| sar_comparator | Double-tail dynamic latch: an integrating first stage, a cross-coupled second stage and a NAND set-reset latch that holds the decision for the logic. A 5-bit trim array of MOS capacitors loads the first-stage outputs. | It has no static current and no bias. The trim is offset binary with about 0.6 mV steps, which keeps the offset after trim at a third of a millivolt. A cap_cmim is too coarse for steps this small. |
| sar_clkgen | Clock input buffer, the comparator's LATCH (clock low and CMP_EN high), and the SAMPLE and SAMPLE_B buffers to both samplers. | Edges under 200 ps into their loads. |
| sar_ctrl | Synchronous SystemVerilog: a 4-bit cycle counter, the SAR register, the CM and DN controls of the nine groups and the output register. | Plain synchronous logic on sg13g2_stdcell. In the transistor benches it runs as co-simulated RTL (d_cosim with Verilator). |

Reset puts the converter in hold with every bottom plate at VCM and CMP_EN low, so the boost
capacitors charge during reset and the first conversion after reset is valid. No block has a
feedback amplifier or a self-biased bias, so there is nothing to stabilize or start up.

![Drawn comparator with its trim array](sar_comparator.png)

The comparator and its trim array are drawn by `layout/sar_comparator.py` with the kit's PCells.
The input pair is common-centroid with dummies, and the first stage and the trim array are
mirrored about the cell's centre line. The picture is drawn from the GDS of commit 82f79fe by
`python3 scripts/plots.py --plots layout`, which is the layout that every figure below comes from.

## Pins

The pins are the ports of the subcircuit `sar_adc` in `cells/sar_adc.spice`, in this order.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.0 V, common mode 0.5 V | differential input, full scale plus and minus 1.0 V |
| VREF | analog in | 1.0 V | DAC reference |
| VCM | analog in | 0.5 V | bottom-plate rest level and the samplers' T midpoint in hold |
| CLK_IN | in | VDDA (buffered by sar_clkgen) | 16 MHz clock, 50 % duty |
| RST_N | in | VDDD | asynchronous reset, active low, released synchronously |
| TRIM4 to TRIM0 | in | VDDA | comparator trim code, static, offset binary (16 is untrimmed) |
| DOUT9 to DOUT0 | out | VDDD | offset binary code, 0 for -1.0 V and 1023 just below +1.0 V |
| DVALID | out | VDDD | high for one cycle at the end of every conversion |
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply |

## Conversion frame

DAC controls change on the rising clock edge and the comparator decides while the clock is low,
so the array has half a cycle (31 ns) to settle and the comparator half a cycle to decide before
the logic reads it on the next rising edge.

| Cycles | SAMPLE | Bottom plates | Comparator |
|---|---|---|---|
| 13 | rises at the falling edge, half a cycle after the plates return | all back to VCM at the rising edge | idle (CMP_EN low), DOUT loaded, DVALID high |
| 14, 15, 0 to 2 | high (tracking, 5.5 cycles or 344 ns) | at VCM | idle |
| 3 | falls at the rising edge (sampling instant) | at VCM | decides b9 on the held input |
| 4 to 12 | low | group 2^(12-k) set by the previous bit | decides b8 down to b0 |

A conversion is 1 us. DOUT of a sample is valid at DVALID in cycle 13, ten cycles (625 ns) after
its sampling instant, and stays until the next load.

## Operating conditions

The figures below are simulated under these conditions, which the testbenches set up.

| Item | Condition |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V, each through 1 ohm with 1 nF to its ground |
| Temperature | -40 to 85 C |
| VREF | 1.0 V through 10 ohm, with 1 nF to VSSA |
| VCM | 0.5 V through 10 ohm, with 1 nF to VSSA |
| VINP, VINN | each from a 100 ohm source, which each side loads with about 2.1 pF while tracking |
| CLK_IN | 16 MHz, 50 % duty, from a 50 ohm source with 200 ps edges |
| Conversion rate | 1 MS/s |

Sign-off runs at four corners. Passives follow the transistors (wcs with slow, bcs with fast).
Mismatch rows run 30 fixed seeds at typical.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

## Offset trim

The comparator's offset is trimmed once in production, with the inputs shorted:

1. Short VINP to VINN at VCM and set the trim code to 0.
2. Step the code up by one at a time, converting at each code and watching the MSB.
3. Stop where the MSB changes sign, and of the two codes on either side of the change keep the one
   whose trip point is nearer zero.

In silicon, the code to keep is the one whose MSB ones fraction, over many conversions with the
inputs shorted, is nearest one half. The code is then held static on TRIM4 to TRIM0. The offset
left after trim is at most half a step, and the steps are 0.6 to 0.94 mV over the mismatch set.

The testbenches follow the same rule. cmp_offset finds the comparator's trip point at every code
it needs and keeps the code nearer zero. adc_dc trims the whole converter, since the samplers and
the array add offset of their own. It predicts a starting code from the comparator's trip points
at codes 0, 16 and 31, steps the code on the whole converter from there until the MSB with the
inputs shorted changes sign, and then runs the upper code once more with an input of half a trim
step. If the MSB is 1 there, the upper code's trip point is within half a step of zero and it is
kept, otherwise the lower code is kept. Starting from the prediction instead of code 0 saves
simulation time and finds the same change, since the offset moves monotonically with the code.

For example, at typical in the CI run of commit b7df79e the prediction was code 15. Code 15 gave
an MSB of 1 and code 16 an MSB of 0, and code 16 with 0.3075 mV at the input (half its 0.615 mV
step) gave 1, so code 16 was kept with a remaining offset of 0.15 mV. At slow_cold the change lay
between codes 19 and 20, and code 19 was kept.

## Error model

Records too long for transistors (a 4096-point spectrum, linearity over every code) come from a
Python model, `model/adc_model.py`, which follows the conversion step by step. The input is held
through the sampler's transfer (a cubic read from a block run) with kT/C noise of the top plates
and 10 ps rms of clock jitter, then each of the ten decisions compares the top-plate difference,
less the droop accumulated so far and the settling residue of the group switched last, with the
comparator's trip point plus a fresh sample of its noise. A 1 moves group k of side P down by
VCM and group k of side N up by VREF - VCM, each scaled by that group's weight.

The bench `benches/model.py` takes every parameter from block runs at the same corner, with the
comparator extracted and the rest schematic:

| Parameter | Block run |
|---|---|
| Weight of each group of both arrays, alpha and the top-plate capacitance | operating point and .ac of both arrays with the comparator and samplers on the top plates |
| Sampler transfer and hold droop | seven DC levels from -0.95 to +0.95 V through both samplers onto one capacitor a side (as in sampler_track), read at the b9 and the b0 decision |
| Settling residue of each group | one conversion towards code 1023 through the pair drivers and both arrays, read 29 ns after each control edge |
| Trip point at the kept trim code | the comparator and clock generator alone, production trim by bisection on the code |
| Comparator noise | `benches/cmp_noise.sp`, an estimate from .noise (below) |

A mismatch sample redoes only what mismatch moves, the array weights and the trip point, and
reports static DNL and INL from a ramp of 256 steps an LSB with the noise terms off. adc_dc runs
the same model on its own 16 levels, with its own alpha, g_in and trip point, and reports the
difference of the two maximum code errors.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
comparator noise is an estimate. The first stage integrates and has no DC operating point, so
cmp_noise holds DI_P and DI_N at three quarters of the supply with LATCH high, reads the input-
referred density from .noise, and integrates it over 1/(2T), the noise bandwidth of an
integration of length T. T is measured in the same deck from the LATCH edge to DI_P at half the
supply (0.50 ns at typical).

## Performance

Every figure in the tables of this section comes from the CI run of commit b7df79e in a clean
clone (`make signoff`, 1829 s wall and 178.2 CPU-minutes on 8 cores). The View column says what
was simulated:

| View | Meaning |
|---|---|
| Model | the Python model of errors and noise, with parameters from block runs at the same corner |
| Sch | every block its hand-written schematic with estimated wire loads |
| Sch + Ext | the comparator extracted from its drawn layout (capacitance only), every other block its schematic, and the logic, where it acts, as co-simulated RTL |
| Ext | the comparator alone, extracted from its drawn layout |
| Layout | the drawn shapes of the comparator |
| RTL | the SystemVerilog logic in Verilator or Icarus |
| Routed | the logic after the stock OpenROAD flow |
| Ideal | an ideal 10-bit array, enumerated over every code |

Min and Max are over the four corners. Typ is the typical corner, or the median of the 30 samples
for a mismatch row. A limit marked "own" is the project's bound for a block, and every other
limit is the specification's. Where the worst figure fails its limit, the row says unmet.

### Converter

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Max code error, 16 DC levels after trim, end-point line, typical | Sch + Ext | | 0.479 LSB | | at most 1 LSB | typical | met |
| Max code error, 16 DC levels after trim, every corner | Sch + Ext | 0.479 LSB | 0.479 LSB | 0.999 LSB | at most 2 LSB | slow_cold | met |
| Gain error | Sch + Ext | 0.204 % | 0.204 % | 0.306 % | reported | fast_hot | |
| Offset | Sch + Ext | -1.0 LSB | 0.0 LSB | 0.5 LSB | reported | slow_cold | |
| SNDR, coherent near-Nyquist -0.5 dBFS sine (490 kHz), 4096 points | Model | 60.80 dB | 60.82 dB | 61.30 dB | at least 56 dB (stretch 58 dB) | slow_hot | met, stretch met |
| \|DNL\| over the 30 mismatch samples | Model | 0.024 LSB | 0.088 LSB | 0.227 LSB | at most 0.8 LSB | sample 12 | met |
| \|INL\| over the 30 mismatch samples | Model | 0.076 LSB | 0.146 LSB | 0.340 LSB | at most 1 LSB | sample 12 | met |
| Model against transistors, difference of max code error on the 16 levels | Model, Sch + Ext | 0.304 LSB | 0.521 LSB | 0.999 LSB | at most 1 LSB | slow_cold | met |

The 16 levels sit at the centres of codes 21, 106, 149, 255, 256, 362, 426, 511, 512, 597, 682,
767, 768, 853, 938 and 1002 of the converter's own transfer, one conversion each at 1 MS/s after
the trim. Gain error and offset are taken from the end-point line through the first and last
levels. The error budget (`python3 -m model.budget`, a model figure, run outside CI on commit
b52a092) gives 59.1 dB SNDR at the worst corner with 55 fF on each top plate, and the model
built from the block runs gives 60.8 dB. Its SNDR is set mostly by quantization and the
comparator's noise estimate. At slow_cold the model gap of 0.999 LSB sits just inside its limit,
because the transistors read level 512 one code above and level 21 one code below the other
levels, which no term of the model gives (see doc/design_review.rst, R26).

![Model spectrum at the worst corner](model_spectrum.png)

![Model DNL and INL over the mismatch set](model_linearity.png)

Both plots are made by `python3 scripts/plots.py TREE --run "CI run of commit b7df79e"` from
that run's output tree.

### Power

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Analog power from VDDA, VREF and VCM at 1 MS/s | Sch + Ext | 6.44 uW | 7.98 uW | 10.76 uW | reported at typical | fast_hot | |
| Routed logic power, OpenSTA at 16 MHz, typical Liberty | Routed | | 54.6 uW | | reported | | |
| Total power at 1 MS/s, 1.2 V and 27 C (analog plus logic) | Sch + Ext, Routed | | 62.6 uW | | at most 150 uW | | met |

Only the typical analog power is a row. The other corners are the figures that adc_dc prints in
the same run (6.63 uW at slow_hot, 6.44 uW at slow_cold). The logic's power is OpenSTA's on the
routed netlist with its extracted parasitics, with the activity of 300 conversions of a -0.5 dBFS
sine simulated on that netlist in Icarus (registers 38 uW, clock tree 11 uW, other cells 6 uW).

### Comparator and trim

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Decision time on 0.98 mV overdrive, trim codes 0 and 31 | Ext | 1.264 ns | 1.674 ns | 2.662 ns | at most 4 ns | slow_cold, code 0, negative overdrive | met |
| Offset before trim, sigma of 30 samples | Ext | | 2.84 mV | | reported | typical | |
| Offset before trim, per sample | Ext | -5.50 mV | | +5.40 mV | reported | typical | |
| Trim range margin (zero to the nearer end of the range) | Ext | 3.76 mV | 7.53 mV | 9.52 mV | at least 0 mV | sample 25 | met |
| Offset after trim, magnitude | Ext | 0.007 mV | 0.151 mV | 0.302 mV | at most 1.0 mV (stretch 0.5 mV) | sample 20 | met, stretch met |
| Largest trim step at the MSB transition and around the kept code | Ext | 0.605 mV | 0.637 mV | 0.942 mV | at most 0.85 mV (own) | sample 24 | unmet |
| Input-referred noise, estimate from .noise over 1/(2T) | Ext | 169 uV | 211 uV | 252 uV | at most 316 uV rms (own, the error budget's) | fast_hot | met |

For the trim rows, Min and Max are over the 30 samples. The decision time is the same in the
comparator's own configuration (`signoff/comparator.toml`), on the same extracted netlist. The
plot below is made from the run's cmp_offset logs by
`python3 scripts/plots.py TREE --plots offset --run "CI run of commit b7df79e"`, where TREE is
that run's `build/signoff/sar`.

![Comparator offset before and after trim](cmp_offset_trim.png)

### Sampler, array and drivers

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Largest voltage between any two terminals of a sampling-switch device | Sch | 1.132 V | 1.235 V | 1.339 V | at most 1.32 V | fast_hot | unmet |
| Top-plate error at the end of tracking after a full-scale step | Sch | 0.000004 LSB | 0.00018 LSB | 0.0041 LSB | at most 0.25 LSB (own) | fast_hot | met |
| Sampler distortion, near-Nyquist sine | Sch | -87.1 dBc | -87.1 dBc | -81.2 dBc | at most -75 dBc (own) | fast_hot | met |
| Hold droop at the b0 decision | Sch | 0.0001 LSB | 0.0020 LSB | 0.144 LSB | at most 0.25 LSB (own) | fast_hot | met |
| Top-plate gain alpha of one side | Sch + Ext | 0.9814 | 0.9822 | 0.9829 | at least 0.97 (own) | fast_hot | met |
| Input gain g_in | Sch + Ext | 0.99815 | 0.99824 | 0.99833 | reported | fast_hot | |
| Group-256 step error 29 ns after the control edge | Sch | 0.0038 LSB | 0.0170 LSB | 0.0318 LSB | at most 0.25 LSB (own) | fast_hot | met |

### Logic

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Self-checking bench, failures | RTL | | 0 | | at most 0 | | met |
| Self-checking bench, conversions checked | RTL | | 4123 | | at least 1000 | | met |
| Outputs unknown after reset (Icarus) | RTL | | 0 | | at most 0 | | met |
| Routing violations after the stock OpenROAD flow | Routed | | 0 | | at most 0 | | met |
| Worst setup slack at slow and fast, 5 % derate, 16 MHz | Routed | | 0.949 ns | | at least 0 ns | slow | met |
| Worst hold slack at slow and fast, 5 % derate | Routed | | 0.127 ns | | at least 0 ns | fast | met |

The flow (`flow/run_flow.sh`, with `flow/config.mk` and `flow/constraint.sdc`) places 203 cells of
sg13g2_stdcell on a 117.8 um square die. The constraints give the comparator 25 ns of its half
cycle before CMP reaches the logic, and every DAC control must reach its pin within 2 ns of the
edge that launched it, so the array keeps its 29 ns to settle. Timing is read again in OpenSTA,
one Liberty corner a session, on the routed netlist with the flow's extracted parasitics.

### Layout and switching energy

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Comparator DRC errors (kit's deck) | Layout | | 0 | | 0 | | met |
| Comparator LVS | Layout | | match | | match | | met |
| N+ active outside the n-well farther than 20 um from a substrate tie (LU.b, own script) | Layout | | 0 | | 0 | | met |
| Spaces beside wide Metal1 to Metal5 and TopMetal2 lines under the kit's rule (own script) | Layout | | 0 | | 0 | | met |
| Merged capacitor switching energy against its closed form | Ideal | | 0 % | | at most 0.01 % | | met |
| Conventional switching energy against its closed form | Ideal | | 0 % | | at most 0.01 % | | met |

## Outside the sign-off corners

Each block's shortest bench also ran once, outside CI, at the crossings that the specification's
ranges allow (`make crossings`, cells of commit 82f79fe, comparator extracted, the rest
schematic). The full table is in `doc/crossings.md`. Two results matter for integration. The
sampler terminal voltage reaches 1.345 V at ff, 1.32 V and -40 C, and 1.339 V at ff with wcs
passives. The trim range at ss, 1.08 V and -40 C with bcs passives shrinks to -6.6 to +5.4 mV,
against -10.5 to +8.6 mV at typical, so a part with more than about 5.5 mV of offset that is
trimmed cold at 1.08 V may fall outside the range. The model bench's own 30 comparator draws,
run outside CI at slow_hot and slow_cold, give one such part (+1.20 and +0.86 mV at code 0).

## Open items

These rows are unmet or not yet run, as `signoff/pending` lists them. No release is cut while
one stands.

| Row or item | Figure | Reason |
|---|---|---|
| sampler_terminal_voltage | 1.339 V at fast_hot against 1.32 V (Sch), and 1.345 V at the ff, 1.32 V, -40 C crossing | The largest span is SAMPLE_B against its predriver node sb1 on sar_clkgen's xn_sb2. The sampler's own largest is 1.337 V. Three attempts are recorded in `doc/failures/sampler-terminal-margin.md`. |
| trim_step | 0.942 mV on one of 30 samples against 0.85 mV (Ext) | The MSB transition switches all 31 units, and the width draw of the minimum units spreads that step. Five attempts and the analysis are in `doc/failures/comparator-trim-step-spread.md`. The offset after trim still meets its row. |
| trim range at slow corners | -6.6 to +5.4 mV at the ss_bcs crossing, and one of the model bench's 30 comparator draws untrimmable at slow_hot and slow_cold (+1.20 and +0.86 mV at code 0) | The range shrinks on slow transistors. The mismatch rows run at typical only, so no row fails. A sixth trim bit is the fix, not yet drawn (`doc/failures/model-trim-range-slow-samples.md`). |
| adc_dc CPU share | 23.8 to 27.4 CPU-minutes a corner against a share of 20 | The whole sign-off stays within its 180 CPU-minutes (178.2). Six attempts are in `doc/failures/adc-dc-simulation-cost.md`. |
| DAC array layout | not drawn | the whole array is drawn later |

## Area

Only the comparator is drawn. Every other figure is an estimate, made as the table says.

| Block | Area | How it was found |
|---|---|---|
| sar_comparator with trim array | 2039 um2 | drawn layout, signoff's area figure in the CI run of commit b7df79e |
| sar_cdac, both sides | about 8600 um2 | 513 units a side at the 2.8 um plate pitch of the wire-load plan in `scripts/gen_cdac.py` (16 rows of 32 units under 96 um TopMetal1 straps), about 96 by 45 um a side |
| sar_sampler, both | about 2400 um2 | each cap_cmim and isolbox at its drawn size plus 0.6 um of spacing (600 um2 a side), and the MOS at the comparator's density |
| sar_driver, nine groups | about 3000 um2 | MOS at the comparator's density |
| sar_clkgen | about 400 um2 | MOS at the comparator's density |
| sar_ctrl | about 13900 um2 | the routed block's die, 117.8 um square, from the stock flow in the CI run of commit b7df79e (203 cells at 55 % utilization, with a 22 um margin for the supply ring) |
| Total | about 30500 um2 (0.031 mm2) | before top-level routing and supply decoupling, with the logic at its own die size |

The comparator's density is its drawn area divided by the sum of W x (L + 0.5 um) over its
schematic's MOS devices (86.9 um2), a factor of 23.4. It includes the guard rings, the dummies
and the trim array's wiring, so it is likely pessimistic for the plainer driver and clock cells.
