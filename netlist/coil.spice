* ------------------------------------------------------------------------------
* coil.spice - lumped coil with its loss at 3.55 GHz
* ------------------------------------------------------------------------------
* The kit has no inductor model. The series resistance gives the quality factor
* q at 3.55 GHz only, so the loss is low below the band and high above it.

.subckt coil a b params: l=1n q=12
lcoil  a    loss  {l}
rcoil  loss b     {2*3.141592653589793*3.55e9*l/q}
.ends coil
