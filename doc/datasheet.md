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
mirrored about the cell's centre line. Note that the picture shows the layout of commit 716f956.
The trim units have since been drawn 0.16 um long at a 1.15 um pitch (commits 795862a and
82f79fe), and every figure below comes from that later layout.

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

For example, at typical in the CI run of commit b52a092 the prediction was code 15. Code 15 gave
an MSB of 1 and code 16 an MSB of 0, and code 16 with 0.3075 mV at the input (half its 0.615 mV
step) gave 1, so code 16 was kept with a remaining offset of 0.15 mV. At slow_cold the change lay
between codes 19 and 20, and code 19 was kept.

## Performance

Every figure in the tables of this section comes from the CI run of commit b52a092 in a clean
clone (`make signoff`), unless its row says "not yet run". The View column says what was
simulated:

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
| SNDR, coherent near-Nyquist -0.5 dBFS sine, 4096 points, worst corner | Model | not yet run | | | at least 56 dB (stretch 58 dB) | | not yet run |
| \|DNL\| over the 30 mismatch samples | Model | not yet run | | | at most 0.8 LSB | | not yet run |
| \|INL\| over the 30 mismatch samples | Model | not yet run | | | at most 1 LSB | | not yet run |
| Model against transistors, difference of max code error on the 16 levels | Model, Sch + Ext | not yet run | | | at most 1 LSB | | not yet run |

The 16 levels sit at the centres of codes 21, 106, 149, 255, 256, 362, 426, 511, 512, 597, 682,
767, 768, 853, 938 and 1002 of the converter's own transfer, one conversion each at 1 MS/s after
the trim. Gain error and offset are taken from the end-point line through the first and last
levels. The error budget (`python3 -m model.budget`, a model figure, run outside CI on commit
b52a092) gives 59.1 dB SNDR at the worst corner with 55 fF on each top plate. The model's spectrum
at its worst corner (`doc/model_spectrum.png`) and its DNL and INL over the mismatch set
(`doc/model_linearity.png`) are made by `scripts/plots.py` from the run that gives the model
figures, and are not yet run.

### Power

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Analog power from VDDA, VREF and VCM at 1 MS/s | Sch + Ext | 6.46 uW | 8.01 uW | 10.80 uW | reported at typical | fast_hot | |
| Routed logic power, OpenSTA at 16 MHz | Routed | not yet run | | | reported | | not yet run |
| Total power at 1 MS/s, 1.2 V and 27 C (analog plus logic) | Sch + Ext, Routed | | not yet run | | at most 150 uW | | not yet run |

Only the typical analog power is a row. The other corners are the figures that adc_dc prints in
the same run (6.65 uW at slow_hot, 6.46 uW at slow_cold).

### Comparator and trim

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Decision time on 0.98 mV overdrive, trim codes 0 and 31 | Ext | 1.264 ns | 1.673 ns | 2.660 ns | at most 4 ns | slow_cold, code 0, negative overdrive | met |
| Offset before trim, sigma of 30 samples | Ext | | 2.84 mV | | reported | typical | |
| Offset before trim, per sample | Ext | -5.50 mV | | +5.40 mV | reported | typical | |
| Trim range margin (zero to the nearer end of the range) | Ext | 3.77 mV | 7.53 mV | 9.51 mV | at least 0 mV | sample 25 | met |
| Offset after trim, magnitude | Ext | 0.007 mV | 0.151 mV | 0.302 mV | at most 1.0 mV (stretch 0.5 mV) | sample 20 | met, stretch met |
| Largest trim step at the MSB transition and around the kept code | Ext | 0.605 mV | 0.634 mV | 0.944 mV | at most 0.85 mV (own) | sample 24 | unmet |
| Input-referred noise, estimate from .noise | Ext | not yet run | | | budget 316 uV rms | | not yet run |

For the trim rows, Min and Max are over the 30 samples. The decision time is the same in the
comparator's own configuration (`signoff/comparator.toml`), on the same extracted netlist. The
plot below is made from the run's cmp_offset logs by
`python3 scripts/plots.py TREE --plots offset --run "CI run of commit b52a092"`, where TREE is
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
| Routing violations after the stock OpenROAD flow | Routed | not yet run | | | at most 0 | | not yet run |
| Worst setup slack at slow and fast, 5 % derate, 16 MHz | Routed | not yet run | | | at least 0 ns | | not yet run |
| Worst hold slack at slow and fast, 5 % derate | Routed | not yet run | | | at least 0 ns | | not yet run |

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
trimmed cold at 1.08 V may fall outside the range. No mismatch run at slow_cold bounds this yet.

## Open items

These rows are unmet or not yet run, as `signoff/pending` lists them. No release is cut while
one stands.

| Row or item | Figure | Reason |
|---|---|---|
| sampler_terminal_voltage | 1.339 V at fast_hot against 1.32 V (Sch), and 1.345 V at the ff, 1.32 V, -40 C crossing | The largest span is SAMPLE_B against its predriver node sb1 on sar_clkgen's xn_sb2. The sampler's own largest is 1.337 V. Three attempts are recorded in `doc/failures/sampler-terminal-margin.md`. |
| trim_step | 0.944 mV on one of 30 samples against 0.85 mV (Ext) | The MSB transition switches all 31 units, and the width draw of the minimum units spreads that step. Five attempts and the analysis are in `doc/failures/comparator-trim-step-spread.md`. The offset after trim still meets its row. |
| model_sndr, model_dnl, model_inl, model_agreement | not yet run | the model of errors and noise |
| logic_routed, logic_setup_slack, logic_hold_slack, logic_power | not yet run | the OpenROAD flow of sar_ctrl |
| total_power_uw | not yet run | needs the routed logic's power |
| comparator noise | not yet run | the .noise estimate that the model takes |
| trim range at slow_cold | -6.6 to +5.4 mV at the ss_bcs crossing | no mismatch run at slow_cold yet |
| DAC array layout | not drawn | the whole array is drawn later |

## Area

Only the comparator is drawn. Every other figure is an estimate, made as the table says.

| Block | Area | How it was found |
|---|---|---|
| sar_comparator with trim array | 2039 um2 | drawn layout, signoff's area figure in the CI run of commit b52a092 |
| sar_cdac, both sides | about 8600 um2 | 513 units a side at the 2.8 um plate pitch of the wire-load plan in `scripts/gen_cdac.py` (16 rows of 32 units under 96 um TopMetal1 straps), about 96 by 45 um a side |
| sar_sampler, both | about 2400 um2 | each cap_cmim and isolbox at its drawn size plus 0.6 um of spacing (600 um2 a side), and the MOS at the comparator's density |
| sar_driver, nine groups | about 3000 um2 | MOS at the comparator's density |
| sar_clkgen | about 400 um2 | MOS at the comparator's density |
| sar_ctrl | about 4400 um2 | 2635 um2 of cells after synthesis with yosys onto sg13g2_stdcell (typical Liberty), at 60 % utilization |
| Total | about 21000 um2 (0.021 mm2) | before top-level routing and supply decoupling |

The comparator's density is its drawn area divided by the sum of W x (L + 0.5 um) over its
schematic's MOS devices (86.9 um2), a factor of 23.4. It includes the guard rings, the dummies
and the trim array's wiring, so it is likely pessimistic for the plainer driver and clock cells.
