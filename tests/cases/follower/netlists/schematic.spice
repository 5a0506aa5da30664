* The cells of bench follower
.subckt conveyor Y X Z IREF VDDA VSS
XMsink X IREF VSS VSS sg13_hv_nmos w=8u l=12u ; X bias sink
XMpsource drive source_gate VDDA VDDA sg13_hv_pmos w=5u l=25u
XMfollower drive Y X VSS sg13_hv_nmos w=4u l=3u ng=1
XMshunt X drive mirror mirror sg13_hv_pmos
+ w=10u l=0.4u ng=1
XMinput mirror mirror VDDA VDDA sg13_hv_pmos w=18u l=6u
XCdrive drive VSS cparasitic c=3f
.ends conveyor

.subckt amplifier INP OUT drive VSS
XMspare OUT drive VSS VSS sg13_hv_nmos w=1u l=1u
.ends amplifier
