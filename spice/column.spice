.subckt column VDDA VDDL VSS VREF VRST VCM IREFC IREFA RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 FB SHRB SHRT SHSB SHST PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 OUTR OUTS

* LEVEL SHIFTERS
XLR0 RST0 RSTH0 RSTB0 VDDL VDDA VSS level_shifter
XLR1 RST1 RSTH1 RSTB1 VDDL VDDA VSS level_shifter
XLR2 RST2 RSTH2 RSTB2 VDDL VDDA VSS level_shifter
XLR3 RST3 RSTH3 RSTB3 VDDL VDDA VSS level_shifter
XLR4 RST4 RSTH4 RSTB4 VDDL VDDA VSS level_shifter
XLR5 RST5 RSTH5 RSTB5 VDDL VDDA VSS level_shifter
XLR6 RST6 RSTH6 RSTB6 VDDL VDDA VSS level_shifter
XLR7 RST7 RSTH7 RSTB7 VDDL VDDA VSS level_shifter
XLR8 RST8 RSTH8 RSTB8 VDDL VDDA VSS level_shifter
XLR9 RST9 RSTH9 RSTB9 VDDL VDDA VSS level_shifter
XLR10 RST10 RSTH10 RSTB10 VDDL VDDA VSS level_shifter
XLR11 RST11 RSTH11 RSTB11 VDDL VDDA VSS level_shifter
XLR12 RST12 RSTH12 RSTB12 VDDL VDDA VSS level_shifter
XLR13 RST13 RSTH13 RSTB13 VDDL VDDA VSS level_shifter
XLR14 RST14 RSTH14 RSTB14 VDDL VDDA VSS level_shifter
XLR15 RST15 RSTH15 RSTB15 VDDL VDDA VSS level_shifter
XLS0 SEL0 SELH0 SELB0 VDDL VDDA VSS level_shifter
XLS1 SEL1 SELH1 SELB1 VDDL VDDA VSS level_shifter
XLS2 SEL2 SELH2 SELB2 VDDL VDDA VSS level_shifter
XLS3 SEL3 SELH3 SELB3 VDDL VDDA VSS level_shifter
XLS4 SEL4 SELH4 SELB4 VDDL VDDA VSS level_shifter
XLS5 SEL5 SELH5 SELB5 VDDL VDDA VSS level_shifter
XLS6 SEL6 SELH6 SELB6 VDDL VDDA VSS level_shifter
XLS7 SEL7 SELH7 SELB7 VDDL VDDA VSS level_shifter
XLS8 SEL8 SELH8 SELB8 VDDL VDDA VSS level_shifter
XLS9 SEL9 SELH9 SELB9 VDDL VDDA VSS level_shifter
XLS10 SEL10 SELH10 SELB10 VDDL VDDA VSS level_shifter
XLS11 SEL11 SELH11 SELB11 VDDL VDDA VSS level_shifter
XLS12 SEL12 SELH12 SELB12 VDDL VDDA VSS level_shifter
XLS13 SEL13 SELH13 SELB13 VDDL VDDA VSS level_shifter
XLS14 SEL14 SELH14 SELB14 VDDL VDDA VSS level_shifter
XLS15 SEL15 SELH15 SELB15 VDDL VDDA VSS level_shifter
XLFB FB FBH FBBH VDDL VDDA VSS level_shifter
XLRB SHRB SHRBH SHRBB VDDL VDDA VSS level_shifter
XLRT SHRT SHRTH SHRTBH VDDL VDDA VSS level_shifter
XLSB SHSB SHSBH SHSBB VDDL VDDA VSS level_shifter
XLST SHST SHSTH SHSTBH VDDL VDDA VSS level_shifter

* PIXEL ARRAY
XARRAY PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 RSTB0 RSTB1 RSTB2 RSTB3 RSTB4 RSTB5 RSTB6 RSTB7 RSTB8 RSTB9 RSTB10 RSTB11 RSTB12 RSTB13 RSTB14 RSTB15 SELH0 SELH1 SELH2 SELH3 SELH4 SELH5 SELH6 SELH7 SELH8 SELH9 SELH10 SELH11 SELH12 SELH13 SELH14 SELH15 X SNS VRST VSS array

* CONVEYOR AND LOOP AMPLIFIER
XCONV Y X Z IREFC VDDA VSS conveyor
XAMP VREF SNS X Y FBH FBBH IREFA VDDA VSS amplifier

* SAMPLER
XSAMP Z OUTR OUTS SHRTH SHRTBH SHRBH SHSTH SHSTBH SHSBH VCM VDDA VSS sampler

* WIRE LOADS
* The conveyor and the amplifier sit at the foot of the column, so X, Y and the sense input
* carry short routes. Z runs to the sampler.
XCX X VSS cparasitic c=10f
XCY Y VSS cparasitic c=5f
XCSNS SNS VSS cparasitic c=5f
XCZ Z VSS cparasitic c=10f

.ends column
