.subckt pixel PD VRST RSTB SEL COL SNS VSS

* READOUT TRANSISTOR
* Triode at 0.4 V drain: 1.2u/8u gives about 10 uA at the top of the window, and 10 um2 of gate keeps the current factor mismatch near 0.4%
XMRD A PD VSS VSS sg13_hv_nmos w=1.2u l=8u

* RESET
* n-well on VRST so the reset level sees no body effect; minimum size keeps injection into PD small
XMRS PD RSTB VRST VRST sg13_hv_pmos w=0.5u l=0.45u

XSW A COL SNS SEL VSS pixel_switches

* WIRE LOADS
XCA A VSS cparasitic c=2f
XCPD PD VSS cparasitic c=1f

.ends pixel
