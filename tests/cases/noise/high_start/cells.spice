.subckt conveyor Y X Z IREF VDDA VSS
X7 VDDA VDDA VDDA VDDA sg13_hv_pmos w=12.5u l=2u
.ends conveyor
