* 1.2 V to VDDA level shifter

.subckt level_shifter IN OUT OUTB VDDL VDDA VSS

* INPUT INVERTER
XNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPI INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u

* LATCH
* Pull-downs see only about 0.23 V of overdrive at ss, -20 C and VDDL 1.08 V. At 1u they still
* flip there (3.5 ns with VDDA at 3.6 V) and at 0.6u they do not, so 2u is used
* for margin, and the cross-coupled PMOS pair is long and narrow to lose the fight.
XNA NB IN VSS VSS sg13_hv_nmos w=2u l=0.45u
XNB NA INB VSS VSS sg13_hv_nmos w=2u l=0.45u
XPA NA NB VDDA VDDA sg13_hv_pmos w=0.3u l=1u
XPB NB NA VDDA VDDA sg13_hv_pmos w=0.3u l=1u

* OUTPUT BUFFERS
* Each buffer restores a fast edge from the slow latch node for a 20 to 50 fF switch gate.
XNO OUT NB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XPO OUT NB VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u
XNOB OUTB NA VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XPOB OUTB NA VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u

.ends level_shifter
