* two levels with lv MOS, an npn13G2 and a passive, for the safe-operating-area walker
.subckt cell a b vdd gnd
XM1 a b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 a b mid gnd sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
XQ1 vdd mid gnd gnd npn13G2 Nx=1
XR1 mid gnd gnd rppd w=1u l=2u
.ends

.subckt timeslotcanceller tx_in tx_out lna_in vgain vphase en vdd gnd
xone tx_in inner vdd gnd cell
xtwo inner lna_in vdd gnd cell
xcap inner gnd cap_cmim w=5u l=5u
.ends timeslotcanceller
