* MODE AND SAMPLER HELD STATIC
* Signal sample tracking, reset sample holding, both bottom plates on VCM.
Vfb fb_src 0 {fb*vddl}
Rfb fb_src fb 1k
Vshst shst_src 0 {vddl}
Rshst shst_src shst 1k
Vshsb shsb_src 0 {vddl}
Rshsb shsb_src shsb 1k
Vshrt shrt_src 0 0
Rshrt shrt_src shrt 1k
Vshrb shrb_src 0 {vddl}
Rshrb shrb_src shrb 1k

.param fb=1
