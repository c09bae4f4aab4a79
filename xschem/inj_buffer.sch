v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica and base feed} -620 -520 0 0 0.3 0.3 {}
T {Input match} -620 -180 0 0 0.3 0.3 {}
T {RF core} 240 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -620 -380 0 1 {name=p3 lab=ibias}
C {devices/ipin.sym} -620 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} 600 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 480 -200 0 1 {name=p4 lab=vcas}
C {devices/iopin.sym} 600 -440 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -620 400 0 1 {name=p6 lab=gnd}
N -620 -380 -400 -380 {lab=ibias}
N -400 -380 -280 -380 {lab=ibias}
N -280 -380 80 -380 {lab=ibias}
C {sg13g2_pr/rppd.sym} -400 -310 0 0 {name=R4 w=5.000e-07 l=1.068e-04 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {cancels the Q1 base current drop} -390 -470 0 0 0.15 0.15 {}
N -400 -380 -400 -340 {lab=ibias}
N -400 -280 -400 -250 {lab=rep_base}
N -400 -250 -320 -250 {lab=rep_base}
C {sg13g2_pr/npn13G2.sym} -300 -250 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {1:20 replica of Q1} -250 -300 0 0 0.15 0.15 {}
N -280 -380 -280 -280 {lab=ibias}
N -280 -250 -250 -250 {lab=gnd}
C {devices/lab_pin.sym} -250 -250 0 1 {name=l1 lab=gnd}
N -280 -220 -280 -190 {lab=rep_emit}
C {sg13g2_pr/rppd.sym} -280 -160 0 0 {name=R5 w=1.000e-06 l=2.476e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {20 x the Q1 DC emitter drop plus the density step} -260 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -280 -130 1 0 {name=l2 lab=gnd}
N 80 -380 80 -340 {lab=ibias}
C {sg13g2_pr/rppd.sym} 80 -310 0 0 {name=R1 w=1.000e-06 l=8.899e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 80 -280 80 -250 {lab=feed}
N 80 -250 80 -220 {lab=feed}
N 80 -250 140 -250 {lab=feed}
C {sg13g2_pr/cap_cmim.sym} 140 -220 0 0 {name=C1 model=cap_cmim w=1.820e-05 l=1.820e-05 m=1 spiceprefix=X}
T {C1: base line tau 4.4 ns at slow} -150 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 140 -190 1 0 {name=l3 lab=gnd}
C {sg13g2_pr/rppd.sym} 80 -190 0 0 {name=R2 w=5.000e-07 l=3.620e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 80 -160 80 -100 {lab=base1}
N -620 -100 -560 -100 {lab=in}
N -560 -100 -480 -100 {lab=in}
N -480 -100 -90 -100 {lab=in}
C {sg13g2_pr/cap_cpara.sym} -560 -70 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {wire load estimates} -620 420 0 0 0.15 0.15 {}
N -560 -40 -560 400 {lab=gnd}
C {sg13g2_pr/rppd.sym} -480 -70 0 0 {name=R3 w=6.000e-06 l=7.007e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {with the Q1 branch, 24 mS at 28 GHz} -460 -60 0 0 0.15 0.15 {}
N -480 -40 -480 0 {lab=shunt}
C {sg13g2_pr/cap_cmim.sym} -480 30 0 0 {name=C2 model=cap_cmim w=5.768e-05 l=5.768e-05 m=1 spiceprefix=X}
T {5 pF keeps the shunt nearly real} -460 40 0 0 0.15 0.15 {}
N -480 60 -480 400 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -60 -100 3 0 {name=C3 model=cap_cmim w=2.823e-05 l=2.823e-05 m=1 spiceprefix=X}
N -30 -100 20 -100 {lab=base1}
N 20 -100 80 -100 {lab=base1}
C {sg13g2_pr/cap_cpara.sym} 20 -70 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 1 0 {name=l4 lab=gnd}
N 80 -100 80 0 {lab=base1}
N 80 0 80 100 {lab=base1}
N 20 100 80 100 {lab=base1}
N 80 100 140 100 {lab=base1}
C {sg13g2_pr/npn13G2.sym} 0 100 0 1 {name=Q1A model=npn13G2 spiceprefix=X Nx=3}
T {2 x Nx=3: least input C for the gm, rb 19 ohm} -200 180 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 160 100 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=3}
N -20 100 -50 100 {lab=gnd}
C {devices/lab_pin.sym} -50 100 0 0 {name=l5 lab=gnd}
N 180 100 210 100 {lab=gnd}
C {devices/lab_pin.sym} 210 100 0 1 {name=l6 lab=gnd}
N -20 70 -20 -20 {lab=casc}
N 180 70 180 -20 {lab=casc}
N -20 -20 180 -20 {lab=casc}
N 180 -20 300 -20 {lab=casc}
N 300 -20 420 -20 {lab=casc}
C {sg13g2_pr/cap_cpara.sym} 300 10 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 300 40 1 0 {name=l7 lab=gnd}
N -20 130 -20 160 {lab=emit1a}
C {sg13g2_pr/rppd.sym} -20 190 0 0 {name=R6 w=1.005e-04 l=5.039e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 180 130 180 160 {lab=emit1b}
C {sg13g2_pr/rppd.sym} 180 190 0 0 {name=R7 w=1.005e-04 l=5.039e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {shares the current, gm 80 mS at 28 GHz} 200 200 0 0 0.15 0.15 {}
N -20 220 -20 250 {lab=emit_dc}
N 180 220 180 250 {lab=emit_dc}
N -20 250 40 250 {lab=emit_dc}
N 40 250 120 250 {lab=emit_dc}
N 120 250 180 250 {lab=emit_dc}
C {sg13g2_pr/rppd.sym} 40 310 0 0 {name=R9 w=1.200e-05 l=7.003e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 120 310 0 0 {name=C9 model=cap_cmim w=1.0318e-04 l=1.0318e-04 m=1 spiceprefix=X}
T {R9 holds Q1 to the replica across the density step;} 160 300 0 0 0.15 0.15 {}
T {C9 keeps it out of the gain;} 160 320 0 0 0.15 0.15 {}
T {16 pF, as a capacitive emitter adds corner phase spread} 160 340 0 0 0.15 0.15 {}
N 40 340 40 400 {lab=gnd}
N 120 340 120 400 {lab=gnd}
N -620 400 -560 400 {lab=gnd}
N -560 400 -480 400 {lab=gnd}
N -480 400 40 400 {lab=gnd}
N 40 400 120 400 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -50 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
T {Nx=10: lifts casc for Q1 at 85 C} 450 -30 0 0 0.15 0.15 {}
N 420 -50 450 -50 {lab=gnd}
C {devices/lab_pin.sym} 450 -50 0 1 {name=l8 lab=gnd}
N 340 -50 380 -50 {lab=base_cas}
N 280 -50 340 -50 {lab=base_cas}
C {sg13g2_pr/rppd.sym} 340 -110 0 0 {name=R8 w=1.000e-06 l=7.4e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2 kohm: R8, R11 lift base_cas by 0.05 to 0.23 V} 360 -160 0 0 0.15 0.15 {}
T {with vdd - vcas; tau 4.2 ns falling at slow} 360 -140 0 0 0.15 0.15 {}
N 340 -80 340 -50 {lab=base_cas}
N 340 -200 340 -140 {lab=vcas}
N 340 -200 480 -200 {lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 280 -80 2 0 {name=C4 model=cap_cmim w=2.823e-05 l=2.823e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -110 3 0 {name=l9 lab=gnd}
N 420 -80 420 -260 {lab=out}
N 420 -260 520 -260 {lab=out}
N 520 -260 600 -260 {lab=out}
C {sg13g2_pr/cap_cpara.sym} 520 -230 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 520 -200 1 0 {name=l10 lab=gnd}
C {devices/lab_pin.sym} -400 -250 0 0 {name=l11 lab=rep_base}
C {devices/lab_pin.sym} -280 -190 0 0 {name=l12 lab=rep_emit}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l13 lab=feed}
C {devices/lab_pin.sym} -480 0 0 0 {name=l14 lab=shunt}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l15 lab=base1}
C {devices/lab_pin.sym} 300 -20 0 1 {name=l16 lab=casc}
C {devices/lab_pin.sym} -20 160 0 0 {name=l17 lab=emit1a}
C {devices/lab_pin.sym} 180 160 0 1 {name=l18 lab=emit1b}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l20 lab=base_cas}
C {devices/ipin.sym} 1000 -370 0 0 {name=p7 lab=en}
T {Power-down} 700 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -410 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -330 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
N 600 -440 800 -440 {lab=vdd}
N 800 -440 1120 -440 {lab=vdd}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l22 lab=gnd}
C {devices/lab_pin.sym} 1120 -300 1 0 {name=l23 lab=gnd}
N 1120 -380 1120 -370 {lab=en_n}
N 1120 -370 1120 -360 {lab=en_n}
N 1120 -370 1170 -370 {lab=en_n}
C {devices/lab_pin.sym} 1170 -370 0 1 {name=l24 lab=en_n}
N 1000 -370 1060 -370 {lab=en}
N 1080 -410 1060 -410 {lab=en}
N 1060 -410 1060 -370 {lab=en}
N 1060 -370 1060 -330 {lab=en}
N 1060 -330 1080 -330 {lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -410 0 0 {name=M13 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.87p ad=0.87p ps=6.58u pd=6.58u"}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -330 0 0 {name=M14 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.87p ad=0.87p ps=6.58u pd=6.58u"}
C {devices/lab_pin.sym} 760 -410 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l27 lab=vdd}
N 800 -380 800 -360 {lab=hold_p}
N 760 -330 740 -330 {lab=hold}
N 740 -330 740 -280 {lab=hold}
N 800 -300 800 -280 {lab=hold}
N 680 -280 740 -280 {lab=hold}
N 740 -280 800 -280 {lab=hold}
N 800 -280 960 -280 {lab=hold}
N 800 -280 800 -230 {lab=hold}
N 800 -230 800 -210 {lab=hold}
C {devices/lab_wire.sym} 880 -280 0 0 {name=l29 lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -180 0 0 {name=M15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -100 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l30 lab=gnd}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 800 -70 1 0 {name=l32 lab=gnd}
N 760 -180 740 -180 {lab=hold}
N 740 -180 740 -230 {lab=hold}
N 740 -230 800 -230 {lab=hold}
N 800 -150 800 -140 {lab=hold_n}
N 800 -140 800 -130 {lab=hold_n}
N 760 -100 740 -100 {lab=hold_n}
N 740 -100 740 -140 {lab=hold_n}
N 740 -140 800 -140 {lab=hold_n}
C {devices/lab_wire.sym} 800 -140 0 1 {name=l33 lab=hold_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -180 0 0 {name=M18 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -100 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 960 -180 0 1 {name=l34 lab=gnd}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 960 -70 1 0 {name=l36 lab=gnd}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l37 lab=en}
N 960 -280 960 -230 {lab=hold}
N 960 -230 960 -210 {lab=hold}
N 920 -180 900 -180 {lab=hold}
N 900 -180 900 -230 {lab=hold}
N 900 -230 960 -230 {lab=hold}
N 960 -150 960 -130 {lab=hold_w}
C {devices/lab_wire.sym} 960 -140 0 1 {name=l38 lab=hold_w}
C {sg13g2_pr/rppd.sym} 680 -150 0 0 {name=R10 w=5.000e-07 l=2.000e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 680 -280 680 -180 {lab=hold}
N 680 -120 680 20 {lab=casc}
N 420 -20 420 20 {lab=casc}
N 420 20 680 20 {lab=casc}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 40 0 1 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
N 80 0 100 0 {lab=base1}
N 100 0 100 10 {lab=base1}
C {devices/lab_pin.sym} 140 40 0 1 {name=l39 lab=en_n}
C {devices/lab_pin.sym} 100 40 0 0 {name=l40 lab=gnd}
N 100 70 100 80 {lab=gnd}
C {devices/lab_pin.sym} 100 80 1 0 {name=l41 lab=gnd}
C {devices/lab_wire.sym} 800 -370 0 1 {name=l28 lab=hold_p}
T {M12 turns Q1 off before} -200 -80 0 0 0.15 0.15 {}
T {base_cas falls at the en edge} -200 -60 0 0 0.15 0.15 {}
T {Power-down hold of casc, as in the VGA. With the bias off, vcas and} 700 50 0 0 0.15 0.15 {}
T {base_cas sit at 0 V and casc held at 1.1 to 1.55 V splits the supply} 700 70 0 0 0.15 0.15 {}
T {between Q1 and Q2. M17, M18 clamp casc while base_cas steps up} 700 90 0 0 0.15 0.15 {}
T {at the en edge. R10 10 kohm keeps the network off the RF node.} 700 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 1 {name=M19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 220 -330 3 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l44 lab=en_n}
C {sg13g2_pr/rppd.sym} 220 -160 0 0 {name=R11 w=1.000e-06 l=5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 220 -270 220 -190 {lab=lift}
C {devices/lab_wire.sym} 220 -230 0 0 {name=l45 lab=lift}
N 220 -130 220 -50 {lab=base_cas}
N 220 -50 280 -50 {lab=base_cas}
N 40 280 40 270 {}
N 40 270 120 270 {}
N 120 270 120 280 {}
N 120 270 240 270 {}
N 180 250 240 250 {}
C {devices/iopin.sym} 240 250 0 0 {name=p7 lab=emit_dc}
C {devices/iopin.sym} 240 270 0 0 {name=p8 lab=emit_return}
T {emitter coil outside the cell: inductive degeneration} 460 250 0 0 0.15 0.15 {}
T {offsets the corner drift of the Q1 phase} 460 270 0 0 0.15 0.15 {}
