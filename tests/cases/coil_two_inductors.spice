* Coil deck with a second inductor, which the model must refuse

.subckt coil P N VSS
lcoil P mid 4.0n
lextra mid mid2 0.5n
rloss mid2 N 6.13
.ends
