* Reflection-type phase shifter at 28 GHz: branch-line hybrid and two varactor loads

* Lumped branch-line hybrid, Z0 = 50 ohm
* Node capacitors sit about 5% above 274 fF less the two coil ends (13.6 um, not 13.2 um):
* with Q = 15 arms this centres the round-trip loss over the load phase and keeps the
* loss variation under 2 dB at the low-capacitance corners.
.subckt hybrid in through coupled isolated gnd
xarm_in_through   in       through  gnd coil l=201p q=15
xarm_through_cpl  through  coupled  gnd coil l=284p q=15
xarm_cpl_iso      coupled  isolated gnd coil l=201p q=15
xarm_iso_in       isolated in       gnd coil l=284p q=15
xcap_in       in       gnd cap_cmim w=13.6u l=13.6u
xcap_through  through  gnd cap_cmim w=13.6u l=13.6u
xcap_coupled  coupled  gnd cap_cmim w=13.6u l=13.6u
xcap_isolated isolated gnd cap_cmim w=13.6u l=13.6u
.ends hybrid

* Phase shifter: out is the isolated port
* The series coils resonate the loads near vtune = 0.2 to 0.4 V, where the phase is at mid range.
.subckt rtps in out vtune gnd
xhybrid in through coupled out gnd hybrid
xseries_through through a gnd coil l=550p q=15
xseries_coupled coupled b gnd coil l=550p q=15
xloads a b vtune gnd rtps_loads
.ends rtps
