v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=gnd}
T {Replica and base feed} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R4 w=5.000e-07 l=1.068e-04 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l8 lab=rep_base}
T {cancels the Q1 base current drop and loss} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 lab=rep_base}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 lab=rep_emit}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 lab=gnd}
T {1:20 replica of Q1} 240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 60 0 0 {name=R5 w=1.000e-06 l=2.476e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=rep_emit}
C {devices/lab_pin.sym} 220 90 0 1 {name=l14 lab=gnd}
T {20 x the Q1 DC emitter resistance} 260 100 0 0 0.15 0.15 {}
T {plus the Q4 to Q1 density step} 260 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R1 w=1.000e-06 l=8.899e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l16 lab=feed}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C1 model=cap_cmim w=1.820e-05 l=1.820e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 30 0 1 {name=l17 lab=feed}
C {devices/lab_pin.sym} 400 90 0 1 {name=l18 lab=gnd}
T {base line tau 4.4 ns at slow} 440 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 560 -100 0 0 {name=R2 w=5.000e-07 l=3.620e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l19 lab=feed}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l20 lab=base1}
T {Input match} 700 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R3 w=6.000e-06 l=7.007e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l21 lab=in}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l22 lab=shunt}
T {with the Q1 branch, 24 mS at 28 GHz} 740 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=C2 model=cap_cmim w=5.768e-05 l=5.768e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l23 lab=shunt}
C {devices/lab_pin.sym} 700 90 0 1 {name=l24 lab=gnd}
T {5 pF keeps the shunt nearly real} 740 100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 850 60 0 0 {name=C3 model=cap_cmim w=2.823e-05 l=2.823e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 30 0 1 {name=l25 lab=in}
C {devices/lab_pin.sym} 850 90 0 1 {name=l26 lab=base1}
T {RF core} 1000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1100 100 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l27 lab=casc}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l28 lab=base1}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l29 lab=emit1a}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l30 lab=gnd}
T {2 x Nx=3: least input C for the gm, rb 19 ohm} 1140 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1120 260 0 0 {name=R6 w=1.005e-04 l=5.039e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l31 lab=emit1a}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l32 lab=emit_dc}
C {sg13g2_pr/npn13G2.sym} 1300 100 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l33 lab=casc}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l34 lab=base1}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l35 lab=emit1b}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 260 0 0 {name=R7 w=1.005e-04 l=5.039e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l37 lab=emit1b}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l38 lab=emit_dc}
T {shares the current, gm 80 mS at 28 GHz} 1360 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1120 420 0 0 {name=R9 w=1.200e-05 l=7.003e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l39 lab=emit_dc}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 420 0 0 {name=C9 model=cap_cmim w=5.159e-05 l=5.159e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l41 lab=emit_dc}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l42 lab=gnd}
T {RF short below R6 and R7} 1360 460 0 0 0.15 0.15 {}
T {R9 adds the DC drop that holds Q1 to the replica across the density step;} 1100 520 0 0 0.15 0.15 {}
T {C9 keeps it out of the gain.} 1100 540 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l44 lab=base_cas}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l45 lab=casc}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l46 lab=gnd}
T {Nx=10: lifts casc for Q1 at 85 C} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R8 w=1.000e-06 l=3.598e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l47 lab=vcas}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l48 lab=base_cas}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=C4 model=cap_cmim w=2.823e-05 l=2.823e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l49 lab=base_cas}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l50 lab=gnd}
T {tau 2.8 ns at slow with 1 kohm at vcas} 1540 100 0 0 0.15 0.15 {}
T {Wire load estimates} 1700 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -100 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l51 lab=in}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1820 -100 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l53 lab=base1}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1940 -100 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l55 lab=casc}
C {devices/lab_pin.sym} 1940 -70 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2060 -100 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 2060 -70 0 1 {name=l58 lab=gnd}
T {Estimates until extraction, 5 fF on the short base net} 1700 -200 0 0 0.15 0.15 {}
