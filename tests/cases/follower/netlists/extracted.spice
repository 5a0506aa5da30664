.subckt conveyor Y X Z IREF VDDA VSS
X0 X IREF VSS VSS sg13_hv_nmos w=8u l=12u
X1 drive Y X VSS sg13_hv_nmos w=4u l=3u
X2 X drive mirror mirror sg13_hv_pmos w=5u l=0.4u
X3 drive source_gate VDDA VDDA sg13_hv_pmos w=5u l=25u
X4 mirror drive X mirror sg13_hv_pmos w=5u l=0.4u
C0 drive VSS 1.2f
C1 x_1 drive 0.3f
.ends
