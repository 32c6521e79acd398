Copied unchanged from build/signoff/sar/spec/table.md, written by `signoff run signoff/sar.toml` (through `make signoff`) in the .ci/run of commit b7df79e in a clean clone. Nothing in this file is edited by hand.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Max code error on 16 DC levels after trim, end-point line, typical | at most 1 | 0.4791 | LSB | typical | 0.4791 | 0.4791 | met on the schematic |
| Max code error on 16 DC levels after trim, end-point line, every corner | at most 2 | 0.999 | LSB | slow_cold | 0.4791 | 0.999 | met on the schematic |
| Model against transistors, difference of max code error on the 16 levels | at most 1 | 0.999 | LSB | slow_cold | 0.3038 | 0.999 | met on the schematic |
| Analog power from VDDA, VREF and VCM at 1 MS/s (reported; bounded by goal total_power_uw) | no limit | 7.984 | uW | typical | 7.984 | 7.984 | measured on the schematic (stretch) |
| Largest voltage between any two terminals of any sampling-switch device | at most 1.32 | 1.339 | V | fast_hot | 1.1324 | 1.339 | missed on the schematic |
| Decision time on 0.98 mV overdrive from the trip point, extreme trim codes | at most 4 | 2.662 | ns | slow_cold overdrive_sign=-1 trim_code=0 | 1.2641 | 2.662 | met |
| Comparator offset before trim, sigma over the mismatch set (reported) | no limit | 2.842 | mV | typical, sigma of 30 samples | 2.842 | 2.842 | measured (stretch) |
| Trim range covers every sample (margin to the nearer end of the range) | at least 0 | 3.7573 | mV | typical sample 25 | 3.7573 | 9.5239 | met |
| Offset magnitude after the production trim procedure | at most 1 | 0.30234 | mV | typical sample 20 | 0.0073242 | 0.30234 | met |
| Offset magnitude after trim, stretch | at most 0.5 | 0.30234 | mV | typical sample 20 | 0.0073242 | 0.30234 | met (stretch) |
| Model SNDR, coherent near-Nyquist -0.5 dBFS, 4096 points | at least 56 | 60.797 | dB | slow_hot | 60.797 | 61.295 | met on the schematic |
| Model SNDR, stretch | at least 58 | 60.797 | dB | slow_hot | 60.797 | 61.295 | met on the schematic (stretch) |
| Model \|DNL\| over the mismatch set | at most 0.8 | 0.2272 | LSB | typical sample 12 | 0.0241 | 0.2272 | met on the schematic |
| Model \|INL\| over the mismatch set | at most 1 | 0.3404 | LSB | typical sample 12 | 0.0761 | 0.3404 | met on the schematic |
| Merged capacitor switching, enumeration against its closed form | at most 0.01 | 0 | % | typical | 0 | 0 | met |
| Conventional switching, enumeration against its closed form | at most 0.01 | 0 | % | typical | 0 | 0 | met |
| Self-checking bench around the reference model, failures | at most 0 | 0 | count | typical | 0 | 0 | met |
| Conversions checked by the self-checking bench | at least 1000 | 4123 | count | typical | 4123 | 4123 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | count | typical | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 | count | typical | 0 | 0 | met |
| Worst setup slack at slow and fast, 5% derate, 16 MHz | at least 0 | 0.949 | ns | typical | 0.949 | 0.949 | met |
| Worst hold slack at slow and fast, 5% derate | at least 0 | 0.127 | ns | typical | 0.127 | 0.127 | met |
| Routed logic OpenSTA power at 16 MHz (reported; bounded by goal total_power_uw) | no limit | 54.61 | uW | typical | 54.61 | 54.61 | measured (stretch) |
| Input-referred comparator noise, an estimate from .noise over the integration's noise bandwidth, against the error budget's 316 uV rms | at most 316 | 251.56 | uV | fast_hot | 169.35 | 251.56 | met |
| Largest trim step at the MSB transition and around the kept code | at most 0.85 | 0.94248 | mV | typical sample 24 | 0.60515 | 0.94248 | missed |
| Group-256 step through the pair driver at both top plates 29 ns after the control edge, worse of the VSSA and VREF steps and of the two sides | at most 0.25 | 0.031832 | LSB | fast_hot | 0.0037871 | 0.031832 | met on the schematic |
| Top-plate gain C_array/(C_array+Cp) of one side, with the comparator and samplers on the top plates | at least 0.97 | 0.98142 | ratio | fast_hot | 0.98142 | 0.98286 | met on the schematic |
| Top-plate error at the end of the 344 ns tracking window after a full-scale step | at most 0.25 | 0.0041008 | LSB | fast_hot | 3.6948e-06 | 0.0041008 | met on the schematic |
| Sampler distortion below a near-Nyquist sine, against the error budget's 75 dBc | at most -75 | -81.159 | dBc | fast_hot | -87.096 | -81.159 | met on the schematic |
| Hold droop of the differential top plates at the b0 decision, conversions towards 0 and 1023 | at most 0.25 | 0.1436 | LSB | fast_hot | 0.0001112 | 0.1436 | met on the schematic |
