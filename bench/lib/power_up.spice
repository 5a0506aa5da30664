* POWER-UP
* Both supplies, the references and the reference currents rise from zero in supply_ramp.
Vdda vdda 0 pwl(0 0 {supply_ramp} {vdd})
Vddl vddl 0 pwl(0 0 {supply_ramp} {vddl})
Vvref vref_src 0 pwl(0 0 {supply_ramp} 0.4)
Rvref vref_src vref 1k
Bvrst vrst_src 0 V = (v(threshold) + 1.47)*min(1, time/{supply_ramp})
Rvrst vrst_src vrst 1k
Vvcm vcm_src 0 pwl(0 0 {supply_ramp} 0.6)
Rvcm vcm_src vcm 1k
Birefc vdda irefc I = 5u*iref_scale*(temper + 273.15)/300.15*min(1, time/{supply_ramp})
Birefa vdda irefa I = 5u*iref_scale*(temper + 273.15)/300.15*min(1, time/{supply_ramp})

* With the sampler and the level shifters extracted, a 1 us ramp stopped the transient at ss_hot on a
* time step too small 0.44 us in, whatever the servo cap, iteration limit or time step. A 1.1 us
* ramp runs through.
.param supply_ramp=1.1u iref_scale=1

* THRESHOLD SERVO
* d_cosim's simulator runs one analysis a load, so these decks cannot sweep the replica before
* their transient as the other benches do. A servo instead holds the replica at 63 nA and 50 mV
* drain, which is its current at the maximum-gm threshold at tt. At the other corners this places
* VRST up to 55 mV from the window top that the maximum-gm threshold gives.
Vrepd repd 0 0.05
Xrep repd threshold 0 0 sg13_hv_nmos w=1.2u l=8u
Bservo 0 threshold I = 3*(63n + i(vrepd))
Cservo threshold 0 1p
Rservo threshold 0 1g
.nodeset v(threshold)=0.7
