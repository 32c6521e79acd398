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
     | sar_clkgen: clock buffer and its stop, LATCH, SAMPLE, SAMPLE_B    |----------+   |   |
     |                                                                   |<-------------+   |
     +---------------^---------------^-----------------------------------+  CMP_EN,         |
                     |               |                                      SAMPLE_REQ,     |
                   CLK_IN            PD                                     PARKED          |
                                                          RST_N, PD, SINGLE, START ---------+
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
| sar_cdac | 512 unit cap_cmim a side in binary groups 256 to 1, plus a dummy unit at VCM, drawn on a 32 by 16 grid inside a ring of 112 dummy units whose plates are both on VSSA. Groups 256 to 32 take whole columns placed symmetrically about the centre, and the small groups and the dummy unit share the two centre columns. | 1.6 um squares keep kT/C and mismatch in the error budget (0.63 % sigma a unit) with a top-plate gain alpha of at least 0.97 against the parasitics of the comparator, samplers and wiring. One group a column gives each group a line whose coupling to the top plate grows with its weight, so the major carries stay within 0.1 LSB. |
| sar_driver | One pair driver per bit group, driving side P and side N to VSSA, VCM or VREF from the logic's CM and DN controls, break-before-make. | Every switch, the VCM switches included, is sized so that the group-256 step settles to 0.25 LSB in 29 ns at slow_cold while the rest of the array is held at VCM through its own switches. |
| sar_comparator | Double-tail dynamic latch: an integrating first stage, a cross-coupled second stage and a NAND set-reset latch that holds the decision for the logic. A 5-bit trim of MOS capacitors loads the first-stage outputs, with its upper three bits decoded into thermometer segments inside the cell, and a PMOS corner load sits on each first-stage output. | It has no static current and no bias. Steps of 0.58 to 0.77 mV over the corners keep the offset after trim at about a third of a millivolt. The segments keep the MSB transition as even as any other step, and the corner load keeps the trim's strength from following the corner. A cap_cmim is too coarse for steps this small. |
| sar_clkgen | Clock input buffer, the comparator's LATCH (clock low and CMP_EN high), and the SAMPLE and SAMPLE_B buffers to both samplers. In power-down an enable latch, open while CLK_IN is low, and a NAND first stage stop CLK low. | Edges under 200 ps into their loads. The clock stops and restarts only in a low phase of CLK_IN, so every CLK pulse is whole, and a running CLK_IN then draws leakage alone. |
| sar_ctrl | Synchronous SystemVerilog: a 4-bit cycle counter, the SAR register, the CM and DN controls of the nine groups, the output register, and the power-down and single-shot controls. The group controls (a gate per pair of groups), the frame controls, the START and SINGLE synchronisers and the output register run on clocks gated with sg13g2_lgcp_1. | Plain synchronous logic on sg13g2_stdcell. Most registers change on few of the 16 edges, so their clocks are gated to save power. In the transistor benches it runs as co-simulated RTL (d_cosim with Verilator). |

Reset puts the converter in hold with every bottom plate at VCM and CMP_EN low, so the boost
capacitors charge during reset and the first conversion after reset is valid. No block has a
feedback amplifier or a self-biased bias, so there is nothing to stabilize or start up.

![Drawn comparator with its trim array](sar_comparator.png)

The comparator and its trim array are drawn by `layout/sar_comparator.py` with the kit's PCells.
The input pair is common-centroid with dummies, and the first stage and the trim array are
mirrored about the cell's centre line. The picture is drawn from the GDS by
`python3 scripts/plots.py --plots layout`, and that layout is the one that every figure below
comes from.

![Drawn DAC array, one side](sar_cdac.png)

One side of the array is drawn by `layout/sar_cdac.py` (117.6 by 75.6 um, 8887 um2) and placed
twice by the schematic. The top plate is one TopMetal1 grid of straps and links over every unit.
The bottom plates of a group join on Metal5, and each group line runs on Metal4 under the Metal5
plates of its own column, never under an open channel of the TopMetal1 grid, since any
capacitance from a group line to the top plate adds to that group's weight. The lines leave at
the bottom edge in the order of the drivers. The ring's plates never join the top plate, because
112 dummy units there would take alpha far below 0.97. The picture is drawn from the GDS by
`python3 scripts/plots.py --plots layout`. Every bench that uses the array (cdac_gain,
driver_step, adc_dc and the model's weights) runs its extraction, capacitance only, and a
9.5 fF estimate of the trunk from each array to its comparator input and sampler stays on each
top plate.

## Pins

The pins are the ports of the subcircuit `sar_adc` in `cells/sar_adc.spice`, in this order.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.0 V, common mode 0.5 V | differential input, full scale plus and minus 1.0 V |
| VREF | analog in | 1.0 V | DAC reference |
| VCM | analog in | 0.5 V | bottom-plate rest level and the samplers' T midpoint in hold |
| CLK_IN | in | VDDA (buffered by sar_clkgen) | 16 MHz clock, 50 % duty |
| RST_N | in | VDDD | asynchronous reset, active low, released synchronously |
| PD | in | VDDD | high: power-down. The converter parks and sar_clkgen stops the clock, so CLK_IN may keep running. Low: the frame resumes at cycle 13, with a full tracking phase first |
| SINGLE | in | VDDD | high: one conversion for each rising edge of START, with one DVALID pulse. Low: back-to-back conversions at 1 MS/s |
| START | in | VDDD | conversion trigger in single-shot mode, synchronised in the logic and ignored during a conversion |
| TRIM4 to TRIM0 | in | VDDA | comparator trim code, static, offset binary (16 is untrimmed) |
| DOUT9 to DOUT0 | out | VDDD | offset binary code, 0 for -1.0 V and 1023 just below +1.0 V |
| DVALID | out | VDDD | high for one cycle at the end of every conversion |
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic supply. VDDD is at the level of VDDA, since the logic drives sar_driver and sar_clkgen on VDDA without level shifting. A VDDD below VDDA leaves their input PMOS partly on and raises the idle and power-down current several-fold |

## Conversion frame

DAC controls change on the rising clock edge and the comparator decides while the clock is low,
so the array has half a cycle (31 ns) to settle and the comparator half a cycle to decide before
the logic reads it on the next rising edge.

| Cycles | SAMPLE | Bottom plates | Comparator |
|---|---|---|---|
| 13 | rises at the falling edge, half a cycle after the plates return | all back to VCM at the rising edge | idle (CMP_EN low), DOUT loaded, DVALID high |
| 14, 15, 0 | high (tracking, 5.5 cycles or 344 ns up to cycle 3) | at VCM | idle |
| 1 | high | at VCM | evaluates once while the clock is low (CMP_EN high), decision not read |
| 2 | high | at VCM | idle |
| 3 | falls at the rising edge (sampling instant) | at VCM | decides b9 on the held input |
| 4 to 12 | low | group 2^(12-k) set by the previous bit | decides b8 down to b0 |

The comparator also fires once in cycle 1 while the samplers track. That decision is ignored. It puts the comparator's tail and first stage in the state that b8 to b0 find, since those follow one another every cycle, whereas b9 would otherwise come after six idle cycles.

A conversion is 1 us. DOUT of a sample is valid at DVALID in cycle 13, ten cycles (625 ns) after
its sampling instant, and stays until the next load.

## Modes

With PD and SINGLE low the converter runs back to back, one conversion a microsecond. Between
conversions it rests at cycle 13 with the samplers in hold, every bottom plate at VCM and the
comparator idle. It leaves cycle 13 only when PD is low and, in single-shot mode, when a START
edge has been seen there.

PD passes two flip-flops on the free-running clock. At the next edge the logic loads the parked
state from whatever cycle it was in, discarding a conversion in flight: CM all high (every bottom
plate at VCM), CMP_EN, SAMPLE and DVALID low, and DOUT keeping the last code. One edge later it
raises PARKED, and sar_clkgen stops the clock at its input buffer in the next low phase of
CLK_IN. CLK then rests low while CLK_IN keeps running, so power-down draws leakage alone.
When PD falls, the clock restarts at the next rising CLK_IN edge, the logic leaves the parked
state two edges later and resumes at cycle 13, so the first sample is tracked for the full
5.5 cycles, and its DVALID comes 17 edges after the first. RST_N low during power-down ends in the
same parked state.

| Event | Edges of CLK_IN |
|---|---|
| PD high to the parked state | 3 |
| PD high to the clock stop | 4.5 |
| PD low to the first CLK edge | 1.5 or less |
| first CLK edge to DVALID of the first conversion | 17 |

PD is asynchronous to CLK_IN, but its falling edge should avoid the nanosecond before a rising
CLK_IN edge. A PD released 0.84 ns before the edge at typical leaves sar_clkgen's enable latch
deciding as the edge arrives, so the first CLK pulse starts late (0.27 ns late in a 10 ps sweep of
the release time, run by hand at typical on sar_clkgen alone, design review M1). A PD register
clocked on the rising edge of the converter's own clock keeps clear of that window.

In single-shot mode (SINGLE high) each rising edge of START runs one conversion with one DVALID
pulse. START passes two flip-flops that are clocked only in the last three cycles of a
conversion and while the frame rests, so an edge earlier in a conversion is ignored, and a START
held high counts once.
SINGLE may change at any time and takes effect at the next rest.

## Operating conditions

The figures below are simulated under these conditions, which the testbenches set up.

| Item | Condition |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V, VDDD at the level of VDDA (see Pins), each through 1 ohm with 1 nF to its ground |
| Temperature | -40 to 85 C |
| VREF | 1.0 V through 10 ohm, with 1 nF to VSSA |
| VCM | 0.5 V through 10 ohm, with 1 nF to VSSA |
| VINP, VINN | each from a 100 ohm source, which each side loads with about 2.1 pF while tracking |
| CLK_IN | 16 MHz, 50 % duty, from a 50 ohm source with 200 ps edges |
| Conversion rate | 1 MS/s |

Sign-off runs at four corners. Passives follow the transistors (wcs with slow, bcs with fast).
Mismatch rows run 30 fixed seeds at typical, and the trim range and the offset after trim run
them at every corner.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

## Offset trim

Each first-stage output of the comparator (DI_P and DI_N) carries 31 trim units, NMOS gates of
0.15 um by 0.5 um that load their node while the line on their source and drain is low. TRIM4 to
TRIM2 are decoded inside the comparator into seven thermometer segments of four units each, and
TRIM1 and TRIM0 switch two units and one unit. DI_P takes the complement lines and DI_N the true
ones, so the code is offset binary and codes 15 and 16 lie one unit off balance either way. The
offset before trim is quoted at code 16. No code step switches more than one segment against
three binary units, so the step at the MSB transition is no larger than the others. A 28 um by 1 um PMOS on each DI node, with source, drain and well at VDDA, turns on
only once DI falls below VDDA - |Vtp|, so it holds more charge on fast transistors than on slow
ones and keeps the trim's strength from following the corner as the input pair's I/gm does.

The trim code is found with the inputs shorted:

1. Short VINP to VINN at VCM and set the trim code to 0.
2. Step the code up by one at a time, converting at each code and watching the MSB.
3. Stop where the MSB changes sign, and of the two codes on either side of the change keep the one
   whose trip point is nearer zero.

In silicon, the code to keep is the one whose MSB ones fraction, over many conversions with the
inputs shorted, is nearest one half. The code is then held static on TRIM4 to TRIM0. The offset
left after trim is at most half a step.

The code must be found again whenever the temperature or the supply has moved since the last
trim: at power-up, and again after such a change, not only once in production. A code kept at
1.2 V and 27 C and then held at 85 C on slow transistors leaves up to 1.279 mV of offset, against
the specification's 1.0 mV after trim (3 of cmp_offset's 30 samples exceed it). Held at slow_cold
and fast_hot it leaves up to 0.640 and 0.819 mV on those 30 samples. These figures are from
`make held` on the extracted comparator of commit 1a5807b, whose cell and layout are those of the
runs below, and `doc/held_code.md` has the method. On another set of 30 mismatch draws, run by
hand outside `make held` with the same procedure on the extracted comparator, a held code also
exceeded the 1.0 mV at slow_cold and at fast_hot, so a code held away from 27 C can fail at every
corner.

The range and the step at each corner are given below for the extracted comparator, from the
CI run of commit 734676a. The range without mismatch is the trip point at codes 0 and 31 from
cmp_decide. The other columns are over the 30 mismatch samples of cmp_offset. The mean step is a
sample's range divided by 31, and the margin is the distance from zero to the nearer end of that
sample's range.

| Corner | Range without mismatch | Mean step, median of 30 | Range margin, worst of 30 | Offset after trim, worst of 30 |
|---|---|---|---|---|
| typical | -10.09 to +10.44 mV | 0.663 mV | 6.32 mV | 0.328 mV |
| slow_hot | -10.89 to +11.42 mV | 0.721 mV | 6.65 mV | 0.344 mV |
| slow_cold | -8.72 to +9.13 mV | 0.577 mV | 4.46 mV | 0.281 mV |
| fast_hot | -11.81 to +12.16 mV | 0.774 mV | 7.67 mV | 0.344 mV |

The ratio of the fast_hot step to the slow_cold step is 1.34. At typical, cmp_offset searches
every code it needs for the step row, and the largest step over the 30 samples is 0.733 mV. At the
other corners it searches only codes 0 and 31 and the two codes around the change, each
bisection seeded from the typical shape scaled by that corner's own step.

The testbenches follow the same rule. cmp_offset finds the comparator's trip point at every code
it needs and keeps the code nearer zero. adc_dc trims the whole converter, since the samplers and
the array add offset of their own. It predicts a starting code from the comparator's trip points
at codes 0, 16 and 31, steps the code on the whole converter from there until the MSB with the
inputs shorted changes sign, and then runs the upper code once more with an input of half a trim
step. If the MSB is 1 there, the upper code's trip point is within half a step of zero and it is
kept, otherwise the lower code is kept. Starting from the prediction instead of code 0 saves
simulation time and finds the same change, since the offset moves monotonically with the code.

For example, at typical in the CI run of commit 734676a the prediction was code 15. Code 15
gave an MSB of 0 and code 14 an MSB of 1, and code 15 with 0.333 mV at the input (half its
0.666 mV step) gave 1, so code 15 was kept. One more run at 0.166 mV also gave 1, so the b9 trip
point lies between 0 and 0.166 mV. At slow_cold the change lay between the same codes, with a
local step of 0.584 mV, and code 15 was kept there too.

## Error model

Records too long for transistors (a 4096-point spectrum, linearity over every code) come from a
Python model, `model/adc_model.py`, which follows the conversion step by step. The input is held
through the sampler's transfer (a cubic read from a block run) with kT/C noise of the top plates
and 10 ps rms of clock jitter, then each of the ten decisions compares the top-plate difference,
less the droop accumulated so far and the settling residue of the group switched last, with the
comparator's trip point plus a fresh sample of its noise. A 1 moves group k of side P down by
VCM and group k of side N up by VREF - VCM, each scaled by that group's weight.

The bench `benches/model.py` takes every parameter from block runs at the same corner, with the
comparator and the array extracted and the rest schematic:

| Parameter | Block run |
|---|---|
| Weight of each group of both arrays, alpha and the top-plate capacitance | operating point and .ac of both extracted arrays, with fixed capacitors standing in for the comparator input (20 fF), the sampler junctions (10 fF) and the trunk (9.5 fF) on each top plate |
| Sampler transfer and hold droop | seven DC levels from -0.95 to +0.95 V through both samplers onto one capacitor a side (as in sampler_track), read at the b9 and the b0 decision |
| Settling residue of each group | one conversion towards code 1023 through the pair drivers and both arrays, read 29 ns after each control edge |
| Trip point at the kept trim code | the comparator and clock generator alone, production trim by bisection on the code |
| Comparator noise | `benches/cmp_noise.sp`, an estimate from .noise (below) |

A mismatch sample redoes only what mismatch moves, the array weights and the trip point, and
reports static DNL and INL from a ramp of 256 steps an LSB with the noise terms off. adc_dc runs
the same model on its own 16 levels, with alpha and g_in from cdac_gain (both sides stepped
against each other, with the real comparator and samplers), its b9 trip point from the trim runs
and the later decisions' offset from its search, and reports the difference of the two maximum
code errors.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
comparator noise is an estimate. The first stage integrates and has no DC operating point, so
cmp_noise holds DI_P and DI_N at three quarters of the supply with LATCH high, reads the input-
referred density from .noise, and integrates it over 1/(2T), the noise bandwidth of an
integration of length T. T is measured in the same deck from the LATCH edge to DI_P at half the
supply (1.05 ns at typical in the CI run of commit 734676a).

## Performance

Every figure in the tables of this section comes from the CI run of commit 734676a in a clean
clone (`make signoff`, 2021 s wall and 183.5 CPU-minutes on 8 cores), unless its row or the text
below names another run. The View column says what was simulated:

| View | Meaning |
|---|---|
| Model | the Python model of errors and noise, with parameters from block runs at the same corner |
| Sch | every block its hand-written schematic with estimated wire loads |
| Sch + Ext | the comparator and the DAC array extracted from their drawn layouts (capacitance only), every other block its schematic, and the logic, where it acts, as co-simulated RTL |
| Ext | the comparator or the array alone, extracted from its drawn layout |
| Layout | the drawn shapes of the comparator or the array |
| RTL | the SystemVerilog logic in Verilator or Icarus |
| Routed | the logic after the stock OpenROAD flow |
| Ideal | an ideal 10-bit array, enumerated over every code |

Min and Max are over the four corners. Typ is the typical corner, or the median of the 30 samples
for a mismatch row. A limit marked "own" is the project's bound for a block, and every other
limit is the specification's. Where the worst figure fails its limit, the row says unmet.

### Converter

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Max code error, 16 DC levels after trim, end-point line, typical | Sch + Ext | | 0 LSB | | at most 1 LSB | typical | met |
| Max code error, 16 DC levels after trim, every corner | Sch + Ext | 0 LSB | 0 LSB | 0 LSB | at most 2 LSB | every corner | met |
| b9 trip point against the later decisions' edge from code 510 to 511 | Sch + Ext | 0.0312 LSB | 0.0313 LSB | 0.0313 LSB | at most 0.25 LSB (own) | typical | met |
| Gain against an ideal 1.953 mV LSB (g_in/alpha) | Sch + Ext | +2.23 % | +2.39 % | +2.59 % | reported | fast_hot | |
| Offset of the later decisions after trim | Sch + Ext | 0.013 mV | 0.024 mV | 0.038 mV | reported | fast_hot | |
| SNDR, coherent near-Nyquist -0.5 dBFS sine (490 kHz), 4096 points | Model | 61.16 dB | 61.40 dB | 61.40 dB | at least 56 dB (stretch 58 dB) | slow_hot | met, stretch met |
| \|DNL\| over the 30 mismatch samples | Model | 0.035 LSB | 0.092 LSB | 0.229 LSB | at most 0.8 LSB | sample 7 | met |
| \|INL\| over the 30 mismatch samples | Model | 0.085 LSB | 0.143 LSB | 0.275 LSB | at most 1 LSB | sample 1 | met |
| Model against transistors, difference of max code error on the 16 levels | Model, Sch + Ext | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB | every corner | met |

The 16 levels sit at the centres of codes 21, 106, 149, 255, 256, 362, 426, 511, 512, 597, 682,
767, 768, 853, 938 and 1002 of the converter's own transfer, one conversion each at 1 MS/s after
the trim, at (alpha/g_in)(c - 511.5) LSB plus the later decisions' offset. alpha and g_in come
from cdac_gain with both sides stepped against each other, as merged switching moves them
(`doc/failures/cdac-gain-one-side-step.md`). Every level read its own code at every corner, so
the code error shows that the transfer's gain, its offset and its b9 decision agree with the
block runs to well within half an LSB, and the model agrees with it. The b9 trip point and the
later edge are found to 1/16 LSB and 0.15 mV windows, so msb_decision_offset is known to within
about 0.08 LSB (`doc/failures/adc-dc-first-decision-offset.md`).

The error budget (`python3 -m model.budget`, a model figure, run outside CI on commit b52a092)
gives 59.1 dB SNDR at the worst corner with 55 fF on each top plate. The model built from the
block runs gives 61.2 dB, set mostly by quantization and the comparator's noise estimate. DNL
and INL come from the extracted array's weights.

![Model spectrum at the worst corner](model_spectrum.png)

![Model DNL and INL over the mismatch set](model_linearity.png)

Both plots are made by `python3 scripts/plots.py TREE --run "CI run of commit 734676a"` from
that run's output tree.

### Power

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Analog power from VDDA, VREF and VCM at 1 MS/s | Sch + Ext | 14.30 uW | 19.38 uW | 26.75 uW | reported at typical | fast_hot | |
| Routed logic power, OpenSTA at 16 MHz, typical Liberty, continuous mode | Routed | | 29.60 uW | | at most 30 uW (own) | | met |
| Total power at 1 MS/s, 1.2 V and 27 C (analog plus logic) | Sch + Ext, Routed | | 48.98 uW | | at most 150 uW | | met |
| Supply current in power-down, CLK_IN running (VDDA, VDDD, VREF, VCM) | Sch + Ext | 0.0049 uA | 0.0215 uA | 0.554 uA | at most 1 uA (own) | fast_hot | met |
| Routed logic power in power-down, typical Liberty | Routed | | 0.050 uW | | reported | | |
| Routed logic leakage in power-down, slow 125 C Liberty | Routed | | 0.225 uW | | reported | | |
| CLK once stopped by PD and PARKED, CLK_IN running | Sch | 0.46 mV | 0.54 mV | 0.91 mV | at most 60 mV (own) | slow_hot | met |
| First CLK pulse after PD falls, released from 1.2 ns before to 0.3 ns after a CLK_IN edge | Sch | 30.12 ns | 31.17 ns | 31.27 ns | at least 25 ns (own) | slow_cold | met |
| First conversion after power-down at the centre of code 511, against the level run's code | Sch + Ext | 0 codes | 0 codes | 0 codes | at most 0 codes (own) | every corner | met |

Only the typical analog power is a row. The other corners are the figures that adc_dc prints in
the same run (14.96 uW at slow_hot, 14.30 uW at slow_cold). Most of the analog power is the
comparator's. Its PMOS corner loads are charged at each of the eleven evaluations of a
conversion, the one in cycle 1 included, which took the typical figure from the 8.0 uW of the
binary trim (CI run of commit b7df79e) to 19.4 uW.

The logic's power is OpenSTA's on the routed netlist with its extracted parasitics, with the
activity of 300 conversions of a -0.5 dBFS sine simulated on that netlist in Icarus. Of the
29.60 uW, the flip-flops draw 15.5 uW, the clock network (the gates and the free clock's tree)
7.3 uW and the other cells 6.8 uW. Six flip-flops run on the free clock, the counter's lowest bit
and the first stages of the PD, SINGLE and START synchronisers, and every other register sits
behind a clock gate that opens only at the edges where it can change
(`doc/failures/logic-gated-clock-power.md` has the attempts and the breakdown by cell).

In power-down the converter draws leakage alone. The supply current is measured at the end of
adc_dc's transient, after the sixteenth level, over 8 clock periods once sar_clkgen has stopped
CLK, with CLK_IN still running. At fast_hot 538 nA of the 554 nA come from VDDA and 15.5 nA from
VCM, and at typical 21.1 nA and 0.4 nA. The co-simulated logic draws no current in ngspice, so
its share is OpenSTA's leakage figure for the routed netlist: 0.050 uW at the typical Liberty view
and 0.225 uW at the slow 125 C view, which is a Liberty figure, not a simulation. After the
power-down, the first conversion of the level at the centre of code 511 read the same code as
adc_dc's level run at every corner (wake_code_difference 0).

The clock stop is measured on sar_clkgen alone with its loads in clkgen_stop. Once stopped, CLK
stays below 1 mV while CLK_IN runs, and sar_clkgen draws 0.15 nA (slow_cold) to 60 nA (fast_hot)
of that current. With PD released at ten times from 1.2 ns before to 0.3 ns after a rising CLK_IN
edge, the first CLK pulse is at least 30.12 ns long (slow_cold).

The figure of merit, from the typical figures above, is

FoM = P / (2^ENOB fs) = 48.98 uW / (2^9.91 x 1 MS/s) = 51 fJ per conversion step,

with the analog power from adc_dc (Sch + Ext), the logic's from the routed netlist (OpenSTA,
typical Liberty), and ENOB = (SNDR - 1.76 dB) / 6.02 dB = 9.91 from the model's SNDR of
61.40 dB at typical. The SNDR is a model figure, so the FoM is one too. With the routed logic of
54.5 uW before its clocks were gated it was 77 fJ per step.

### Comparator and trim

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Decision time on 0.98 mV overdrive, trim codes 0 and 31 | Ext | 2.112 ns | 2.405 ns | 3.241 ns | at most 4 ns | slow_hot, code 0, negative overdrive | met |
| Offset before trim, sigma of 30 samples | Ext | | 2.17 mV | | reported | typical | |
| Offset before trim, per sample | Ext | -2.85 mV | | +4.20 mV | reported | typical | |
| Trim range margin (zero to the nearer end of the range) | Ext | 4.46 mV | 8.62 mV | 11.98 mV | at least 0 mV | slow_cold, sample 1 | met |
| Offset after trim, magnitude | Ext | 0.016 mV | 0.172 mV | 0.344 mV | at most 1.0 mV (stretch 0.5 mV) | slow_hot, sample 24 | met, stretch met |
| Largest trim step at the MSB transition and around the kept code | Ext | 0.667 mV | 0.688 mV | 0.733 mV | at most 0.85 mV at typical (own) | typical, sample 3 | met |
| Input-referred noise, estimate from .noise over 1/(2T) | Ext | 88 uV | 107 uV | 129 uV | at most 316 uV rms (own, the error budget's) | slow_hot | met |

For the range margin and the offset after trim, Min and Max are over the 30 samples at all four
corners, and Typ is the median at typical. The offset before trim and the step are searched at
typical only, where the production conditions are. The decision time is the same in the
comparator's own configuration (`signoff/comparator.toml`), on the same extracted netlist. The
plot below is made from the run's cmp_offset logs by
`python3 scripts/plots.py TREE --plots offset --run "CI run of commit 734676a"`, where TREE is
that run's `build/signoff/sar`.

![Comparator offset before and after trim](cmp_offset_trim.png)

### Sampler, array and drivers

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Largest voltage between any two terminals of a sampling-switch device | Sch | 1.131 V | 1.236 V | 1.340 V | at most 1.32 V | fast_hot | unmet |
| Top-plate error at the end of tracking after a full-scale step | Sch | 0.000004 LSB | 0.00018 LSB | 0.0041 LSB | at most 0.25 LSB (own) | fast_hot | met |
| Sampler distortion, near-Nyquist sine | Sch | -87.0 dBc | -87.0 dBc | -81.1 dBc | at most -75 dBc (own) | fast_hot | met |
| Hold droop at the b0 decision | Sch | 0.0001 LSB | 0.0020 LSB | 0.144 LSB | at most 0.25 LSB (own) | fast_hot | met |
| Top-plate gain alpha of one side, both sides stepped | Sch + Ext | 0.97319 | 0.97514 | 0.97672 | at least 0.97 (own) | fast_hot | met |
| Input gain g_in | Sch + Ext | 0.99840 | 0.99844 | 0.99849 | reported | fast_hot | |
| Worst major-carry error of the extracted array's weights | Ext | 0.0293 LSB | 0.0318 LSB | 0.0348 LSB | at most 0.1 LSB (own) | fast_hot | met |
| Group-256 step error 29 ns after the control edge | Sch + Ext | 0.0130 LSB | 0.0213 LSB | 0.0347 LSB | at most 0.25 LSB (own) | fast_hot | met |

The carry error is the largest over k of W_k less the sum of the groups below k less one unit,
from an operating point of the extracted array alone (`signoff/cdac.toml`). cdac_gain also prints
each side's own alpha. At typical, side P stepped up from VCM gives 0.97706 and side N stepped
down gives 0.97323, because the top-plate parasitic is nonlinear (53.8 against 63.0 fF). The
model has one linear capacitance a side and does not contain this.

### Logic

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Self-checking bench, failures | RTL | | 0 | | at most 0 | | met |
| Self-checking bench, conversions checked | RTL | | 10278 | | at least 1000 | | met |
| Outputs unknown after reset (Icarus) | RTL | | 0 | | at most 0 | | met |
| Routing violations after the stock OpenROAD flow | Routed | | 0 | | at most 0 | | met |
| Worst setup slack at slow and fast, 5 % derate, 16 MHz | Routed | | 0.524 ns | | at least 0 ns | slow | met |
| Worst hold slack at slow and fast, 5 % derate | Routed | | 0.129 ns | | at least 0 ns | fast | met |

The self-checking bench runs the RTL in Verilator against a reference model of the frame, the
synchronisers and the clock stop, in both modes. Its cases include PD asserted in each of the 16
cycles, PD during reset, START during a conversion, back-to-back START edges, SINGLE and START
changed just before a short PD pulse, and a long random sequence of every pin, and any failure
counts. Its planted fault logic_pd_keeps_cmp_en leaves CMP_EN out of the parked state, and the
bench must fail with it. The reset test runs the RTL in Icarus through reset, a single-shot
conversion and a reset with PD held high, and counts the outputs that are ever unknown.

The flow (`flow/run_flow.sh`, with `flow/config.mk` and `flow/constraint.sdc`) places 247 cells of
sg13g2_stdcell, eight of them the clock gate sg13g2_lgcp_1, on a 127.7 um square die. The
constraints give the comparator 25 ns of its half cycle before CMP reaches the logic, and every
DAC control and PARKED must reach its pin within 2 ns of the edge that launched it, so the array
keeps its 29 ns to settle. PD, SINGLE and START are asynchronous and reach only their two-flop
synchronisers. Timing is read again in OpenSTA, one Liberty corner a session, on the routed
netlist with the flow's extracted parasitics, gated clocks included. CTS builds a tree only on the
free clock and on the output register's gate, since each other gated net drives at most eight
flip-flops (`flow/gated_nets.tcl`).

### Layout and switching energy

| Parameter | View | Min | Typ | Max | Limit | Worst at | Status |
|---|---|---|---|---|---|---|---|
| Comparator and array DRC errors (kit's deck) | Layout | | 0 | | 0 | | met |
| Comparator and array LVS | Layout | | match | | match | | met |
| N+ active outside the n-well farther than 20 um from a substrate tie (LU.b, own script), comparator and array | Layout | | 0 | | 0 | | met |
| Spaces beside wide Metal1 to Metal5 and TopMetal2 lines under the kit's rule (own script), comparator and array | Layout | | 0 | | 0 | | met |
| Merged capacitor switching energy against its closed form | Ideal | | 0 % | | at most 0.01 % | | met |
| Conventional switching energy against its closed form | Ideal | | 0 % | | at most 0.01 % | | met |

Each configuration's planted fault was caught in the same run: the group-4 array patch
(cdac_group4_small_units) by model_sndr (34.6 dB), the under-boosted sampler by
sampler_distortion (-33.3 dBc), the inverted group by logic_bench, the untied comparator rails by
the LU.b rule (49 violations), a group line routed under an open channel of the top plate
(cdac_line_under_top_plate) by the array's carry row (0.191 LSB at fast_hot), and a PD that leaves
CMP_EN out of the parked state (logic_pd_keeps_cmp_en) by logic_bench (17623 failures).

## Outside the sign-off corners

Each block's shortest bench also ran once, outside CI, at the crossings that the specification's
ranges allow (`make crossings`, cells of commit 82f79fe, comparator extracted, the rest
schematic). The full table is in `doc/crossings.md`. Two results matter for integration. The
sampler terminal voltage reaches 1.345 V at ff, 1.32 V and -40 C, and 1.339 V at ff with wcs
passives. The comparator's cmp_decide rows were run again on the redrawn trim (commit e96e0da,
`signoff sim crossings/crossings.toml cmp_decide -j 3`). Its narrowest range is from -8.72
to +9.13 mV at ss, 1.08 V and -40 C with bcs passives, the same as at slow_cold, where the 30
mismatch samples keep at least 4.46 mV of margin. The decision time is at most 2.91 ns there.
The model bench's own 30 comparator draws, one of which lay outside the earlier trim's range at
slow_hot and slow_cold, have not been run at those corners on the redrawn trim.

## Open items

These rows are unmet, as `signoff/pending` lists them. No release is cut while one stands.

| Row or item | Figure | Reason |
|---|---|---|
| sampler_terminal_voltage | 1.340 V at fast_hot against 1.32 V (Sch), and 1.345 V at the ff, 1.32 V, -40 C crossing | At fast_hot VDDA is itself 1.32 V, so every switch that holds a node at one rail with its gate at the other carries the whole limit. The largest span is SAMPLE_B against its predriver node sb1 on sar_clkgen's xn_sb2, and the sampler's own largest is 1.337 V. The specification's limits file lists the row as out of reach with three attempts, which are also recorded in `doc/failures/sampler-terminal-margin.md`. In the CI run, signoff reads each of those three attempts as the name of a file and reports that no such file exists, so the row stays open on that account too. |
| Whole sign-off CPU budget | 183.5 CPU-minutes for `make signoff` against 180 (CI run of commit 734676a) | adc_dc took 27.4 to 29.4 CPU-minutes a corner against its share of 22, with the power-down sequence. On the machine that CI now runs on, the conversion deck of commit cd10805, unchanged, costs 1013 CPU s against 720 to 766 s in that commit's own CI run, where the whole sign-off took 161.7. Of three attempts after the power-down sequence was added, two are kept (trapezoidal integration for the trim and search runs, a shorter clkgen_stop and power-down window) and a looser charge tolerance was not, because it moved codes. They are in `doc/failures/adc-dc-simulation-cost.md`. |

## Area

The comparator and both sides of the DAC array are drawn. The other blocks are schematics, and
their figures are estimates, made as the table says.

| Block | Area | How it was found |
|---|---|---|
| sar_comparator with trim array | 3353 um2 | drawn layout, signoff's area figure in the CI run of commit 734676a |
| sar_cdac, both sides | 17774 um2 | drawn layout, 117.6 by 75.6 um a side with its dummy ring, signoff's area figure (8886.8 um2 a side) in the same run |
| sar_sampler, both | about 2400 um2 | each cap_cmim and isolbox at its drawn size plus 0.6 um of spacing (600 um2 a side), and the MOS at the earlier comparator's density |
| sar_driver, nine groups | about 3000 um2 | MOS at the earlier comparator's density |
| sar_clkgen | about 480 um2 | MOS at the earlier comparator's density, the clock stop included |
| sar_ctrl | about 16300 um2 | the routed block's die, 127.7 um square, from the stock flow in the CI run of commit 734676a (247 cells, with a 22 um margin for the supply ring) |
| Drawn core (comparator and both arrays) | 21127 um2 | sum of the drawn figures above |
| Total | about 43300 um2 (0.043 mm2) | before top-level routing and supply decoupling, with the logic at its own die size |

The earlier comparator's density is its drawn area (2039 um2, CI run of commit b7df79e) divided
by the sum of W x (L + 0.5 um) over its schematic's MOS devices (86.9 um2), a factor of 23.4. It
includes the guard rings, the dummies and the trim array's wiring, so it is likely pessimistic for
the plainer driver and clock cells.
