.subckt amplifier A B
X0 A B VSS VSS sg13_hv_nmos w=1u l=1u
.ends amplifier
.subckt conveyor Y X Z IREF VDDA VSS
X0 X xf VSS rppd l=5.5u w=2u b=0
X1 tap_out mirror VDDA VDDA sg13_hv_pmos w=9u l=6u
X2 VDDA mirror tap_out
+ VDDA sg13_hv_pmos w=9u l=6u
X3 VDDA VDDA VDDA VDDA sg13_hv_pmos w=9u l=6u
X4 tap_out cascode Z VDDA sg13_hv_pmos w=12.5u l=2u
X5 drive Y xf VSS sg13_hv_nmos w=8u l=3u
Cw0 IREF VSS 1e-13
.ends conveyor
