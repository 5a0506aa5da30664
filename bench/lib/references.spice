* REFERENCES
* VRST sits at the top of the gate window, V_T of the replica plus 1.47 V, and vrst_shift moves it
* within the datasheet's tolerance (a deck that drives the gates moves its window with it). VREF and VRST are each
* their level behind a resistor whose thermal noise is the datasheet's density at the corner's
* temperature, so R = D^2 / 4kT. ngspice turns a resistor whose value names temper into a noiseless
* behavioural source, so the value is fixed and tc1, tc2 hold 4kTR exactly at -20, 27 and 85 C.
.param boltzmann=1.380649e-23 t_nominal=300.15
.param density_vref=10n density_vrst=10n density_vcm=10n
.param r_vref={density_vref*density_vref/(4*boltzmann*t_nominal)}
.param r_vrst={density_vrst*density_vrst/(4*boltzmann*t_nominal)}
.param r_vcm={density_vcm*density_vcm/(4*boltzmann*t_nominal)}
Vvref vref_src 0 0.4
Rvref vref_src vref {r_vref} tc1=-3.43184m tc2=11.0295u
Vvrst vrst_src 0 {vt_mrd + vrst_shift + 1.47}
Rvrst vrst_src vrst {r_vrst} tc1=-3.43184m tc2=11.0295u

* VCM charges the sample caps, and a source of several kohm would lengthen the time constant at Z and
* narrow the read noise's bandwidth. Its noise is therefore a resistor's open-circuit noise added by a
* controlled source, and the pin keeps a noiseless 1 kohm source impedance.
Vvcm vcm_src 0 0.6
Evcm vcm_noisy vcm_src noise_vcm_open 0 1
Rnoise_vcm noise_vcm_open 0 {r_vcm} tc1=-3.43184m tc2=11.0295u
Rvcm vcm_noisy vcm 1k noisy=0

* REFERENCE CURRENTS
* The bias generator's currents are proportional to absolute temperature, 5 uA at 27 C, and
* iref_scale sets them within their tolerance. Each pin also carries the datasheet's noise current,
* a resistor's short-circuit noise copied by a controlled source, so the DC is untouched. R = 4kT / i^2,
* and tc1 makes R follow T, so the density holds over temperature.
.param iref_scale=1 noise_irefc=0.5p noise_irefa=0.5p
Birefc vdda irefc I = 5u*iref_scale*(temper + 273.15)/300.15
Birefa vdda irefa I = 5u*iref_scale*(temper + 273.15)/300.15
Vnoise_irefc noise_irefc_short 0 0
Rnoise_irefc noise_irefc_short 0 {4*boltzmann*t_nominal/(noise_irefc*noise_irefc)} tc1=3.33167m
Fnoise_irefc vdda irefc Vnoise_irefc 1
Vnoise_irefa noise_irefa_short 0 0
Rnoise_irefa noise_irefa_short 0 {4*boltzmann*t_nominal/(noise_irefa*noise_irefa)} tc1=3.33167m
Fnoise_irefa vdda irefa Vnoise_irefa 1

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
