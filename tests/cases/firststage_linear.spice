* Linear receiver for the first-stage readings: 2 fF on the pin, 0.5 fF from pin to output,
* and an inverting stage of 50 uS into 20 kohm to each rail and 10 fF
.subckt firststage_linear IN OUT VPWR VGND
cin IN VGND 2f
cm IN OUT 0.5f
g1 OUT VGND IN VGND 50u
r1 OUT VPWR 20k
r2 OUT VGND 20k
c1 OUT VGND 10f
.ends firststage_linear
