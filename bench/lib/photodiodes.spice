* PHOTODIODES
* A kit n+/p-sub diode of about 20 fF on every pixel gate. Its model leaks about 0.15 nA at 1.8 V,
* far more than a photodiode's dark current, so a deck that compares two reads must give both the
* same time from the end of reset to the signal sample.
XPD0 0 pd0 dantenna l=5.5u w=5.5u
XPD1 0 pd1 dantenna l=5.5u w=5.5u
XPD2 0 pd2 dantenna l=5.5u w=5.5u
XPD3 0 pd3 dantenna l=5.5u w=5.5u
XPD4 0 pd4 dantenna l=5.5u w=5.5u
XPD5 0 pd5 dantenna l=5.5u w=5.5u
XPD6 0 pd6 dantenna l=5.5u w=5.5u
XPD7 0 pd7 dantenna l=5.5u w=5.5u
XPD8 0 pd8 dantenna l=5.5u w=5.5u
XPD9 0 pd9 dantenna l=5.5u w=5.5u
XPD10 0 pd10 dantenna l=5.5u w=5.5u
XPD11 0 pd11 dantenna l=5.5u w=5.5u
XPD12 0 pd12 dantenna l=5.5u w=5.5u
XPD13 0 pd13 dantenna l=5.5u w=5.5u
XPD14 0 pd14 dantenna l=5.5u w=5.5u
XPD15 0 pd15 dantenna l=5.5u w=5.5u
