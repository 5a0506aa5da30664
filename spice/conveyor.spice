.subckt conveyor Y X Z IREF VDDA VSS

* REFERENCE
* The reference diode, the X sink and the follower's NMOS feed share one current density and one
* drop across their source resistors, so the sink and the feed copy IREF in their width ratio.
XMref IREF IREF ref_source VSS sg13_hv_nmos w=40u l=12u ng=1 ; Vov about 0.17 V, room for the sink's resistor
XRref ref_source VSS VSS rppd w=2u l=41u b=3 ; about 22 kohm, 0.11 V at 5 uA
XMsink xf IREF sink_source VSS sg13_hv_nmos w=24.8u l=12u ng=1 ; X bias sink, 3.1 uA, 298 um2
XRsink sink_source VSS VSS rppd w=2u l=44u b=5 ; about 36 kohm for a lower noise gm, only 0.15 V at ss_hot so the sink stays saturated at X = 0.4 V
XMnsource source_gate IREF nsource_source VSS sg13_hv_nmos w=40u l=12u ng=1 ; full 5 uA, matched to XMref
XRnsource nsource_source VSS VSS rppd w=2u l=41u b=3 ; matched to XRref
XMpsource_ref source_gate source_gate VDDA VDDA sg13_hv_pmos w=12u l=25u ng=1 ; Vov about 0.85 V for low gm
XMpsource drive source_gate VDDA VDDA sg13_hv_pmos w=5u l=25u ng=1 ; follower current 2.1 uA, 125 um2

* The X sink takes about 1 uA more than the follower carries, so the shunt keeps conducting and X
* keeps its local feedback with the pixel off or no row selected. The excess is a constant offset
* at Z that CDS removes.

* FLIPPED FOLLOWER
XMfollower drive Y xf VSS sg13_hv_nmos w=16u l=3u ng=1 ; near weak inversion, 60 uS at 2.1 uA, L for gain
XMshunt xf drive mirror mirror sg13_hv_pmos w=20u l=0.4u ng=1 ; wide for a low Vsg over the mirror's source drop, bulk on source
XCloop drive VSS cap_cmim w=3.7u l=3.7u ; 20 fF, follower loop margin against X impedance at 3 MHz

* LINE ISOLATION
* The follower loop crosses at 10 to 40 MHz, where the column line's capacitance on X would take its
* margin. The resistor moves that load out of the loop and adds under 1 ns to the loop path.
XRiso xf X VSS rppd w=2u l=5.5u b=0 ; about 750 ohm

* MAIN MIRROR
* Four output units, each a copy of the input unit, so Z carries four times the X current. Each
* unit's source resistor lowers its noise gm, and the load and sample caps are scaled by four.
XRinput VDDA input_source VSS rppd w=2u l=40u b=1 ; about 11 kohm, 0.16 V at 15 uA
XMinput tap_in mirror input_source VDDA sg13_hv_pmos w=18u l=6u ng=1 ; 40 uS at 10 uA, 108 um2
XMinput_cascode mirror cascode tap_in VDDA sg13_hv_pmos w=50u l=2u ng=1 ; weak inversion, small Vgs spread over the window
XRoutput1 VDDA output_source1 VSS rppd w=2u l=40u b=1 ; matched to XRinput
XMoutput1 tap_out mirror output_source1 VDDA sg13_hv_pmos w=18u l=6u ng=1 ; matched to XMinput
XRoutput2 VDDA output_source2 VSS rppd w=2u l=40u b=1
XMoutput2 tap_out mirror output_source2 VDDA sg13_hv_pmos w=18u l=6u ng=1
XRoutput3 VDDA output_source3 VSS rppd w=2u l=40u b=1
XMoutput3 tap_out mirror output_source3 VDDA sg13_hv_pmos w=18u l=6u ng=1
XRoutput4 VDDA output_source4 VSS rppd w=2u l=40u b=1
XMoutput4 tap_out mirror output_source4 VDDA sg13_hv_pmos w=18u l=6u ng=1
XMoutput_cascode1 Z cascode tap_out VDDA sg13_hv_pmos w=50u l=2u ng=1 ; matched to XMinput_cascode
XMoutput_cascode2 Z cascode tap_out VDDA sg13_hv_pmos w=50u l=2u ng=1
XMoutput_cascode3 Z cascode tap_out VDDA sg13_hv_pmos w=50u l=2u ng=1
XMoutput_cascode4 Z cascode tap_out VDDA sg13_hv_pmos w=50u l=2u ng=1

* CASCODE BIAS
* The mirror's source drop grows with the signal, so a fixed cascode bias would push the input
* device into triode at the top of the window. A quarter-size leg copies the signal current into
* the replica stack, whose diodes sit at the mirror's own current density behind the same drop. The
* cascode replica has its bulk on its source, which keeps the mirror devices one body effect clear
* of triode.
XRleg VDDA leg_source VSS rppd w=2u l=40u b=7 ; four times XRinput
XMleg leg mirror leg_source VDDA sg13_hv_pmos w=4.5u l=6u ng=1 ; quarter unit
XMleg_diode leg leg VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMleg_sink cascode leg VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ; draws the leg's current through the replica stack
XRreplica VDDA replica_source VSS rppd w=2u l=40u b=7 ; matched to XRleg
XMreplica stack stack replica_source VDDA sg13_hv_pmos w=4.5u l=6u ng=1 ; quarter unit
XMreplica_cascode cascode cascode stack stack sg13_hv_pmos w=12.5u l=2u ng=1 ; quarter cascode


* MIRROR FILTER
* Above the drain loop's unity-gain frequency the line's charging current carries the follower's
* noise, and the mirror's pole keeps it out of Z. The four output gates, this cap and about 0.25 pF
* of the drawn cell's wiring on mirror put the pole near 1 MHz at 10 uA. The pole slows with the
* diode's current, and 1.5 pF took the step from the top of the window to a saturated pixel at
* ss_hot to 2.16 us.
XCfilter mirror VDDA cap_cmim w=25.2u l=25.2u ; 0.95 pF

* DAMPING
* With only a current source on X the follower loop rings near 150 MHz. The snubber adds
* about 100 uS there and under 10 uS at 3 MHz.
XRdamp xf damp VSS rppd w=2u l=76u b=0 ; about 10 kohm
XCdamp damp VSS cap_cmim w=18u l=18u ; about 0.5 pF
.ends conveyor
