.subckt conveyor Y X Z IREF VDDA VSS
XMfollower drive Y X VSS sg13_hv_nmos w=4u l=3u
XMshunt X drive mirror sg13_hv_pmos w=10u l=0.4u
.ends conveyor
