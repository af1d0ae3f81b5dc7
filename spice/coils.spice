.subckt coil a b l=10n q=10 f=942.5e6
lcoil a mid {l}
* the loss is a fixed series resistor, so q is exact only near f
rloss mid b {6.283185307*f*l/q}
.ends coil
