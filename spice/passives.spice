* timeslotcanceller lumped passives: coils and transformers, Q stated at 28 GHz

* Coil: series loss for Q at f0, 5 fF to substrate at each end
.subckt coil a b gnd l=200p q=15 f0=28e9
lcoil a mid {l}
rloss mid b {2*3.14159265*f0*l/q}
csub_a a gnd 5f
csub_b b gnd 5f
.ends coil

* Transformer: each winding its own Q, dots at p1 and s1, k at most 0.7
.subckt xfmr p1 p2 s1 s2 gnd lp=200p ls=200p k=0.5 q=12 f0=28e9
lpri p1 pm {lp}
rpri pm p2 {2*3.14159265*f0*lp/q}
lsec s1 sm {ls}
rsec sm s2 {2*3.14159265*f0*ls/q}
kps lpri lsec {k}
csub_p1 p1 gnd 5f
csub_p2 p2 gnd 5f
csub_s1 s1 gnd 5f
csub_s2 s2 gnd 5f
.ends xfmr
