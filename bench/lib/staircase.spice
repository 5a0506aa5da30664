* STAIRCASE DRIVE
* Every pixel gate follows pd_src through 1 kohm, only the selected row counts. The deck's feedback
* parameter holds FB_EN high (1) or low (0) throughout.
Rpd0 pd_src pd0 1k
Rpd1 pd_src pd1 1k
Rpd2 pd_src pd2 1k
Rpd3 pd_src pd3 1k
Rpd4 pd_src pd4 1k
Rpd5 pd_src pd5 1k
Rpd6 pd_src pd6 1k
Rpd7 pd_src pd7 1k
Rpd8 pd_src pd8 1k
Rpd9 pd_src pd9 1k
Rpd10 pd_src pd10 1k
Rpd11 pd_src pd11 1k
Rpd12 pd_src pd12 1k
Rpd13 pd_src pd13 1k
Rpd14 pd_src pd14 1k
Rpd15 pd_src pd15 1k

Vfb fb_src 0 {vddl*feedback}
Rfb fb_src fb 1k

.include bench/lib/settled_steps.spice

* SAMPLER SEQUENCE
* Reset sample: tracks from the start, bottom plate opens at 2.0 us, top gate at 2.05 us.
* Signal sample: tracks from the start of each level (the first from time zero, so that it does not
* start from the operating point), bottom plate opens 1.5 us in, top gate 50 ns later, bottom plate
* back on VCM at 1.6 us, value read at 1.65 us.
Vshrt shrt_src 0 pwl(0 {vddl} 2.05u {vddl} 2.052u 0)
Rshrt shrt_src shrt 1k
Vshrb shrb_src 0 pwl(0 {vddl} 2u {vddl} 2.002u 0 2.1u 0 2.102u {vddl})
Rshrb shrb_src shrb 1k
Vshst_first shst_src shst_next pwl(0 {vddl} 2.2u {vddl} 2.202u 0)
Vshst shst_next 0 pulse(0 {vddl} 2.2u 2n 2n 1.548u 1.7u)
Rshst shst_src shst 1k
Vshsb shsb_src 0 pulse({vddl} 0 3.7u 2n 2n 0.098u 1.7u)
Rshsb shsb_src shsb 1k

