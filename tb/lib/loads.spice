* rcload: the specification's test loads on VSTORE (2 kohm || 100 pF, 20 kohm || 20 pF,
* 1 Mohm || 20 pF): ideal parts, off the chip.
.subckt rcload P N r=2k c=100p
RL P N {r}
CL P N {c}
.ends rcload
