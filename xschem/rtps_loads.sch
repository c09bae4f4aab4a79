v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=gnd}
T {load a} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -500 0 0 {name=Cwire_a model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 -500 0 0 {name=Cseries_a1 model=cap_cmim w=19.9e-6 l=19.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l3 lab=gate_a1}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l4 lab=a}
C {sg13g2_pr/cap_cpara.sym} 120 -380 0 0 {name=Cwire_gate_a1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l5 lab=gate_a1}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 240 -500 0 0 {name=Cseries_a2 model=cap_cmim w=24.9e-6 l=24.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -530 0 1 {name=l7 lab=gate_a2}
C {devices/lab_pin.sym} 240 -470 0 1 {name=l8 lab=a}
C {sg13g2_pr/cap_cpara.sym} 240 -380 0 0 {name=Cwire_gate_a2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 240 -410 0 1 {name=l9 lab=gate_a2}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 360 -500 0 0 {name=Cseries_a3 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -530 0 1 {name=l11 lab=gate_a3}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l12 lab=a}
C {sg13g2_pr/cap_cpara.sym} 360 -380 0 0 {name=Cwire_gate_a3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l13 lab=gate_a3}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/rppd.sym} 520 -440 0 0 {name=R0_a w=0.5e-6 l=1.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l15 lab=vtune}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l16 lab=gate_a1}
C {sg13g2_pr/rppd.sym} 620 -440 0 0 {name=R1_a w=0.5e-6 l=50.97e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l17 lab=gate_a1}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l18 lab=gate_a2}
C {sg13g2_pr/rppd.sym} 720 -440 0 0 {name=R2_a w=0.5e-6 l=4.84e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l19 lab=gate_a2}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l20 lab=gate_a3}
C {sg13g2_pr/rppd.sym} 820 -440 0 0 {name=R3_a w=0.5e-6 l=28.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l21 lab=gate_a3}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l22 lab=gnd}
T {load b} 1000 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -500 0 0 {name=Cwire_b model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1120 -500 0 0 {name=Cseries_b1 model=cap_cmim w=19.9e-6 l=19.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l25 lab=gate_b1}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l26 lab=b}
C {sg13g2_pr/cap_cpara.sym} 1120 -380 0 0 {name=Cwire_gate_b1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l27 lab=gate_b1}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1240 -500 0 0 {name=Cseries_b2 model=cap_cmim w=24.9e-6 l=24.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -530 0 1 {name=l29 lab=gate_b2}
C {devices/lab_pin.sym} 1240 -470 0 1 {name=l30 lab=b}
C {sg13g2_pr/cap_cpara.sym} 1240 -380 0 0 {name=Cwire_gate_b2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1240 -410 0 1 {name=l31 lab=gate_b2}
C {devices/lab_pin.sym} 1240 -350 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1360 -500 0 0 {name=Cseries_b3 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -530 0 1 {name=l33 lab=gate_b3}
C {devices/lab_pin.sym} 1360 -470 0 1 {name=l34 lab=b}
C {sg13g2_pr/cap_cpara.sym} 1360 -380 0 0 {name=Cwire_gate_b3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l35 lab=gate_b3}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/rppd.sym} 1520 -440 0 0 {name=R0_b w=0.5e-6 l=1.69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l37 lab=vtune}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l38 lab=gate_b1}
C {sg13g2_pr/rppd.sym} 1620 -440 0 0 {name=R1_b w=0.5e-6 l=50.97e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l39 lab=gate_b1}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l40 lab=gate_b2}
C {sg13g2_pr/rppd.sym} 1720 -440 0 0 {name=R2_b w=0.5e-6 l=4.84e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l41 lab=gate_b2}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l42 lab=gate_b3}
C {sg13g2_pr/rppd.sym} 1820 -440 0 0 {name=R3_b w=0.5e-6 l=28.06e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l43 lab=gate_b3}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l44 lab=gnd}
T {wire loads, estimated: 20 fF on a and b (MIM bottom plates),
10 fF on each gate node} -400 -180 0 0 0.2 0.2 {}
T {MIMs near 3.4 x the largest group capacitance} 120 -580 0 0 0.2 0.2 {}
T {bottom plates on a and b} 120 -560 0 0 0.2 0.2 {}
T {tap ratios 0.98, 0.39, 0.33: the groups invert one after another} 520 -580 0 0 0.2 0.2 {}
T {44 kohm per load, 22 kohm on vtune;
feed tau under 15 ns with the 1 kohm vtune source} 520 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=Mvar_a1 l=0.7u w=19.6u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.684p ad=5.684p ps=26.46u pd=26.46u"}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l45 lab=gnd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l46 lab=gate_a1}
C {devices/lab_pin.sym} 80 30 0 1 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=Mvar_b2 l=0.7u w=30.8u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.932p ad=8.932p ps=39.98u pd=39.98u"}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l49 lab=gnd}
C {devices/lab_pin.sym} 200 0 0 0 {name=l50 lab=gate_b2}
C {devices/lab_pin.sym} 240 30 0 1 {name=l51 lab=gnd}
C {devices/lab_pin.sym} 240 0 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=Mvar_a3 l=0.7u w=39.2u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=11.37p ad=11.37p ps=52.92u pd=47.32u"}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l53 lab=gnd}
C {devices/lab_pin.sym} 360 0 0 0 {name=l54 lab=gate_a3}
C {devices/lab_pin.sym} 400 30 0 1 {name=l55 lab=gnd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=Mvar_b3 l=0.7u w=39.2u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=11.37p ad=11.37p ps=52.92u pd=47.32u"}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l57 lab=gnd}
C {devices/lab_pin.sym} 520 0 0 0 {name=l58 lab=gate_b3}
C {devices/lab_pin.sym} 560 30 0 1 {name=l59 lab=gnd}
C {devices/lab_pin.sym} 560 0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mvar_a2 l=0.7u w=30.8u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.932p ad=8.932p ps=39.98u pd=39.98u"}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l61 lab=gnd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l62 lab=gate_a2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l63 lab=gnd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=Mvar_b1 l=0.7u w=19.6u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.684p ad=5.684p ps=26.46u pd=26.46u"}
C {devices/lab_pin.sym} 880 -30 0 1 {name=l65 lab=gnd}
C {devices/lab_pin.sym} 840 0 0 0 {name=l66 lab=gate_b1}
C {devices/lab_pin.sym} 880 30 0 1 {name=l67 lab=gnd}
C {devices/lab_pin.sym} 880 0 0 1 {name=l68 lab=gnd}
T {order A1 B2 A3 B3 A2 B1: each pair on one centroid; separate devices for separate mismatch draws} 0 -100 0 0 0.2 0.2 {}
T {7, 11 and 14 fingers of 2.8u: the late groups carry more capacitance} 0 -80 0 0 0.2 0.2 {}
T {l=0.7u: Cmax/Cmin near 4.7 against the fixed overlap} 0 60 0 0 0.2 0.2 {}
