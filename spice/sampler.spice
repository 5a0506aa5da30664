* CDS sampler at the conveyor Z output

.subckt sampler Z OUTR OUTS SHRT SHRTB SHRB SHST SHSTB SHSB VCM VDDA VSS

* LOAD RESISTOR
* 25k at tt, a quarter of 100k for the conveyor's four output units, so Z keeps its swing and the
* load's noise falls by four against the signal. Five straight legs in series, as drawn, keep the
* value of one bent rppd of five 36.45u stripes within 0.01%.
XRZ1 Z load1 VSS rppd w=2u l=38.11u b=0
XRZ2 load1 load2 VSS rppd w=2u l=38.11u b=0
XRZ3 load2 load3 VSS rppd w=2u l=38.11u b=0
XRZ4 load3 load4 VSS rppd w=2u l=38.11u b=0
XRZ5 load4 VSS VSS rppd w=2u l=38.11u b=0

* RESET SAMPLE
* The PMOS has its bulk on VDDA, so at the top of Z's range it carries only 4.5% of the gate's
* conductance at tt, 22% at ss_hot and 0.3% at ff_cold, and less below. The NMOS tracks Z, and its
* channel charge is not cancelled. With the bottom plate opened first, the held value sits 0.7 to
* 1.5 mV over the tracked Z at tt, rising with the level, so 0.06% of gain is left in OUTR - OUTS
* (sampler_cds, extracted).
XTNR Z SHRT OUTR VSS sg13_hv_nmos w=4u l=0.45u
XTPR Z SHRTB OUTR VDDA sg13_hv_pmos w=4u l=0.45u
* 7.4p in two crossed units, tau at Z 216 ns at tt and 264 ns at ss_hot extracted, noise bandwidth bought with settling margin
XCR1 OUTR BOTR cap_cmim w=49.835u l=49.835u
XCR2 OUTR BOTR cap_cmim w=49.835u l=49.835u
XBR BOTR SHRB VCM VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; wide for a short RC with the sample cap, its injection sees only VCM

* SIGNAL SAMPLE
XTNS Z SHST OUTS VSS sg13_hv_nmos w=4u l=0.45u
XTPS Z SHSTB OUTS VDDA sg13_hv_pmos w=4u l=0.45u
XCS1 OUTS BOTS cap_cmim w=49.835u l=49.835u
XCS2 OUTS BOTS cap_cmim w=49.835u l=49.835u
XBS BOTS SHSB VCM VSS sg13_hv_nmos w=8u l=0.45u ng=2

.ends sampler
