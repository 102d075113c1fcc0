* coil model
.subckt coil p m l=50p
* Series resistance fixed at its 94 GHz value, so Q = 15 holds at the carrier only
L1 p mid {l}
R1 mid m {2*3.141592654*94e9*l/15}
.ends coil
