Design review
=============

Before any circuit was drawn, the plan was worked through by reading and arithmetic. Each fault below was
shown with a failing case. The fix went into the plan, and the last column names the bench or run
that covers it in this project, or says plainly what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The merged-switching direction was reversed. At +0.3 V every bit came out 1 and the top
       plates left the 0 to 1 V range.
     - high
     - CMP is high when top P is above top N, and a 1 moves group k of side P to VSSA and of side
       N to VREF (``rtl/sar_ctrl.sv``).
     - adc_dc on transistors, logic_bench with an arithmetic reference, and the planted fault
       logic_invert_group, which inverts group 3 and must fail logic_bench.
   * - R2
     - A trim step equal to the 1.0 mV limit fails about half of all 30-sample sets.
     - high
     - 0.75 mV nominal step, at most 0.85 mV, and the kept code is the one of the two around the
       change whose trip point is nearer zero.
     - cmp_offset (trim_range, offset_after_trim and its stretch row) and the row trim_step on its
       largest step. In the CI run of commit 82f79fe (extracted) one of 30 samples has a step of
       0.944 mV at the MSB transition, so trim_step is still open
       (doc/failures/comparator-trim-step-spread.md).
   * - R3
     - VCM switches sized for tracking leave 80 LSB missing at the b8 decision at slow_cold.
     - high
     - Every switch of every driver is sized for the 256-group step settling to 0.25 LSB in 29 ns
       at slow_cold, through the other groups' VCM switches.
     - driver_step at every corner (row dac_settling), adc_dc at slow_cold.
   * - R4
     - Levels at ideal code centres leave up to 0.93 LSB of rounding against the 1 LSB row.
     - high
     - Levels at alpha (c - 511.5) LSB + Vos, with alpha from the array's bench and Vos from the
       trimmed trip point at that corner.
     - adc_dc, which prints alpha, Vos and each level's error.
   * - R5
     - With no parasitic budget the -0.5 dBFS sine clips once Cp exceeds about 57 fF.
     - high
     - alpha of at least 0.97 at every corner, 1.6 um square units (2.1 pF a side).
     - cdac_gain at every corner (row top_plate_gain). model_sndr at fast_hot is not built yet.
   * - R6
     - SAMPLE rising with the plates' return, and a full-scale step between samples, put up to
       1.75 V across the switch at fast_hot. The reset state was undefined.
     - high
     - Plates return at the rising edge of cycle 13 and SAMPLE rises half a cycle later. Reset is
       hold with every plate at VCM.
     - sampler_stress at every corner with conversions towards 0 and 1023 and rail-to-rail steps,
       adc_dc from reset. In the CI run of commit 82f79fe (schematic) the largest pair reaches
       1.339 V at fast_hot, so the row is still open. The ff with wcs crossing gives 1.339 V too
       (doc/crossings.md).
   * - R7
     - The per-run ceilings added to about 265 CPU-minutes.
     - high
     - At most 200 CPU-minutes for a whole run, faults included. adc_dc reports its CPU seconds
       per clock cycle.
     - adc_dc prints cpu_s_per_cycle: 6.28 s at slow_cold in the CI run of commit 82f79fe, and
       the whole make signoff took 183.6 CPU-minutes against 180, so R7 is still open (pending
       rows adc_dc_cpu_budget and simulation_budget).
   * - R8
     - cmp_decide could time a latch that never moves and keep a stale measure.
     - medium
     - The latch is forced to the opposite decision with 10 mV before each timed trial, and a
       missing crossing fails the run.
     - cmp_decide (row decision_time).
   * - R9
     - The conventional closed form was typed as 1365.3 C Vref^2, not the 1363.3 the sum gives.
     - medium
     - Constants are computed from the formulas.
     - switching_energy computes both closed forms, and its tests plant a swapped sign.
   * - R10
     - A 1.14 um square cap_cmim breaks MIM.f.
     - medium
     - Every cap_cmim is at least 1.30 um2; the units are 1.6 um squares.
     - The drawn comparator holds no cap_cmim, and its DRC is clean (signoff/comparator.toml).
       The array's DRC comes with its layout (pending row dac_layout).

Second review
-------------

Two more cases were found by reading the plan. Both held and both are fixed in adc_dc.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Levels at codes 32 + 64k leave b4 to b0 at 0 and sit 31.5 LSB from every b9 to b6
       threshold, so swapped small groups and an early settling error pass.
     - Levels at codes 21, 106, 149, 255, 256, 362, 426, 511, 512, 597, 682, 767, 768, 853, 938
       and 1002.
     - adc_dc; ``tests/test_measure.py`` checks the level placement.
   * - 2
     - A converter that returns one constant code has a flat end-point line and no code error,
       and so does one with half the gain.
     - The run is invalid unless the first and last codes are each within 16 codes of 21 and
       1002. Gain and offset stay reported only.
     - adc_dc; ``tests/test_measure.py`` has a constant-code and a half-gain case.

Review of the first cut
-----------------------

The first cut on transistors was read as netlists and waveforms, and the revised plan was
worked through again by reading, arithmetic and single-device runs. The figures in the last
column come from the runs it names, on the schematic unless it says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The held top plate leaked through the off main switch: 1.16 LSB of droop by the b0
       decision at fast_hot with VINP = 0.
     - high
     - T-switch: two series halves, the midpoint pulled to VCM in hold
       (``cells/sar_sampler.spice``).
     - sampler_track, row sampler_droop (at most 0.25 LSB) at every corner, conversions towards
       0 and 1023. Worst 0.144 LSB at fast_hot (CI run of commit 82f79fe).
   * - R12
     - No bench saw R11, since the held plate was read 30 ns after the edge with the plates at
       VCM, and the end levels leaked in opposite directions.
     - high
     - Droop read at the b0 decision time with the bottom plates stepped as in merged
       switching.
     - sampler_track droop_lsb, and its tests in ``tests/test_sampler_droop.py``.
   * - R13
     - The sampling instant depended on the input (1.6 ns), -62.7 dBc at slow_cold.
     - high
     - The low plate is grounded and the gate pull-down started by the same SAMPLE_B edge.
     - sampler_track, row sampler_distortion (-75 dBc) at every corner: -81.2 dBc at fast_hot,
       the worst (CI run of commit 82f79fe).
   * - R14
     - The whole converter cost 7.5 CPU s a clock cycle at slow_cold, so a whole run passed 120
       minutes on 2 cores.
     - high
     - Pair drivers with one break-before-make chain a group, CM[8:0] and DN[8:0] from the
       logic, the trim predicted from the comparator's trip points.
     - adc_dc's cpu figures and doc/failures/adc-dc-simulation-cost.md. The tolerance trial
       moved a code at fast_hot and was not kept, so adc_dc stays above its share of the
       budget (pending row adc_dc_cpu_budget).
   * - R15
     - At fast_hot every rail-held node kicked a few mV past VDDA broke the 1.32 V terminal
       row (1.336 V).
     - medium
     - sampler_stress measures with the product's sar_clkgen, and three attempts on the
       redesigned sampler are recorded.
     - sampler_stress, row sampler_terminal_voltage: 1.339 V at fast_hot, still open
       (doc/failures/sampler-terminal-margin.md).
   * - R16
     - adc_dc kept the first code at which the MSB flipped, while the sampler and array add
       offset of their own.
     - medium
     - Of the two codes around the change, the one whose whole-converter trip point is nearer
       zero, found with one more short run at half a trim step of input.
     - adc_dc prints the kept code and the runs that chose it.
   * - R17
     - A plain ``make`` ran the logic benches, README figures cited a run of which nothing was
       kept, and the budget item was not listed.
     - low
     - The default goal builds the co-simulated logic only, the README names the run of each
       figure, and the budget stands in signoff/pending while unmet.
     - The README commands, and signoff/pending.
   * - R18
     - The cascoded gate pull-down carried up to 1.80 V at slow_cold.
     - high
     - The low plate is grounded on the same edge, so the gate first falls to the boost
       voltage, and the pull-down stack ends on the low plate.
     - sampler_stress at every corner with VIN = 1.0 V at the sampling instant: 1.155 V at
       slow_cold (CI run of commit 82f79fe).
   * - R19
     - The level gain left out the capacitance that follows the input (g_in about 0.998), so
       the end levels sat 1.1 LSB off their code centres.
     - high
     - cdac_gain samples two DC inputs through the real samplers and prints g_in, and adc_dc
       places its levels at (alpha/g_in)(c - 511.5) LSB + Vos.
     - cdac_gain (g_in 0.99815 to 0.99833 over the four corners, CI run of commit 82f79fe) and
       adc_dc's level errors.
   * - R20
     - The budget table did not close: about 23 CPU-minutes a corner for adc_dc against 12.
     - high
     - 180 CPU-minutes in all, adc_dc at most 20 a corner.
     - The CPU-minutes of the whole ``make signoff``, which .ci/run prints. adc_dc's share is
       still exceeded (pending row adc_dc_cpu_budget).
   * - R21
     - The T's top half leaked during cycle 3 (0.14 LSB for 6 um at fast_hot).
     - medium
     - The droop row bounds the top half's width (6 um), and the input half (10 um) takes the
       rest of the on-resistance.
     - sampler_track droop row at fast_hot.

Review of the model, the flow and the noise estimate
----------------------------------------------------

The error model, the logic flow and the comparator's noise bench were read against the budgets
and run once at every corner before they were entered as rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The logic power estimate of about 40 uW (0.6 uW a flip-flop) left out the clock tree.
       The routed sar_ctrl draws 54.6 uW at 16 MHz (registers 38 uW, clock tree 11 uW).
     - low
     - None needed. With the analog 8.0 uW the total is about 63 uW against 150 uW.
     - logic_flow's power_uw, with activity from 300 simulated conversions on the routed
       netlist, and the goal total_power_uw.
   * - R23
     - The comparator's first stage integrates, so it has no DC operating point for .noise. With
       LATCH held at a mid level instead, the tail is weak and the reset PMOS adds its own noise,
       which read 510 uV at typical.
     - medium
     - DI_P and DI_N are held at three quarters of the supply with LATCH high, the two holding
       currents are sensed by noiseless controlled sources, and the input-referred density is
       integrated over 1/(2T), the noise bandwidth of the measured integration time T.
     - cmp_noise and the row comparator_noise (316 uV) at every corner: 211 uV at typical and
       252 uV at fast_hot, schematic runs with the extracted comparator. The model takes its
       noise from the same deck.
   * - R24
     - The trim range shrinks on slow transistors. Over the model's 30 mismatch samples run at
       slow_hot and slow_cold, sample 5 trips at +1.20 and +0.86 mV even at code 0.
     - high
     - The trim was redrawn rather than widened by a sixth bit (R27): thermometer segments,
       0.5 um units and a PMOS corner load on each first-stage output.
     - trim_range and offset_after_trim at all four corners over the 30 samples, see R27.
   * - R25
     - With the model, the flow, the noise bench and the second circuit fault added, the whole
       make signoff would pass 180 CPU-minutes by about 50.
     - high
     - adc_dc's conversions run at reltol=5e-4, which gave the same 16 codes as 1e-4 at all
       four corners. cmp_offset steps the production trim from code 16 (the same kept codes on
       four samples, a fifth fewer trials). adc_dc's model reuses its alpha, g_in and trip point.
     - The CPU-minutes of the whole make signoff, which .ci/run prints: 178.2 in the CI run
       of commit b7df79e. adc_dc still passes its own share (pending row adc_dc_cpu_budget).
   * - R26
     - At slow_cold the transistors read most levels one code below their intended code (an
       offset of -1 LSB), but level 512 on its own code and level 21 two codes below, so their
       maximum code error is 0.999 LSB. The model reads all 16 levels on its end-point line
       there, so model_agreement is 0.999 against 1 LSB (runs of commit f6e2533 outside CI).
     - medium
     - The b9 decision was the comparator's first evaluation after its idle tracking phase,
       with its tail node high. The logic now fires the comparator once in cycle 1 while the
       samplers track, so b9 starts from the later decisions' state
       (doc/failures/adc-dc-first-decision-offset.md). The levels were also placed with a gain
       measured on one stepped side, 0.26 % off the converter's own (T1 below).
     - msb_decision_offset and model_gap_lsb at every corner, see R29 and R30.
   * - R27
     - The trim's strength follows the corner (a range 12.0 mV wide at ss, 1.08 V, -40 C against
       19.1 mV at typical and 26.4 mV at ff), while the datasheet said the code is found once
       in production. The mismatch rows ran at typical only, so nothing failed.
     - high
     - trim_range and offset_after_trim run their 30 samples at every corner. TRIM4 to TRIM2
       drive seven thermometer segments, and a 28 um by 1 um PMOS on each first-stage output
       takes more charge on fast transistors than on slow ones, so the step at fast_hot is 1.34
       times that at slow_cold (doc/failures/comparator-trim-corner-strength.md). The code held
       from 27 C is measured outside CI by ``make held`` (doc/held_code.md), and the datasheet
       says the code must be found again whenever the temperature or the supply has moved since
       the last trim.
     - cmp_offset's trim_range and offset_after_trim at every corner, in the CI run of commit
       cd10805. ``make held`` gives 1.279 mV at slow_hot for the held code (run outside CI on the
       same cells).
   * - R28
     - cmp_offset at four corners, a mid-scale search, the thermometer decoder in every
       comparator run and the drawn array's checks would take the whole make signoff past 180
       CPU-minutes.
     - high
     - The three added cmp_offset corners search only codes 0 and 31 and the two codes around
       the kept one, each seeded from the typical trip scaled by that corner's step. The b9 trip
       comes from the trim runs and one later edge is found by bisection. adc_dc uses one reset
       cycle, a 50 ps step in its trip runs and trapezoidal integration for its conversions
       (doc/failures/adc-dc-simulation-cost.md).
     - The CPU-minutes of make signoff that .ci/run prints, in the CI run of commit cd10805.
       adc_dc's own share per corner is listed in signoff/pending while it is exceeded.
   * - R29
     - A quarter-LSB grid reads code widths only to 0.25 LSB, and at reltol 5e-4 a top plate's
       error is of the order of the 1 mV being sought.
     - medium
     - adc_dc takes the b9 trip from its trim runs and finds the edge from code 510 to 511 by
       bisection to 1/16 LSB, both at reltol 1e-4. At reltol 1e-5 both trip points stayed inside
       their 1e-4 windows at slow_cold (doc/failures/adc-dc-first-decision-offset.md).
     - The row msb_decision_offset (at most 0.25 LSB) at every corner, in the CI run of commit
       cd10805.
   * - R30
     - adc_dc placed its levels from the b9 trip, so where the later decisions tripped 0.5 LSB
       away the levels sat on transitions.
     - medium
     - The levels are centred in their codes from the later edge's trip, and the model carries
       the b9 trip apart from the later decisions' offset.
     - max_code_error_lsb and model_gap_lsb at every corner, in the CI run of commit cd10805.
   * - R31
     - Any capacitance from a group line to the top plate adds to that group's weight, and 100
       dummy units joined to the top plate would take alpha to about 0.83.
     - medium
     - Each group takes whole columns with one Metal4 line under its own Metal5 plates, the
       TopMetal1 grid links every row gap, and the dummy ring's plates sit on VSSA
       (doc/failures/cdac-layout-carry-and-top-plate-load.md).
     - The row carry_error of signoff/cdac.toml (at most 0.1 LSB) at every corner on the
       extracted array, its planted fault cdac_line_under_top_plate, which routes the group-4
       line under an open channel and must fail that row, and top_plate_gain in signoff/sar.toml,
       all in the CI run of commit cd10805.
   * - R32
     - PD in the middle of a conversion froze the frame. At cycle 8, groups 256 to 16 stayed on
       VREF or VSSA through power-down and CMP_EN stayed high, and on release the counter went on
       with a sample that had drooped for the whole power-down (about 400 LSB after 1 ms) and
       marked it valid. A raw PD edge inside a clock gate's setup window could also shorten a
       gated pulse.
     - high
     - PD passes two flip-flops on the free clock before any gate enable. The logic then loads a
       parked state (CM all high, CMP_EN, SAMPLE and DVALID low, DOUT kept) with every gate open,
       and on release the frame restarts at cycle 13 with a full tracking phase.
     - logic_bench with PD asserted at each of the 16 cycles, PD during reset, START during a
       conversion and back-to-back START edges, any failure counting, and its planted fault
       logic_pd_keeps_cmp_en, which leaves CMP_EN out of the parked state and must fail it;
       logic_reset with PD held through reset. On transistors, adc_dc's wake-up conversion. All
       in the CI run of commit 734676a.
   * - R33
     - With the gate inside the logic, CLK kept arriving in power-down. Two synchroniser
       flip-flops, the gate cell, the clkgen input buffer and the clock root would draw about 2
       to 2.8 uA at 16 MHz against the 1 uA row, and a transient of the co-simulated logic cannot
       see it.
     - high
     - The logic raises PARKED one edge after it has parked, and sar_clkgen stops the clock at its
       input buffer with an enable latch and a NAND, so CLK rests low while CLK_IN runs. The
       logic's own leakage is OpenSTA's figure at the slow 125 C Liberty view.
     - The row power_down_current of adc_dc (at most 1 uA, VDDA, VDDD, VREF and VCM over 8 clock
       periods with CLK_IN running) at every corner, which refuses a window in which CLK rose or
       PARKED fell, clkgen_stop's rows clock_stopped_level and clock_restart_pulse, and
       logic_power_down_leakage, all in the CI run of commit 734676a.
   * - R34
     - A 15 uW logic row cannot be met. 16.6 uW of the 54.6 uW was not flip-flop power, the
       register bits load on 10 of 16 edges, and at least 8 flip-flops stay clocked.
     - high
     - Clock gates per group pair and on the output register, the frame controls and the SINGLE
       and START synchronisers behind their own gates, an own row of at most 30 uW, and the
       figure of merit quoted from the routed figure.
     - The row logic_power_continuous of logic_flow, in the CI run of commit 734676a
       (doc/failures/logic-gated-clock-power.md).
   * - R35
     - A conversion near full scale after power-down cannot see a first-decision shift, because
       its b9 decision has 490 LSB of overdrive.
     - medium
     - The wake-up conversion takes the level at the centre of code 511 and is compared with the
       code that adc_dc read for the same level at that corner.
     - The row wake_code_difference (at most 0 codes) at every corner, in the CI run of commit
       734676a.
   * - R36
     - A stand-alone adc_modes bench needs about 30 cycles and its own trim, about 10 CPU-minutes
       with its fault, while the budget already summed to 180.
     - medium
     - The power-down sequence is appended to adc_dc's conversion run, where the converter is
       reset and trimmed already, and the planted fault aims at logic_bench.
     - The CPU-minutes of make signoff that .ci/run prints, in the CI run of commit 734676a, and
       adc_dc's cpu_conversions_s at each corner.

Findings from the runs of the third revision
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the drawn array and the redrawn comparator, adc_dc read level 21 as 19 or 20 and
       level 1002 as 1003 or 1004 at every corner, while the model read all 16 exactly. The
       code error was 0.80 LSB at typical against 1 LSB, and model_gap_lsb the same.
     - high
     - cdac_gain measured alpha with one side stepped. The input pair's shared tail then moves
       with that side, which hides part of the gate capacitance, so alpha was 0.26 % above the
       converter's. Both sides now step against each other
       (doc/failures/cdac-gain-one-side-step.md).
     - max_code_error_lsb, model_gap_lsb and top_plate_gain at every corner, in the CI run of
       commit cd10805.
   * - T2
     - The top-plate parasitic is nonlinear. Stepping side P up from VCM sees 53.8 fF and side N
       down from VCM 63.0 fF at typical, and the model has one linear capacitance a side.
     - low
     - None. The differential transfer cancels the even part, and with the levels placed by the
       differential alpha every one of the 16 levels read its own code at every corner (CI run
       of commit cd10805).
     - cdac_gain prints alpha_p and alpha_n beside alpha at every corner. The model does not
       contain it.
   * - T3
     - The PMOS corner loads on the comparator's first-stage outputs are charged at every
       decision, and the decision in cycle 1 adds one more a conversion, so the analog power at
       typical went from 8.0 uW to about 19 uW.
     - low
     - None needed. The total stays far inside 150 uW.
     - analog_power and the goal total_power_uw, in the CI run of commit cd10805.

Findings from the runs of the modes
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - sar_clkgen's enable latch is open while CLK_IN is low, and PD falls asynchronously. In
       clkgen_stop at typical, PD released 0.84 ns before a rising CLK_IN edge let that edge pass
       0.27 ns late (a 30.99 ns first pulse), and released 0.83 ns before it held the clock to
       the next edge (a 10 ps sweep of the release time, run by hand on the cells of commit 8440c4e). Nearer that point the latch
       decides later still, as any latch does.
     - low
     - None in the circuit. The datasheet asks that PD change away from the 1 ns before a rising
       CLK edge, which a PD register on the clock's own rising edge does.
     - The row clock_restart_pulse (first pulse at least 25 ns, PD released in 100 ps steps from
       1.2 ns before to 0.3 ns after the edge) at every corner, in the CI run of commit 734676a.
   * - M2
     - With CLK_IN high and PD low at the operating point, the enable latch has two stable states.
       adc_dc's and the model's comparator trip decks start with CLK_IN high, and their operating
       point put the enable at 0 V at typical and slow_cold and at 0.57 V at fast_hot, which would
       leave LATCH high, the comparator evaluating, from the start.
     - medium
     - Those decks set the latch open with an .ic, as any low phase of CLK_IN with PD low leaves it
       (doc/failures/clkgen-enable-latch-operating-point.md). The converter's own decks start with
       CLK_IN low, where the latch is set.
     - adc_dc's trip points and the model's, in the CI run of commit 734676a.
