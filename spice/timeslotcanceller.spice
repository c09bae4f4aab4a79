* timeslotcanceller: 28 GHz transmit-leakage canceller

* Input coupler on the PA-input line: the primary and the two shunt MIMs form a 50 ohm pi
* section. Into 50 ohm the secondary couples -7.7 dB for 1.4 dB of line loss; in the macro it
* drives the light VGA input load through a series MIM.
.subckt coupler tx_in tx_out sample gnd
xline_in tx_in gnd cap_cmim w=5u l=5u
xwinding tx_in tx_out sample gnd gnd xfmr lp=250p ls=250p k=0.7
xline_out tx_out gnd cap_cmim w=5u l=5u
.ends coupler

* Injection transformer: the primary carries the buffer current from vdd, the secondary is a
* parallel tank at lna_in (1.1 nH, Q = 12, about 2.3 kohm) that passes about 0.15 of it.
* The secondary is wound so that the antiphase point of the duplexer leakage falls near the
* middle of the RTPS range at every corner.
.subckt injection collector supply lna_in gnd
xwinding supply collector gnd lna_in gnd xfmr lp=225p ls=1.1n k=0.3
xtank lna_in gnd cap_cmim w=3.9u l=3.9u
.ends injection

.subckt timeslotcanceller tx_in tx_out lna_in vgain vphase en vdd gnd
xbias en vdd gnd ivga ibuf vcas bias

xcoupler tx_in tx_out sample gnd coupler
xmatch sample vga_in cap_cmim w=12.8u l=12.8u
* Each Q1 pair returns through an emitter coil. Its lag grows with gm, so it offsets the
* corner drift of the HBT phase and halves the phase spread the RTPS must cover.
xvga vga_in vga_out vgain en ivga vcas vdd gnd vga_emitter vga_return vga
xemitter_vga vga_emitter vga_return gnd coil l=40p
xload vdd vga_out gnd coil l=700p

xrtps vga_out buffer_in vphase en gnd rtps
xbuffer buffer_in buffer_out ibuf vcas en vdd gnd buffer_emitter buffer_return inj_buffer
xemitter_buffer buffer_emitter buffer_return gnd coil l=70p
xinjection buffer_out vdd lna_in gnd injection

* Supply decoupling
* The load coil and the injection primary return 28 GHz current through vdd, so each tap has
* its own MIM bank. The rail's bond wire rings with them near 1 GHz; the third bank behind
* about 7 ohm, close to the ring's characteristic impedance, damps it.
xdecap_load vdd gnd cap_cmim w=60u l=60u
xdecap_injection vdd gnd cap_cmim w=60u l=60u
xdecap_damp vdd damp cap_cmim w=80u l=80u
xdamp damp gnd gnd rppd w=40u l=0.8u
.ends timeslotcanceller
