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
T {load a} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -300 0 0 {name=Cwire_a model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 120 -300 0 0 {name=Cseries_a model=cap_cmim w=42.5e-6 l=42.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l3 lab=varactor_a}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=a}
C {sg13g2_pr/rppd.sym} 240 -300 0 0 {name=Rfeed_a w=0.5e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l5 lab=vtune}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l6 lab=varactor_a}
C {sg13g2_pr/cap_cpara.sym} 360 -300 0 0 {name=Cwire_varactor_a model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l7 lab=varactor_a}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l8 lab=gnd}
T {load b} 600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=Cwire_b model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 720 -300 0 0 {name=Cseries_b model=cap_cmim w=42.5e-6 l=42.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l11 lab=varactor_b}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l12 lab=b}
C {sg13g2_pr/rppd.sym} 840 -300 0 0 {name=Rfeed_b w=0.5e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l13 lab=vtune}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l14 lab=varactor_b}
C {sg13g2_pr/cap_cpara.sym} 960 -300 0 0 {name=Cwire_varactor_b model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l15 lab=varactor_b}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l16 lab=gnd}
T {wire loads, estimated:
20 fF on a and b (stub, bottom plates of both MIMs on this net),
10 fF on the varactor nodes (bank wiring)} -400 -180 0 0 0.2 0.2 {}
T {2.7 pF: DC block, over three times the largest bank capacitance} 100 -380 0 0 0.2 0.2 {}
T {bottom plate on a} 100 -360 0 0 0.2 0.2 {}
T {1.9 kohm: with the 1 kohm vtune source, tau near 13 ns at slow
(a is grounded by the shunt coil)} 220 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=Mvar_a1 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l17 lab=gnd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l18 lab=varactor_a}
C {devices/lab_pin.sym} 80 30 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mvar_b1 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l21 lab=gnd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l22 lab=varactor_b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=Mvar_b2 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l25 lab=gnd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l26 lab=varactor_b}
C {devices/lab_pin.sym} 360 30 0 1 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=Mvar_a2 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l29 lab=gnd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l30 lab=varactor_a}
C {devices/lab_pin.sym} 500 30 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 500 0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=Mvar_a3 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l33 lab=gnd}
C {devices/lab_pin.sym} 600 0 0 0 {name=l34 lab=varactor_a}
C {devices/lab_pin.sym} 640 30 0 1 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 640 0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Mvar_b3 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l37 lab=gnd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l38 lab=varactor_b}
C {devices/lab_pin.sym} 780 30 0 1 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mvar_b4 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 lab=gnd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=varactor_b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=gnd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mvar_a4 l=0.7u w=22.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.496p ad=6.496p ps=32.64u pd=27.04u"}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l45 lab=gnd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l46 lab=varactor_a}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l48 lab=gnd}
T {varactors ABBA ABBA, common centroid; separate devices for separate mismatch draws} 0 -100 0 0 0.2 0.2 {}
T {4 x (w=22.4u l=0.7u ng=8) per load: 0.17 to 0.79 pF} 0 -80 0 0 0.2 0.2 {}
T {l=0.7u: Cmax/Cmin near 4.7 against the fixed overlap} 0 60 0 0 0.2 0.2 {}
