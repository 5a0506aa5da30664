.subckt conveyor Y X Z IREF VDDA VSS

* REFERENCE
XMref IREF IREF VSS VSS sg13_hv_nmos w=20u l=12u ng=1 ; 5 uA at Vov about 0.25 V, the most the X sink can take at X = 0.4 V
XMsink xf IREF VSS VSS sg13_hv_nmos w=12.8u l=12u ng=1 ; X bias sink, 3.1 uA, 154 um2
XMnsource source_gate IREF VSS VSS sg13_hv_nmos w=20u l=12u ng=1 ; full 5 uA, scaled down in PMOS to cut its noise share
XMnbias cascode IREF VSS VSS sg13_hv_nmos w=8.4u l=12u ng=1 ; 2.1 uA for the cascode bias, 101 um2
XMpsource_ref source_gate source_gate VDDA VDDA sg13_hv_pmos w=12u l=25u ng=1 ; Vov about 0.85 V for low gm
XMpsource drive source_gate VDDA VDDA sg13_hv_pmos w=5u l=25u ng=1 ; follower current 2.1 uA, 125 um2

* The X sink takes about 1 uA more than the follower carries, so the shunt keeps conducting and X
* keeps its local feedback with the pixel off or no row selected. The excess is a constant offset
* at Z that CDS removes.

* CASCODE BIAS
* Diode replicas of the mirror device and of the cascode near the bottom of the window, so the
* cascode bias follows process and temperature. The cascode replica has its bulk on its source,
* which lowers the stack by one body effect and keeps the mirror devices saturated up to 15 uA.
XMreplica stack stack VDDA VDDA sg13_hv_pmos w=20u l=6u ng=1 ; same L as the mirror devices, 120 um2
XMreplica_cascode cascode cascode stack stack sg13_hv_pmos w=50u l=2u ng=1 ; same W and L as the cascodes

* FLIPPED FOLLOWER
XMfollower drive Y xf VSS sg13_hv_nmos w=16u l=3u ng=1 ; near weak inversion, 60 uS at 2.1 uA, L for gain
XMshunt xf drive mirror mirror sg13_hv_pmos w=10u l=0.4u ng=1 ; small gate on the loop node, bulk on source for headroom
XCloop drive VSS cap_cmim w=3.7u l=3.7u ; 20 fF, follower loop margin against X impedance at 3 MHz

* LINE ISOLATION
* The follower loop crosses at 10 to 40 MHz, where the column line's capacitance on X would take its
* margin. The resistor moves that load out of the loop and adds under 1 ns to the loop path.
XRiso xf X VSS rppd w=2u l=5.5u b=0 ; about 750 ohm

* MAIN MIRROR
XMinput_cascode mirror cascode tap_in VDDA sg13_hv_pmos w=50u l=2u ng=1 ; weak inversion, small Vgs spread over the window
XMinput tap_in mirror VDDA VDDA sg13_hv_pmos w=18u l=6u ng=1 ; 40 uS at 10 uA for the noise budget, 108 um2
XMoutput tap_out mirror VDDA VDDA sg13_hv_pmos w=18u l=6u ng=1 ; matched to XMinput
XMoutput_cascode Z cascode tap_out VDDA sg13_hv_pmos w=50u l=2u ng=1 ; matched to XMinput_cascode

* MIRROR FILTER
* The cap on the diode node rolls off the copy to Z near 2 MHz at 10 uA. Above the loop's
* unity-gain frequency the line's charging current carries the follower's noise, and this keeps it
* out of Z. The pole moves down with the diode's gm, so a larger cap slows the step to the bottom
* of the window. 4.6 pF took the settling at ss_hot from 1.4 to 2.8 us.
XCfilter mirror VDDA cap_cmim w=40u l=40u ; 2.4 pF

* DAMPING
* With only a current source on X the follower loop rings near 150 MHz. The snubber adds
* about 100 uS there and under 10 uS at 3 MHz.
XRdamp xf damp VSS rppd w=2u l=76u b=0 ; about 10 kohm
XCdamp damp VSS cap_cmim w=18u l=18u ; about 0.5 pF
.ends conveyor
