* CDS sampler at the conveyor Z output

.subckt sampler Z OUTR OUTS SHRT SHRTB SHRB SHST SHSTB SHSB VCM VDDA VSS

* LOAD RESISTOR
* 5 legs of 36.45u x 2u in rppd, 25k at tt, a quarter of 100k for the conveyor's four output units,
* so Z keeps its swing and the load's noise falls by four against the signal.
XRZ Z VSS VSS rppd w=2u l=36.45u b=4

* RESET SAMPLE
XTNR Z SHRT OUTR VSS sg13_hv_nmos w=4u l=0.45u ; top gate, same W and L as the PMOS so injection cancels
XTPR Z SHRTB OUTR VDDA sg13_hv_pmos w=4u l=0.45u
XCR OUTR BOTR cap_cmim w=70.5u l=70.5u ; 7.4p, tau at Z 217 ns at tt and 265 ns at ss_hot, noise bandwidth bought with settling margin
XBR BOTR SHRB VCM VSS sg13_hv_nmos w=8u l=0.45u ; wide for a short RC with the sample cap, its injection sees only VCM

* SIGNAL SAMPLE
XTNS Z SHST OUTS VSS sg13_hv_nmos w=4u l=0.45u
XTPS Z SHSTB OUTS VDDA sg13_hv_pmos w=4u l=0.45u
XCS OUTS BOTS cap_cmim w=70.5u l=70.5u
XBS BOTS SHSB VCM VSS sg13_hv_nmos w=8u l=0.45u

* WIRE LOAD
XPZ Z VSS cparasitic c=5f
XPOR OUTR VSS cparasitic c=3f
XPOS OUTS VSS cparasitic c=3f
XPBR BOTR VSS cparasitic c=2f
XPBS BOTS VSS cparasitic c=2f

.ends sampler
