# fusain-sar

fusain-sar is a 10-bit, 1 MS/s fully differential SAR ADC for the analog front end of a
microcontroller, built from the 1.2 V core MOS of IHP SG13G2. The input is sampled onto the top
plates of two arrays of 2^9 unit cap_cmim by bootstrapped switches, the bottom plates rest at VCM,
and merged capacitor switching moves one bit group a step, so the MSB is decided on the held input
and the top plates' common mode stays at VCM. A double-tail dynamic comparator with a 5-bit
capacitive offset trim decides each bit, and SystemVerilog logic, co-simulated in ngspice through
d_cosim and Verilator, runs the 16-cycle conversion from a 16 MHz clock. The datasheet for
integration is `doc/datasheet.md`.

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

## Results

Every figure below comes from the `.ci/run` of commit 734676a in a clean clone (`make signoff`, that is `signoff run` on `signoff/cdac.toml`, `signoff/comparator.toml` and `signoff/sar.toml`). The comparator and the DAC array are extracted from their drawn layouts (capacitance only) in every bench that uses them, and every other block is its schematic with estimated wire loads. Model figures come from the Python model with its parameters taken from block runs at the same corner. Where a row runs at every corner, the worst corner is given. The tables that signoff wrote in that run are in `doc/results/`, and `doc/datasheet.md` has every figure with its range over the corners.

| Row | Specification | Result | View | Status |
|---|---|---|---|---|
| Max code error, 16 levels, typical | at most 1 LSB | 0 LSB, every level on its own code | comparator and array extracted, rest schematic | met |
| Max code error, 16 levels, every corner | at most 2 LSB | 0 LSB at every corner | comparator and array extracted, rest schematic | met |
| Model SNDR, coherent near-Nyquist -0.5 dBFS, 4096 points | at least 56 dB (stretch 58 dB) | 61.16 dB at slow_hot | model | met, stretch met |
| Model \|DNL\| and \|INL\|, 30 seeds | at most 0.8 LSB and 1 LSB | 0.229 LSB and 0.275 LSB, worst sample | model, extracted array's weights | met |
| Model against transistors, 16 levels | at most 1 LSB | 0 LSB at every corner | model and transistors | met |
| Analog power at 1 MS/s, typical (VDDA, VREF, VCM) | reported | 19.38 uW | comparator and array extracted, rest schematic | reported |
| Routed logic power at 16 MHz | reported | 29.6 uW, with activity from 300 simulated conversions | routed | reported |
| Total power at 1 MS/s, 1.2 V, 27 C | at most 150 uW | 48.98 uW | extracted and schematic, logic routed | met |
| Sampler terminal voltage | at most 1.32 V | 1.340 V at fast_hot (1.157 V at slow_cold) | schematic | unmet, out of reach in the limits file |
| Comparator decision on 0.98 mV, trim codes 0 and 31 | at most 4 ns | 3.241 ns at slow_hot | extracted | met |
| Comparator offset before trim, 30 seeds | reported (sigma) | 2.17 mV sigma | extracted | reported |
| Trim range margin, 30 seeds at every corner | at least 0 mV | 4.46 mV at slow_cold, worst sample | extracted | met |
| Offset after trim, 30 seeds at every corner | at most 1.0 mV (stretch 0.5 mV at typical) | 0.344 mV at slow_hot and fast_hot, worst sample | extracted | met, stretch met |
| Comparator and array DRC and LVS | 0 errors, match | 0 errors, match (comparator 3353 um2, array 8887 um2 a side) | drawn | met |
| Switching energy against the closed forms | within 0.01 % | 0 % for both | ideal array | met |
| Logic bench, failures and conversions | 0 failures, at least 1000 | 0 failures in 10278 conversions, both modes | RTL | met |
| Logic reset test, unknown outputs | 0 | 0 | RTL | met |
| Logic flow: routing violations, setup and hold slack | 0, at least 0 ns | 0, 0.524 ns at slow, 0.129 ns at fast | routed | met |

The project's own rows, from the same run:

| Row | Bound | Result | View | Status |
|---|---|---|---|---|
| b9 decision against the later decisions (msb_decision_offset) | at most 0.25 LSB | 0.031 LSB at every corner | comparator and array extracted, rest schematic | met |
| Comparator noise, estimate from .noise | at most 316 uV rms | 129 uV at slow_hot (107 uV at typical) | comparator extracted | met |
| Top-plate gain alpha of one array, both sides stepped | at least 0.97 | 0.9732 at fast_hot, with the comparator and both samplers on the top plates | comparator and array extracted, rest schematic | met |
| Worst major-carry error of the array's weights | at most 0.1 LSB | 0.035 LSB at fast_hot | array extracted | met |
| 256-group step error 29 ns after the edge | at most 0.25 LSB | 0.035 LSB at fast_hot | array extracted, rest schematic | met |
| Sampler settling at the end of tracking | at most 0.25 LSB | 0.0041 LSB at fast_hot | schematic | met |
| Sampler distortion | at most -75 dBc | -81.1 dBc at fast_hot | schematic | met |
| Sampler hold droop at the b0 decision | at most 0.25 LSB | 0.144 LSB at fast_hot | schematic | met |
| Largest trim step, 30 seeds at typical | at most 0.85 mV | 0.733 mV | extracted | met |
| LU.b and wide-metal spacing, own script, comparator and array | 0 violations | 0 and 0 on each | drawn | met |
| Routed logic power at 16 MHz, continuous mode (logic_power_continuous) | at most 30 uW | 29.6 uW (0.050 uW in power-down, 0.225 uW leakage at the slow 125 C Liberty view) | routed | met |
| Supply current in power-down with CLK_IN running (power_down_current) | at most 1 uA | 0.554 uA at fast_hot (0.0215 uA at typical) | comparator and array extracted, rest schematic | met |
| First conversion after power-down, level at code 511 (wake_code_difference) | at most 0 codes | 0 at every corner | comparator and array extracted, rest schematic | met |
| CLK once stopped, and first CLK pulse after PD falls (clock_stopped_level, clock_restart_pulse) | at most 0.06 V, at least 25 ns | 0.0009 V at slow_hot, 30.12 ns at slow_cold | schematic | met |

The open and unmet rows are listed with their reasons in `signoff/pending`, which CI prints. In that run the whole `make signoff` took 183.5 CPU-minutes and 2021 s wall on 8 cores, 3.5 over the budget of 180 CPU-minutes, and adc_dc took 29.0, 27.4, 29.4 and 29.2 CPU-minutes at typical, slow_hot, slow_cold and fast_hot (3.47 to 3.75 CPU s a simulated clock cycle of the conversion run, 292 cycles with the power-down sequence), against its share of 22. The budget is listed as unmet in `signoff/pending`: on the machine that CI now runs on, the unchanged conversion deck of commit cd10805 costs 1013 CPU s against 720 to 766 s in that commit's own CI run (`doc/failures/adc-dc-simulation-cost.md`). The crossings of the specification's ranges (ff at 1.08 V and 85 C, ff at 1.32 V and -40 C, ss with bcs passives, ff with wcs passives) are run outside CI by `make crossings`, and their figures are in `doc/crossings.md`. A trim code found at 1.2 V and 27 C and held at the other corners is measured outside CI by `make held` (`doc/held_code.md`). It leaves up to 1.279 mV at slow_hot on cmp_offset's 30 samples, and on another set of 30 mismatch draws, run by hand on the extracted comparator, a held code also failed the specification's 1.0 mV at slow_cold and fast_hot, so the code must be found again whenever the temperature or the supply has moved since the last trim: at power-up, and again after such a change.

The error budget (`python3 -m model.budget`, a model figure) gives 59.1 dB SNDR at the worst corner with 1.6 um square units (2.10 pF a side) and 55 fF of top-plate parasitic. The extracted comparator and array, the real samplers and the trunk estimate put 57.6 to 59.5 fF on each top plate when both sides step against each other (cdac_gain, same run).

## Blocks

| Block | Netlist | Benches | Rows | Latest figure (CI run of 734676a) |
|---|---|---|---|---|
| sar_sampler | `cells/sar_sampler.spice` | sampler_track, sampler_stress, cdac_gain, model | sampler_settling, sampler_distortion, sampler_droop, sampler_terminal_voltage | -81.1 dBc and 0.144 LSB droop at fast_hot (schematic), and an unmet 1.340 V terminal pair at fast_hot |
| sar_cdac | `cells/sar_cdac.spice` (generated by `scripts/gen_cdac.py`), drawn by `layout/sar_cdac.py` | cdac_carry, cdac_gain, driver_step, model, layout_rules | carry_error, top_plate_gain, latchup_ties, wide_metal_space | 0.035 LSB carry and alpha 0.9732 at fast_hot (extracted) |
| sar_driver | `cells/sar_driver.spice` | driver_step, model | dac_settling | 0.035 LSB at fast_hot (array extracted, driver schematic) |
| sar_comparator | `cells/sar_comparator.spice`, drawn by `layout/sar_comparator.py` | cmp_decide, cmp_offset, cmp_noise, layout_rules | decision_time, offset_before_trim, trim_range, offset_after_trim, trim_step, comparator_noise, latchup_ties, wide_metal_space | 3.241 ns at slow_hot, 4.46 mV range margin at slow_cold, 0.344 mV after trim, 0.733 mV largest step (extracted) |
| sar_clkgen | `cells/sar_clkgen.spice` | clkgen_stop, sampler_stress, adc_dc | clock_stopped_level, clock_restart_pulse, power_down_current, and the sampler and converter rows | CLK at most 0.9 mV once stopped, first pulse at least 30.12 ns after PD falls (schematic); SAMPLE_B against its predriver 1.340 V at fast_hot |
| sar_ctrl | `rtl/sar_ctrl.sv`, `rtl/sar_clock_gate.sv`, `rtl/sar_ctrl_cosim.sv`, `flow/` | logic_bench, logic_reset, logic_flow | logic_bench, logic_bench_length, logic_reset, logic_routed, logic_setup_slack, logic_hold_slack, logic_power, logic_power_continuous, logic_power_down, logic_power_down_leakage | 0 failures in 10278 conversions in both modes (RTL); 0 violations, 0.524 ns setup, 0.129 ns hold, 29.6 uW (routed) |
| sar_adc | `cells/sar_adc.spice`, `model/adc_model.py` | adc_dc, model | code_error_typical, code_error_corners, analog_power, model_agreement, msb_decision_offset, power_down_current, wake_code_difference, model_sndr, model_dnl, model_inl | 0 LSB at every corner, 0.031 LSB MSB decision offset, 0.554 uA in power-down at fast_hot, the same code after power-down (comparator and array extracted, rest schematic); model 61.16 dB, 0.229 LSB DNL, 0.275 LSB INL |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.0 V, common mode 0.5 V | differential input, full scale plus and minus 1.0 V |
| VREF | analog in | 1.0 V | reference, from the bench through 10 ohm with 1 nF to VSSA |
| VCM | analog in | 0.5 V | bottom-plate rest level and the samplers' T midpoint in hold, through 10 ohm with 1 nF |
| VDDA, VSSA, VDDD, VSSD | supply | 1.08 to 1.32 V | analog and logic supplies, through 1 ohm with 1 nF in the benches. VDDD is at the level of VDDA, since the logic drives sar_driver and sar_clkgen on VDDA without level shifting. A VDDD below VDDA leaves their input PMOS partly on and raises the idle and power-down current several-fold |
| CLK_IN | in | VDDA | 16 MHz, 50 % duty, from a 50 ohm source with 200 ps edges, buffered by sar_clkgen |
| RST_N | in | VDDD | asynchronous reset, active low, released synchronously |
| PD | in | VDDD | high: power-down. The converter parks (every bottom plate at VCM, CMP_EN, SAMPLE and DVALID low, DOUT keeps the last code) and sar_clkgen then stops the clock at its input buffer, so CLK_IN may keep running. Low: the frame resumes at cycle 13, with a full tracking phase first |
| SINGLE | in | VDDD | high: one conversion for each rising edge of START, one DVALID pulse. Low: back-to-back conversions at 1 MS/s |
| START | in | VDDD | conversion trigger in single-shot mode, synchronised inside the logic and ignored during a conversion |
| TRIM4 to TRIM0 | in | VDDA | comparator trim code, static, offset binary (16 is untrimmed) |
| DOUT9 to DOUT0 | out | VDDD | offset binary code, 0 for -1.0 V and 1023 just below +1.0 V |
| DVALID | out | VDDD | high for one cycle at the end of every conversion |

## Conversion frame

| Cycles | SAMPLE | Bottom plates | Comparator |
|---|---|---|---|
| 13 | rises at the falling edge | all back to VCM at the rising edge | idle, DOUT loaded, DVALID high |
| 14, 15, 0 | high (tracking, 344 ns up to cycle 3) | at VCM | idle |
| 1 | high | at VCM | evaluates once while the clock is low, and the decision is never read |
| 2 | high | at VCM | idle |
| 3 | falls at the rising edge (sampling instant) | at VCM | decides b9 on the held input |
| 4 to 12 | low | group 2^(12-k) set by the previous bit | decides b8 down to b0 |

The evaluation in cycle 1 leaves the comparator's tail node and first stage where every later decision finds them, so b9 is decided from the same state as b8 to b0. Without it, b9 followed six idle cycles and tripped about 1 mV away from the later decisions at slow_cold.

Between conversions the frame rests at cycle 13. It goes on at once with PD and SINGLE low, after a START edge in single-shot mode, and never in power-down. The datasheet's Modes section gives the timing of PD and START.

For a 1, group k of side P goes to VSSA and group k of side N to VREF, and for a 0 the reverse, so the top plates converge on VCM. The production trim shorts the inputs, steps the code from 0 and keeps the code at which the decision changes sign, which in silicon is the code whose ones fraction is nearest one half (`doc/datasheet.md`, Offset trim).

## Setting up and running

The project needs, on the machine: ngspice 45 with XSPICE and its `vlnggen` script, Verilator,
Icarus Verilog, KLayout with its Python module (under `$PYTHON_EXE`), Magic and Netgen, the IHP
SG13G2 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD, Yosys and
OpenSTA, GNU time, Python 3 with pip, and `signoff`, the
sign-off command that judges every row of the specification. signoff ends each run with a verdict
line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
is a row of `signoff/pending`.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | builds the co-simulated logic and the drawn comparator and DAC array from source and runs `signoff run` on every configuration in `signoff/` (the main job) |
| `make test` | installs the Python packages of `requirements.txt` and runs the project's tests |

CI (`.ci/run`) runs both from a clean clone, prints the wall time and CPU-minutes of `make signoff`, and then prints `signoff/pending`. A plain `make` builds the co-simulated logic only, `make layout` writes `build/gds/sar_comparator.gds` and `build/gds/sar_cdac.gds`, one after the other, `make flow` takes sar_ctrl through the OpenROAD flow into `build/flow`, and `make crossings` and `make held` run the crossings and the held trim code outside CI.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `sar_adc` |
| `layout/` | the klayout.db scripts of the comparator and of one side of the DAC array, and the project's own LU.b and wide-metal rule script |
| `crossings/` | the configuration of the crossings run (`make crossings`), kept out of CI's loop |
| `held/` | the configuration of the held trim code run (`make held`), kept out of CI's loop |
| `rtl/` | `sar_ctrl.sv`, the SAR logic, its clock gate `sar_clock_gate.sv` (sg13g2_lgcp_1 in the flow, a latch and an AND in simulation) and its d_cosim wrapper |
| `flow/` | the OpenROAD flow script of sar_ctrl, its config.mk and constraint.sdc, the CTS hook that leaves small gated nets unbuffered (`gated_nets.tcl`), and its OpenSTA timing and power scripts |
| `benches/` | ngspice decks and command benches, one per bench of `signoff/sar.toml` |
| `model/` | the error model (`adc_model.py`), the error budget (`python3 -m model.budget`) and the switching-energy enumeration |
| `signoff/` | the configuration, the locked limits (an exact copy, never edited) and the pending list |
| `doc/` | the datasheet and its plots, the design review table, one note per design failure, the crossings, the held trim code, the result tables of the quoted run and the pictures of the drawn comparator and array |
| `tests/` | the project's tests, the logic benches' sources, and the deliberate test bugs (`tests/faults/`) |
| `mk/` | make targets of the logic benches and the flow |
| `scripts/` | generators of committed files (the array's schematic, and the datasheet's plots from a signoff output tree), and the probe of the comparator's state at each decision (`kick_probe.py`) |
