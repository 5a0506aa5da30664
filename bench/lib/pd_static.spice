* PIXEL GATES FROM ONE BENCH SOURCE
* The gate sits at V_T + 0.47 V + gate (0 bottom, 1 top of the window).
Vpd pd_src 0 {vt_mrd + 0.47 + gate}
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

.param gate=0.5
