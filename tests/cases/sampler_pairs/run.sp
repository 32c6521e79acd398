* two-device cell under a known waveform
vsupply vdda 0 1.2
xcell in out clk vdda 0 pair_cell
xside in out clk vdda 0 pair_cell
.end
