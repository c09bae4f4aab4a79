v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load a} -100 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -300 0 1 {name=p1 lab=a}
N -100 -300 0 -300 {lab=a}
N 0 -300 100 -300 {lab=a}
N 100 -300 250 -300 {lab=a}
N 250 -300 400 -300 {lab=a}
C {sg13g2_pr/cap_cpara.sym} 0 -270 0 0 {name=Cwire_a model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 -240 1 0 {name=l1 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 -250 2 0 {name=Cseries_a1 model=cap_cmim w=19.9e-6 l=19.9e-6 m=1 spiceprefix=X}
N 100 -220 100 -150 {lab=gate_a1}
N 100 -150 100 -50 {lab=gate_a1}
N 100 -50 100 0 {lab=gate_a1}
C {sg13g2_pr/rppd.sym} 100 30 0 0 {name=Rfeed_a1 w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 100 60 100 100 {lab=tap_a1}
C {devices/lab_pin.sym} 100 100 0 0 {name=lta1 lab=tap_a1}
N 100 -150 60 -150 {lab=gate_a1}
C {sg13g2_pr/cap_cpara.sym} 60 -120 0 0 {name=Cwire_gate_a1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 60 -90 1 0 {name=l2 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -50 0 0 {name=Mvar_a1 l=0.7u w=19.6u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.684p ad=5.684p ps=26.46u pd=26.46u"}
N 140 -80 140 -50 {lab=gnd}
N 140 -50 140 -20 {lab=gnd}
C {devices/lab_pin.sym} 140 -20 1 0 {name=l3 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 250 -250 2 0 {name=Cseries_a2 model=cap_cmim w=24.9e-6 l=24.9e-6 m=1 spiceprefix=X}
N 250 -220 250 -150 {lab=gate_a2}
N 250 -150 250 -50 {lab=gate_a2}
N 250 -50 250 0 {lab=gate_a2}
C {sg13g2_pr/rppd.sym} 250 30 0 0 {name=Rfeed_a2 w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 250 60 250 100 {lab=tap_a2}
C {devices/lab_pin.sym} 250 100 0 0 {name=lta2 lab=tap_a2}
N 250 -150 210 -150 {lab=gate_a2}
C {sg13g2_pr/cap_cpara.sym} 210 -120 0 0 {name=Cwire_gate_a2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 210 -90 1 0 {name=l4 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 270 -50 0 0 {name=Mvar_a2 l=0.7u w=30.8u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.932p ad=8.932p ps=39.98u pd=39.98u"}
N 290 -80 290 -50 {lab=gnd}
N 290 -50 290 -20 {lab=gnd}
C {devices/lab_pin.sym} 290 -20 1 0 {name=l5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 -250 2 0 {name=Cseries_a3 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
N 400 -220 400 -150 {lab=gate_a3}
N 400 -150 400 -50 {lab=gate_a3}
N 400 -50 400 0 {lab=gate_a3}
C {sg13g2_pr/rppd.sym} 400 30 0 0 {name=Rfeed_a3 w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 400 60 400 100 {lab=tap_a3}
C {devices/lab_pin.sym} 400 100 0 0 {name=lta3 lab=tap_a3}
N 400 -150 360 -150 {lab=gate_a3}
C {sg13g2_pr/cap_cpara.sym} 360 -120 0 0 {name=Cwire_gate_a3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 360 -90 1 0 {name=l6 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -50 0 0 {name=Mvar_a3 l=0.7u w=39.2u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=11.37p ad=11.37p ps=52.92u pd=47.32u"}
N 440 -80 440 -50 {lab=gnd}
N 440 -50 440 -20 {lab=gnd}
C {devices/lab_pin.sym} 440 -20 1 0 {name=l7 lab=gnd}
C {devices/ipin.sym} -100 100 0 0 {name=p3 lab=vtune}
N -100 100 20 100 {lab=vtune}
C {sg13g2_pr/rppd.sym} 50 100 3 0 {name=R0_a w=0.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 80 100 100 100 {lab=gate_a1}
N 100 100 145 100 {lab=gate_a1}
C {sg13g2_pr/rppd.sym} 175 100 3 0 {name=R1_a w=0.5e-6 l=12.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 205 100 250 100 {lab=gate_a2}
N 250 100 295 100 {lab=gate_a2}
C {sg13g2_pr/rppd.sym} 325 100 3 0 {name=R2_a w=0.5e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 355 100 400 100 {lab=gate_a3}
N 400 100 445 100 {lab=gate_a3}
C {sg13g2_pr/rppd.sym} 475 100 3 0 {name=R3_a w=0.5e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 505 100 560 100 {lab=foot_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 130 0 0 {name=Msw_a l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.74p ad=1.74p ps=12.58u pd=12.58u"}
N 520 130 480 130 {lab=en}
C {devices/ipin.sym} 480 130 0 0 {name=p4 lab=en}
N 560 130 590 130 {lab=gnd}
C {devices/lab_pin.sym} 590 130 0 1 {name=l8 lab=gnd}
C {devices/lab_pin.sym} 560 160 1 0 {name=l9 lab=gnd}
T {load b} 1100 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1100 -300 0 1 {name=p2 lab=b}
N 1100 -300 1200 -300 {lab=b}
N 1200 -300 1300 -300 {lab=b}
N 1300 -300 1450 -300 {lab=b}
N 1450 -300 1600 -300 {lab=b}
C {sg13g2_pr/cap_cpara.sym} 1200 -270 0 0 {name=Cwire_b model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -240 1 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 2 0 {name=Cseries_b1 model=cap_cmim w=19.9e-6 l=19.9e-6 m=1 spiceprefix=X}
N 1300 -220 1300 -150 {lab=gate_b1}
N 1300 -150 1300 -50 {lab=gate_b1}
N 1300 -50 1300 0 {lab=gate_b1}
C {sg13g2_pr/rppd.sym} 1300 30 0 0 {name=Rfeed_b1 w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1300 60 1300 100 {lab=tap_b1}
C {devices/lab_pin.sym} 1300 100 0 0 {name=ltb1 lab=tap_b1}
N 1300 -150 1260 -150 {lab=gate_b1}
C {sg13g2_pr/cap_cpara.sym} 1260 -120 0 0 {name=Cwire_gate_b1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 1 0 {name=l11 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -50 0 0 {name=Mvar_b1 l=0.7u w=19.6u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.684p ad=5.684p ps=26.46u pd=26.46u"}
N 1340 -80 1340 -50 {lab=gnd}
N 1340 -50 1340 -20 {lab=gnd}
C {devices/lab_pin.sym} 1340 -20 1 0 {name=l12 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1450 -250 2 0 {name=Cseries_b2 model=cap_cmim w=24.9e-6 l=24.9e-6 m=1 spiceprefix=X}
N 1450 -220 1450 -150 {lab=gate_b2}
N 1450 -150 1450 -50 {lab=gate_b2}
N 1450 -50 1450 0 {lab=gate_b2}
C {sg13g2_pr/rppd.sym} 1450 30 0 0 {name=Rfeed_b2 w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1450 60 1450 100 {lab=tap_b2}
C {devices/lab_pin.sym} 1450 100 0 0 {name=ltb2 lab=tap_b2}
N 1450 -150 1410 -150 {lab=gate_b2}
C {sg13g2_pr/cap_cpara.sym} 1410 -120 0 0 {name=Cwire_gate_b2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1410 -90 1 0 {name=l13 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 -50 0 0 {name=Mvar_b2 l=0.7u w=30.8u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.932p ad=8.932p ps=39.98u pd=39.98u"}
N 1490 -80 1490 -50 {lab=gnd}
N 1490 -50 1490 -20 {lab=gnd}
C {devices/lab_pin.sym} 1490 -20 1 0 {name=l14 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1600 -250 2 0 {name=Cseries_b3 model=cap_cmim w=28.1e-6 l=28.1e-6 m=1 spiceprefix=X}
N 1600 -220 1600 -150 {lab=gate_b3}
N 1600 -150 1600 -50 {lab=gate_b3}
N 1600 -50 1600 0 {lab=gate_b3}
C {sg13g2_pr/rppd.sym} 1600 30 0 0 {name=Rfeed_b3 w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1600 60 1600 100 {lab=tap_b3}
C {devices/lab_pin.sym} 1600 100 0 0 {name=ltb3 lab=tap_b3}
N 1600 -150 1560 -150 {lab=gate_b3}
C {sg13g2_pr/cap_cpara.sym} 1560 -120 0 0 {name=Cwire_gate_b3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1560 -90 1 0 {name=l15 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -50 0 0 {name=Mvar_b3 l=0.7u w=39.2u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=11.37p ad=11.37p ps=52.92u pd=47.32u"}
N 1640 -80 1640 -50 {lab=gnd}
N 1640 -50 1640 -20 {lab=gnd}
C {devices/lab_pin.sym} 1640 -20 1 0 {name=l16 lab=gnd}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l17 lab=vtune}
N 1100 100 1220 100 {lab=vtune}
C {sg13g2_pr/rppd.sym} 1250 100 3 0 {name=R0_b w=0.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1280 100 1300 100 {lab=gate_b1}
N 1300 100 1345 100 {lab=gate_b1}
C {sg13g2_pr/rppd.sym} 1375 100 3 0 {name=R1_b w=0.5e-6 l=12.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1405 100 1450 100 {lab=gate_b2}
N 1450 100 1495 100 {lab=gate_b2}
C {sg13g2_pr/rppd.sym} 1525 100 3 0 {name=R2_b w=0.5e-6 l=1.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1555 100 1600 100 {lab=gate_b3}
N 1600 100 1645 100 {lab=gate_b3}
C {sg13g2_pr/rppd.sym} 1675 100 3 0 {name=R3_b w=0.5e-6 l=5.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1705 100 1760 100 {lab=foot_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 130 0 0 {name=Msw_b l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.74p ad=1.74p ps=12.58u pd=12.58u"}
N 1720 130 1680 130 {lab=en}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l18 lab=en}
N 1760 130 1790 130 {lab=gnd}
C {devices/lab_pin.sym} 1790 130 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 1760 160 1 0 {name=l20 lab=gnd}
C {devices/iopin.sym} -100 220 0 1 {name=p5 lab=gnd}
C {devices/lab_pin.sym} -100 220 0 1 {name=l21 lab=gnd}
T {MIMs near 3.4 x the largest group capacitance, bottom plates on a and b} -100 -520 0 0 0.2 0.2 {}
T {7, 11 and 14 fingers of 2.8u: the late groups carry more capacitance; l=0.7u for Cmax/Cmin near 4.7} -100 -500 0 0 0.2 0.2 {}
T {tap ratios 0.98, 0.39, 0.33 of vtune: the groups invert one after another; 2 kohm feeds keep the ladder off the RF gates, so the taps settle within a few ns} -100 260 0 0 0.2 0.2 {}
T {11 kohm per load; the hv switch opens it with en low, so vtune draws no current and the gates sit at vtune} -100 280 0 0 0.2 0.2 {}
T {wire loads estimated: 20 fF on a and b, 10 fF on each gate net} -100 300 0 0 0.2 0.2 {}
T {layout order A1 B2 A3 B3 A2 B1, each pair on one centroid, separate devices for separate mismatch draws} -100 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l101 lab=gate_a1}
C {devices/lab_pin.sym} 250 -50 0 0 {name=l102 lab=gate_a2}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l103 lab=gate_a3}
C {devices/lab_pin.sym} 560 100 0 1 {name=l104 lab=foot_a}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l105 lab=gate_b1}
C {devices/lab_pin.sym} 1450 -50 0 0 {name=l106 lab=gate_b2}
C {devices/lab_pin.sym} 1600 -50 0 0 {name=l107 lab=gate_b3}
C {devices/lab_pin.sym} 1760 100 0 1 {name=l108 lab=foot_b}
N 100 -300 100 -280 {lab=a}
N 250 -300 250 -280 {lab=a}
N 400 -300 400 -280 {lab=a}
N 1300 -300 1300 -280 {lab=b}
N 1450 -300 1450 -280 {lab=b}
N 1600 -300 1600 -280 {lab=b}
