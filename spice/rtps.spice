* Reflection-type phase shifter at 28 GHz: quadrature coupler and two varactor loads

* Lumped coupled-line quadrature coupler, Z0 = 50 ohm
* One transformer (k = 0.7) with shunt and coupling MIMs at its four ends. Its round trip
* loses 0.3 to 2.6 dB as the load phase turns; a four-coil branch line loses 1.4 to 4.9 dB,
* which leaves no room for loads that sweep more than about 200 degrees.
* The two coupling MIMs differ so that the Q = 12 windings keep the quadrature within a
* degree at every corner. The coupled port leads the through port.
.subckt hybrid in through coupled isolated gnd
xwinding in through coupled isolated gnd xfmr lp=377p ls=377p k=0.7 q=12
xcap_in       in       gnd      cap_cmim w=3.91u l=3.91u
xcap_through  through  gnd      cap_cmim w=4.46u l=4.46u
xcap_coupled  coupled  gnd      cap_cmim w=4.46u l=4.46u
xcap_isolated isolated gnd      cap_cmim w=3.91u l=3.91u
xcap_in_cpl   in       coupled  cap_cmim w=6.65u l=6.65u
xcap_thr_iso  through  isolated cap_cmim w=8.61u l=8.61u
.ends hybrid

* Phase shifter: out is the isolated port
* Each load passes a parallel resonance (shunt coil against the varactor bank) and sweeps
* 200 to 225 degrees. The series coil and MIM turn the load so that its lossiest state, at
* the resonance, meets the coupler's lowest round-trip loss.
.subckt rtps in out vtune en gnd
xhybrid in through coupled out gnd hybrid

* Load networks
xseries_through through turn_a   gnd coil l=58p q=15
xblock_through  turn_a   a       cap_cmim w=14.0u l=14.0u
xshunt_a        a        gnd     gnd coil l=97p q=15
xseries_coupled coupled  turn_b   gnd coil l=58p q=15
xblock_coupled  turn_b   b       cap_cmim w=14.0u l=14.0u
xshunt_b        b        gnd     gnd coil l=97p q=15
xloads a b vtune en gnd rtps_loads

* The coupler carries no DC from in to out, so a choke holds out at gnd. A resistor here
* would leave the buffer coupling caps to settle for tens of nanoseconds after enable.
xchoke out gnd gnd coil l=1n q=15
.ends rtps
