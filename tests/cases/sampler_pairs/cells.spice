.subckt pair_cell IN OUT CLK VDDA VSSA
xswitch OUT CLK IN VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xkeep INNER CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xhold INNER OUT cap_cmim w=2u l=2u
xwire INNER VSSA cparasitic c=1f
xwell WELL VDDA VSSA isolbox w=3u l=3u
.ends
.subckt other_cell A B
xother A B cap_cmim w=2u l=2u
.ends
