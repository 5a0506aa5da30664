.subckt array PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 RSTB0 RSTB1 RSTB2 RSTB3 RSTB4 RSTB5 RSTB6 RSTB7 RSTB8 RSTB9 RSTB10 RSTB11 RSTB12 RSTB13 RSTB14 RSTB15 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 COLX SNSX VRST VSS

* Each line is 16 kit wire segments, 4 kohm and 3 pF end to end times line_scale. line_hold lifts the
* resistance back to nominal where the kit's temperature coefficient would make it lighter (cold), and
* the capacitance is divided by the kit's cap factor where that is below 1 (bcs), so a line is never
* lighter than the specification's.
.param rseg={250*line_scale*line_hold} cseg={187.5f*line_scale/min(1, cap_cpara)}

* COLUMN LINE
XRC0 COLX COL0 Rparasitic R={rseg}
XCC0 COL0 VSS cparasitic c={cseg}
XRC1 COL0 COL1 Rparasitic R={rseg}
XCC1 COL1 VSS cparasitic c={cseg}
XRC2 COL1 COL2 Rparasitic R={rseg}
XCC2 COL2 VSS cparasitic c={cseg}
XRC3 COL2 COL3 Rparasitic R={rseg}
XCC3 COL3 VSS cparasitic c={cseg}
XRC4 COL3 COL4 Rparasitic R={rseg}
XCC4 COL4 VSS cparasitic c={cseg}
XRC5 COL4 COL5 Rparasitic R={rseg}
XCC5 COL5 VSS cparasitic c={cseg}
XRC6 COL5 COL6 Rparasitic R={rseg}
XCC6 COL6 VSS cparasitic c={cseg}
XRC7 COL6 COL7 Rparasitic R={rseg}
XCC7 COL7 VSS cparasitic c={cseg}
XRC8 COL7 COL8 Rparasitic R={rseg}
XCC8 COL8 VSS cparasitic c={cseg}
XRC9 COL8 COL9 Rparasitic R={rseg}
XCC9 COL9 VSS cparasitic c={cseg}
XRC10 COL9 COL10 Rparasitic R={rseg}
XCC10 COL10 VSS cparasitic c={cseg}
XRC11 COL10 COL11 Rparasitic R={rseg}
XCC11 COL11 VSS cparasitic c={cseg}
XRC12 COL11 COL12 Rparasitic R={rseg}
XCC12 COL12 VSS cparasitic c={cseg}
XRC13 COL12 COL13 Rparasitic R={rseg}
XCC13 COL13 VSS cparasitic c={cseg}
XRC14 COL13 COL14 Rparasitic R={rseg}
XCC14 COL14 VSS cparasitic c={cseg}
XRC15 COL14 COL15 Rparasitic R={rseg}
XCC15 COL15 VSS cparasitic c={cseg}

* SENSE LINE
XRS0 SNSX SNS0 Rparasitic R={rseg}
XCS0 SNS0 VSS cparasitic c={cseg}
XRS1 SNS0 SNS1 Rparasitic R={rseg}
XCS1 SNS1 VSS cparasitic c={cseg}
XRS2 SNS1 SNS2 Rparasitic R={rseg}
XCS2 SNS2 VSS cparasitic c={cseg}
XRS3 SNS2 SNS3 Rparasitic R={rseg}
XCS3 SNS3 VSS cparasitic c={cseg}
XRS4 SNS3 SNS4 Rparasitic R={rseg}
XCS4 SNS4 VSS cparasitic c={cseg}
XRS5 SNS4 SNS5 Rparasitic R={rseg}
XCS5 SNS5 VSS cparasitic c={cseg}
XRS6 SNS5 SNS6 Rparasitic R={rseg}
XCS6 SNS6 VSS cparasitic c={cseg}
XRS7 SNS6 SNS7 Rparasitic R={rseg}
XCS7 SNS7 VSS cparasitic c={cseg}
XRS8 SNS7 SNS8 Rparasitic R={rseg}
XCS8 SNS8 VSS cparasitic c={cseg}
XRS9 SNS8 SNS9 Rparasitic R={rseg}
XCS9 SNS9 VSS cparasitic c={cseg}
XRS10 SNS9 SNS10 Rparasitic R={rseg}
XCS10 SNS10 VSS cparasitic c={cseg}
XRS11 SNS10 SNS11 Rparasitic R={rseg}
XCS11 SNS11 VSS cparasitic c={cseg}
XRS12 SNS11 SNS12 Rparasitic R={rseg}
XCS12 SNS12 VSS cparasitic c={cseg}
XRS13 SNS12 SNS13 Rparasitic R={rseg}
XCS13 SNS13 VSS cparasitic c={cseg}
XRS14 SNS13 SNS14 Rparasitic R={rseg}
XCS14 SNS14 VSS cparasitic c={cseg}
XRS15 SNS14 SNS15 Rparasitic R={rseg}
XCS15 SNS15 VSS cparasitic c={cseg}

* PIXELS
* Row 0 sits next to the conveyor, row 15 at the far end of both lines.
XP0 PD0 VRST RSTB0 SEL0 COL0 SNS0 VSS pixel
XP1 PD1 VRST RSTB1 SEL1 COL1 SNS1 VSS pixel
XP2 PD2 VRST RSTB2 SEL2 COL2 SNS2 VSS pixel
XP3 PD3 VRST RSTB3 SEL3 COL3 SNS3 VSS pixel
XP4 PD4 VRST RSTB4 SEL4 COL4 SNS4 VSS pixel
XP5 PD5 VRST RSTB5 SEL5 COL5 SNS5 VSS pixel
XP6 PD6 VRST RSTB6 SEL6 COL6 SNS6 VSS pixel
XP7 PD7 VRST RSTB7 SEL7 COL7 SNS7 VSS pixel
XP8 PD8 VRST RSTB8 SEL8 COL8 SNS8 VSS pixel
XP9 PD9 VRST RSTB9 SEL9 COL9 SNS9 VSS pixel
XP10 PD10 VRST RSTB10 SEL10 COL10 SNS10 VSS pixel
XP11 PD11 VRST RSTB11 SEL11 COL11 SNS11 VSS pixel
XP12 PD12 VRST RSTB12 SEL12 COL12 SNS12 VSS pixel
XP13 PD13 VRST RSTB13 SEL13 COL13 SNS13 VSS pixel
XP14 PD14 VRST RSTB14 SEL14 COL14 SNS14 VSS pixel
XP15 PD15 VRST RSTB15 SEL15 COL15 SNS15 VSS pixel

.ends array
