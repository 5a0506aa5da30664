.subckt pixel_switches A COL SNS SEL VSS

* SELECT AND SENSE
* MSL carries the pixel current; 1.2 kohm at ss_hot keeps the whole sense ladder short
XMSL A SEL COL VSS sg13_hv_nmos w=2u l=0.45u
* MSN carries no current and only adds to the loop's RC, so it stays narrow against charge sharing
XMSN A SEL SNS VSS sg13_hv_nmos w=1.5u l=0.45u

.ends pixel_switches
