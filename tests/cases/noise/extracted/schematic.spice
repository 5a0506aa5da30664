* conveyor as drawn
.subckt conveyor Y X Z IREF VDDA VSS
XMoutput tap_out mirror VDDA VDDA sg13_hv_pmos w=18u l=6u ng=1 ; comment with tap_in mirror
XMoutput_cascode Z cascode tap_out VDDA sg13_hv_pmos w=50u l=2u ng=1
XRiso xf X VSS rppd w=2u l=5.5u b=0
.ends conveyor
