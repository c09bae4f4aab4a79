* Duplexer seen from the LNA input: fixed TX leakage path and antenna path
* The tone is available at the macro input at tone_dbm. The PA, outside the
* macro, is modelled in each bench as a 50 ohm source pa_gain_db above it.
.param tone_dbm = -22
.param pa_gain_db = 20

* pa: PA output, ant: antenna port, rx: LNA-input node
.subckt duplexer pa ant rx

* PA to antenna: four lumped quarter-wave sections of 50 ohm at 28 GHz
c0 pa 0 114f
l1 pa t1 284p
c1 t1 0 228f
l2 t1 t2 284p
c2 t2 0 228f
l3 t2 t3 284p
c3 t3 0 228f
l4 t3 t4 284p
c4 t4 0 114f
rt t4 0 50

* TX leakage into the RX port: 40.0 dB at 28 GHz, 46 ps group delay
cc t4 rx 2.27f

* antenna to RX port: 2.0 dB of loss
ra1 ant 0 436.2
ra2 ant rx 11.61
ra3 rx 0 436.2
.ends duplexer
