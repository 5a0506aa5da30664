.subckt amplifier INP SNS XS OUT FB FBB IREF VDDA VSS

* MODE SWITCHES
* NMOS only, because both sides sit near 0.4 V where a PMOS would not conduct.
XK1 SNS FB INM VSS sg13_hv_nmos w=4u l=0.45u ng=1     ; about 400 ohm on, fA off
XK2 XS FBB INM VSS sg13_hv_nmos w=4u l=0.45u ng=1     ; same as K1

* BIAS
XMB0 IREF IREF VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1  ; reference diode, sink density
XMB1 VBP IREF VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1   ; 5 uA into the PMOS reference
XMBP VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=3u ng=2    ; PMOS unit 2u/3u per 2.5 uA
XMB2 VBPC IREF VSS VSS sg13_hv_nmos w=0.75u l=6u ng=1 ; 2.5 uA
XMBPC VBPC VBPC VDDA VDDA sg13_hv_pmos w=1u l=5.5u ng=1 ; weak diode leaves 0.45 V on the mirror at ss_cold
XMB3 VBNC VBP VDDA VDDA sg13_hv_pmos w=2u l=3u ng=1   ; 2.5 uA
* The folding nodes sit about 0.25 V above the sink saturation voltage, and this diode
* follows the sinks over temperature (both are strongly inverted NMOS).
XMBNC VBNC VBNC VSS VSS sg13_hv_nmos w=0.4u l=7.5u ng=1 ; VBNC near 1.6 V

* INPUT PAIR
XMT TAIL VBP VDDA VDDA sg13_hv_pmos w=10u l=3u ng=5   ; 12.5 uA tail
* Bulk at VDDA on purpose: the body effect lifts TAIL by about 0.6 V, which keeps the pair
* saturated at ss_hot where the folding nodes rise.
XM1 FOLDP INP TAIL VDDA sg13_hv_pmos w=256u l=1u ng=16 ; weak inversion for gm, area for flicker
XM2 FOLDM INM TAIL VDDA sg13_hv_pmos w=256u l=1u ng=16 ; matches XM1

* FOLDED CASCODE
XMS1 FOLDP IREF VSS VSS sg13_hv_nmos w=3u l=6u ng=2   ; 10 uA at 0.7 V overdrive, low gm for noise
XMS2 FOLDM IREF VSS VSS sg13_hv_nmos w=3u l=6u ng=2   ; matches XMS1
XMC1 MIR VBNC FOLDP VSS sg13_hv_nmos w=4u l=1u ng=1   ; small to keep the folding node light
XMC2 OUT VBNC FOLDM VSS sg13_hv_nmos w=4u l=1u ng=1   ; matches XMC1
XMPC1 MIR VBPC SRCP VDDA sg13_hv_pmos w=4u l=1u ng=1  ; mirror cascode
XMPC2 OUT VBPC SRCM VDDA sg13_hv_pmos w=4u l=1u ng=1  ; matches XMPC1
XMP1 SRCP MIR VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1   ; long for gain, narrow for low gm and noise
XMP2 SRCM MIR VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1   ; matches XMP1

* COMPENSATION
XCC OUT VSS cap_cmim w=122u l=122u                    ; 22 pF sets 1.0 MHz unity gain

.ends amplifier
