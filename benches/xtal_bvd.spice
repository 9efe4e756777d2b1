* Crystal, Butterworth-Van Dyke model

* 40.000 MHz series resonance with C1 4 fF. The kick source carries ikick
* through L1 in the operating point and steps to zero just after t = 0.
.subckt xtal_bvd XI XO rm=50 ikick=0 cshunt=2p
C0 XI XO {cshunt}
L1 XI M1 {1/((2*3.141592653589793*40e6)**2*4e-15)}
C1 M1 M2 4f
Rm M2 XO {rm}
Ikick XI M1 pwl(0 {ikick} 1p 0)
.ends
