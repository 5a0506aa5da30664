.subckt amplifier INP OUT drive VSS
XMspare OUT drive VSS VSS sg13_hv_nmos w=1u l=1u
.ends amplifier
