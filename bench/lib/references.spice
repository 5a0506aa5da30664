* REFERENCES
* VRST sits at the top of the gate window, V_T of the replica plus 1.47 V.
Vvref vref_src 0 0.4
Rvref vref_src vref 1k
Vvrst vrst_src 0 {vt_mrd + 1.47}
Rvrst vrst_src vrst 1k
Vvcm vcm_src 0 0.6
Rvcm vcm_src vcm 1k

* REFERENCE CURRENTS
* The bias generator's currents are proportional to absolute temperature, 5 uA at 27 C.
Birefc vdda irefc I = 5u*(temper + 273.15)/300.15
Birefa vdda irefa I = 5u*(temper + 273.15)/300.15

* MRD REPLICA
* Threshold by maximum-gm extrapolation at 50 mV drain, found by the deck's control section.
Vrepd repd 0 0.05
Vrepg repg 0 1
Xrep repd repg 0 0 sg13_hv_nmos w=1.2u l=8u

* NEXT-STAGE LOADS
XLOADR outr 0 cap_cmim w=11.5u l=11.5u
XLOADS outs 0 cap_cmim w=11.5u l=11.5u

.param vt_mrd=0.68 line_hold=1 line_scale=1 vrst_shift=0

* A held top plate has no DC path, which stops ngspice's operating point. A 1 Tohm shunt on
* every node fixes that and moves a held sample by a few uV over a row.
.option rshunt=1e12
