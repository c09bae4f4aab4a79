v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -740 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 640 -380 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -760 1120 0 0 {name=p3 lab=vgain}
C {devices/ipin.sym} -400 1250 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -760 640 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -740 -400 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -740 -560 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -740 320 0 0 {name=p8 lab=gnd}
T {RF path} -740 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -600 60 0 0 {name=R3 w=8.000e-06 l=5.88e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -740 0 -600 0 {}
N -600 0 -600 30 {}
N -600 90 -600 320 {}
C {sg13g2_pr/cap_cpara.sym} -520 60 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
N -600 0 -520 0 {}
N -520 0 -520 30 {}
N -520 90 -520 320 {}
C {sg13g2_pr/cap_cmim.sym} -440 0 3 0 {name=C2 model=cap_cmim w=2.304e-05 l=2.304e-05 m=1 spiceprefix=X}
N -520 0 -470 0 {}
N -410 0 -380 0 {}
N -380 0 -360 0 {}
C {sg13g2_pr/rppd.sym} -360 -60 0 0 {name=R2 w=5.000e-07 l=3.620e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -360 -30 -360 0 {}
N -360 0 -300 0 {}
C {sg13g2_pr/rppd.sym} -360 -180 0 0 {name=R1 w=1.000e-06 l=8.899e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -360 -210 0 0 {name=l1 sig_type=std_logic lab=ibias}
N -360 -150 -360 -120 {}
N -360 -120 -360 -90 {}
C {sg13g2_pr/cap_cmim.sym} -460 -90 0 0 {name=C1 model=cap_cmim w=27e-06 l=27e-06 m=1 spiceprefix=X}
N -360 -120 -460 -120 {}
N -460 -120 -460 -120 {}
C {devices/lab_pin.sym} -460 -60 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} -300 60 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
N -300 0 -300 30 {}
N -300 90 -300 320 {}
N -300 0 -240 0 {}
N -240 0 -200 0 {}
C {sg13g2_pr/npn13G2.sym} -180 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} -160 0 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
N -240 0 -240 -60 {}
N -240 -60 -40 -60 {}
N -40 -60 -40 0 {}
N -40 0 -20 0 {}
C {sg13g2_pr/rppd.sym} -160 90 0 0 {name=R6 w=2.160e-05 l=5.201e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -160 30 -160 60 {}
C {sg13g2_pr/rppd.sym} 20 90 0 0 {name=R7 w=2.160e-05 l=5.201e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 20 30 20 60 {}
N -160 120 -160 160 {}
N 20 120 20 160 {}
N -160 160 -70 160 {}
N -70 160 20 160 {}
C {sg13g2_pr/rppd.sym} -70 220 0 0 {name=R15 w=1.360e-05 l=5.287e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -70 250 -70 320 {}
C {sg13g2_pr/cap_cmim.sym} 120 220 0 0 {name=C9 model=cap_cmim w=1.0318e-04 l=1.0318e-04 m=1 spiceprefix=X}
N 120 250 120 320 {}
N -160 -30 -160 -120 {}
N 20 -30 20 -120 {}
N -160 -120 20 -120 {}
N 20 -120 100 -120 {}
N 100 -120 200 -120 {}
N 200 -120 300 -120 {}
N 300 -120 640 -120 {}
C {sg13g2_pr/npn13G2.sym} 80 -260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 280 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 300 -260 0 1 {name=l6 sig_type=std_logic lab=gnd}
N 100 -230 100 -120 {}
N 300 -230 300 -120 {}
N 100 -290 100 -560 {}
N 300 -290 300 -380 {}
N 300 -380 560 -380 {}
N 560 -380 640 -380 {}
C {sg13g2_pr/cap_cpara.sym} 560 -320 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
N 560 -380 560 -350 {}
C {devices/lab_pin.sym} 560 -290 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 -60 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
N 200 -120 200 -90 {}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l8 sig_type=std_logic lab=gnd}
N 60 -260 20 -260 {}
C {sg13g2_pr/rppd.sym} 20 -320 0 0 {name=R9 w=1.000e-06 l=1.327e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 20 -290 20 -260 {}
N 20 -350 20 -400 {}
N 20 -400 -740 -400 {}
C {sg13g2_pr/cap_cmim.sym} 20 -200 0 0 {name=C4 model=cap_cmim w=1.927e-05 l=1.927e-05 m=1 spiceprefix=X}
N 20 -260 20 -230 {}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 sig_type=std_logic lab=gnd}
N 20 -260 -40 -260 {}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l10 sig_type=std_logic lab=base_steer}
N 260 -260 230 -260 {}
N 230 -260 200 -260 {}
C {sg13g2_pr/rppd.sym} 200 -320 0 0 {name=R8 w=1.000e-06 l=1.327e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 200 -290 200 -260 {}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l11 sig_type=std_logic lab=vcas}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C3 model=cap_cmim w=1.927e-05 l=1.927e-05 m=1 spiceprefix=X}
N 200 -260 200 -230 {}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l12 sig_type=std_logic lab=gnd}
N 230 -260 230 -300 {}
C {devices/lab_pin.sym} 230 -300 0 1 {name=l13 sig_type=std_logic lab=base_cas}
C {sg13g2_pr/rppd.sym} 640 -270 0 0 {name=R17 w=5.000e-07 l=2.000e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 640 -240 640 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -460 0 0 {name=M22 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.87p ad=0.87p ps=6.58u pd=6.58u"}
N 780 -490 780 -560 {}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 780 -460 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -360 0 0 {name=M23 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.87p ad=0.87p ps=6.58u pd=6.58u"}
C {devices/lab_pin.sym} 780 -360 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 780 -430 780 -390 {}
N 740 -360 720 -360 {}
N 720 -360 720 -300 {}
N 780 -330 780 -300 {}
N 640 -300 720 -300 {}
N 720 -300 780 -300 {}
N 780 -300 940 -300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -180 0 0 {name=M24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l17 sig_type=std_logic lab=gnd}
N 780 -300 780 -240 {}
N 780 -240 780 -210 {}
N 740 -180 720 -180 {}
N 720 -180 720 -240 {}
N 720 -240 780 -240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -80 0 0 {name=M25 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l18 sig_type=std_logic lab=gnd}
N 780 -150 780 -130 {}
N 780 -130 780 -110 {}
N 740 -80 720 -80 {}
N 720 -80 720 -130 {}
N 720 -130 780 -130 {}
N 780 -50 780 320 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -180 0 0 {name=M27 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 940 -180 0 1 {name=l19 sig_type=std_logic lab=gnd}
N 940 -300 940 -240 {}
N 940 -240 940 -210 {}
N 900 -180 880 -180 {}
N 880 -180 880 -240 {}
N 880 -240 940 -240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -80 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l21 sig_type=std_logic lab=en}
N 940 -150 940 -130 {}
N 940 -130 940 -110 {}
N 940 -50 940 320 {}
N -740 -560 100 -560 {}
N 100 -560 780 -560 {}
N -740 320 -600 320 {}
N -600 320 -520 320 {}
N -520 320 -380 320 {}
N -380 320 -300 320 {}
N -300 320 -70 320 {}
N -70 320 120 320 {}
N 120 320 780 320 {}
N 780 320 940 320 {}
T {Gain control} -760 440 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} -760 520 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -760 1560 0 0 {name=l23 sig_type=std_logic lab=gnd}
N -760 640 -680 640 {}
N -680 640 -580 640 {}
N -580 640 -520 640 {}
C {sg13g2_pr/rppd.sym} -680 700 0 0 {name=R4 w=5.000e-07 l=1.340e-04 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -680 640 -680 670 {}
N -680 730 -680 760 {}
N -680 760 -620 760 {}
C {sg13g2_pr/npn13G2.sym} -600 760 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -580 760 0 1 {name=l24 sig_type=std_logic lab=gnd}
N -580 640 -580 730 {}
C {sg13g2_pr/rppd.sym} -580 880 0 0 {name=R5 w=1.000e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -580 790 -580 820 {}
N -580 820 -580 850 {}
C {devices/lab_pin.sym} -580 910 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -440 760 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} -420 760 0 1 {name=l26 sig_type=std_logic lab=gnd}
N -520 640 -520 760 {}
N -520 760 -460 760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 660 0 0 {name=M20 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.35p ad=2.9p ps=31.74u pd=21.16u"}
C {devices/lab_pin.sym} -420 660 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -460 660 0 0 {name=l28 sig_type=std_logic lab=vcas}
N -420 690 -420 730 {}
C {sg13g2_pr/rppd.sym} -420 850 0 0 {name=R10 w=5.000e-07 l=5.566e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -420 790 -420 820 {}
C {sg13g2_pr/rppd.sym} -420 970 0 0 {name=R16 w=5.000e-07 l=5.566e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -420 880 -420 910 {}
N -420 910 -420 940 {}
N -420 910 -380 910 {}
C {devices/lab_pin.sym} -380 910 0 1 {name=l29 sig_type=std_logic lab=pair_ref}
N -420 1000 -420 1020 {}
N -420 1020 -540 1020 {}
N -540 1020 -540 820 {}
N -540 820 -580 820 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 580 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.32p ad=1.16p ps=17.16u pd=8.58u"}
C {devices/lab_pin.sym} -280 580 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 580 0 0 {name=M2 l=0.5u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=8.12p ad=6.96p ps=60.06u pd=51.48u"}
C {devices/lab_pin.sym} -120 580 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 580 0 0 {name=M3 l=0.5u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.64p ad=3.48p ps=34.32u pd=25.74u"}
C {devices/lab_pin.sym} 80 580 0 1 {name=l32 sig_type=std_logic lab=vdd}
N -280 550 -280 520 {}
N -120 550 -120 520 {}
N 80 550 80 520 {}
N -420 630 -340 630 {}
N -340 630 -280 630 {}
N -280 630 -180 630 {}
N -180 630 20 630 {}
N -280 610 -280 630 {}
N -320 580 -340 580 {}
N -340 580 -340 630 {}
N -160 580 -180 580 {}
N -180 580 -180 630 {}
N 40 580 20 580 {}
N 20 580 20 630 {}
N -120 610 -120 670 {}
N -200 670 -120 670 {}
N -120 670 -40 670 {}
C {sg13g2_pr/rppd.sym} -200 730 0 0 {name=R13 w=1.300e-06 l=9.853e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -200 670 -200 700 {}
C {sg13g2_pr/rppd.sym} -40 730 0 0 {name=R14 w=1.300e-06 l=9.853e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -40 670 -40 700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 820 0 0 {name=M5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.8p ad=4.35p ps=42.32u pd=31.74u"}
N -200 760 -200 790 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 820 0 1 {name=M6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.8p ad=4.35p ps=42.32u pd=31.74u"}
N -40 760 -40 790 {}
N -200 820 -120 820 {}
N -120 820 -40 820 {}
N -120 820 -120 670 {}
C {devices/lab_pin.sym} 0 820 0 1 {name=l33 sig_type=std_logic lab=pair_ref}
N -200 850 -200 900 {}
N -200 900 -200 940 {}
C {devices/lab_wire.sym} -200 900 0 0 {name=l34 sig_type=std_logic lab=drn_gain}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1000 0 1 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} -200 1000 0 0 {name=l35 sig_type=std_logic lab=gnd}
N -200 940 -200 970 {}
N -200 940 -140 940 {}
N -140 940 -140 1000 {}
N -140 1000 -160 1000 {}
N -200 1030 -200 1560 {}
N -40 850 -40 900 {}
N -40 900 -40 940 {}
C {devices/lab_wire.sym} -40 900 0 0 {name=l36 sig_type=std_logic lab=drn_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1000 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} -40 1000 0 1 {name=l37 sig_type=std_logic lab=gnd}
N -40 940 -40 970 {}
N -40 940 -100 940 {}
N -100 940 -100 1000 {}
N -100 1000 -80 1000 {}
N -40 1030 -40 1560 {}
N -760 1120 -300 1120 {}
C {sg13g2_pr/rppd.sym} -300 1150 0 0 {name=R11 w=5.000e-07 l=5.9200e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 1250 0 0 {name=M21 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=1.45p ps=21.16u pd=10.58u"}
C {devices/lab_pin.sym} -300 1250 0 1 {name=l38 sig_type=std_logic lab=gnd}
N -300 1180 -300 1220 {}
N -400 1250 -340 1250 {}
C {sg13g2_pr/rppd.sym} -300 1370 0 0 {name=R12 w=5.000e-07 l=2.4190e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
N -300 1280 -300 1310 {}
N -300 1310 -300 1340 {}
N -300 1400 -300 1560 {}
N -300 1310 -260 1310 {}
N -260 1310 -260 820 {}
N -260 820 -240 820 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 1 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 80 700 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 80 730 0 1 {name=l40 sig_type=std_logic lab=gnd}
N 80 610 80 640 {}
N 80 640 80 670 {}
N 80 640 140 640 {}
N 140 640 140 700 {}
N 140 700 120 700 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 860 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 240 860 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 240 890 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 240 830 0 1 {name=l43 sig_type=std_logic lab=drn_gain}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 980 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 240 980 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 240 1010 0 1 {name=l45 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 240 950 0 1 {name=l46 sig_type=std_logic lab=drn_ref}
N 140 700 140 860 {}
N 140 860 200 860 {}
N 140 860 140 980 {}
N 140 980 200 980 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1180 0 0 {name=M18 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=1.45p ps=21.16u pd=10.58u"}
C {devices/lab_pin.sym} 400 1180 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 360 1180 0 0 {name=l48 sig_type=std_logic lab=vcas}
N 400 1150 400 1110 {}
C {devices/lab_pin.sym} 400 1110 0 1 {name=l49 sig_type=std_logic lab=base_steer}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1300 0 0 {name=M10 l=1u w=4.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.377p ad=1.377p ps=10.08u pd=10.08u"}
C {devices/lab_pin.sym} 400 1300 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l51 sig_type=std_logic lab=drn_gain}
N 400 1210 400 1240 {}
N 400 1240 400 1270 {}
C {devices/lab_wire.sym} 400 1240 0 0 {name=l52 sig_type=std_logic lab=steer_low}
N 400 1330 400 1560 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1180 0 0 {name=M19 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=1.45p ps=21.16u pd=10.58u"}
C {devices/lab_pin.sym} 560 1180 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l54 sig_type=std_logic lab=vcas}
N 560 1150 560 1110 {}
C {devices/lab_pin.sym} 560 1110 0 1 {name=l55 sig_type=std_logic lab=base_cas}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1300 0 0 {name=M13 l=1u w=4.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.377p ad=1.377p ps=10.08u pd=10.08u"}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l57 sig_type=std_logic lab=drn_ref}
N 560 1210 560 1240 {}
N 560 1240 560 1270 {}
C {devices/lab_wire.sym} 560 1240 0 0 {name=l58 sig_type=std_logic lab=cas_low}
N 560 1330 560 1560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=M11 l=1u w=4.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.377p ad=1.377p ps=10.08u pd=10.08u"}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l60 sig_type=std_logic lab=drn_gain}
N 720 1330 720 1560 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M14 l=1u w=4.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.377p ad=1.377p ps=10.08u pd=10.08u"}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l62 sig_type=std_logic lab=drn_ref}
N 860 1330 860 1560 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 1150 0 0 {name=M15 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=1.45p ps=21.16u pd=10.58u"}
C {devices/lab_pin.sym} 790 1150 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 750 1150 0 0 {name=l64 sig_type=std_logic lab=vcas}
N 720 1270 720 1240 {}
N 720 1240 790 1240 {}
N 790 1240 860 1240 {}
N 860 1240 860 1270 {}
N 790 1180 790 1210 {}
N 790 1210 790 1240 {}
C {devices/lab_wire.sym} 790 1210 0 0 {name=l65 sig_type=std_logic lab=sum_low}
C {sg13g2_pr/sg13_hv_pmos.sym} 770 580 0 0 {name=M16 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.35p ad=2.9p ps=31.74u pd=21.16u"}
C {devices/lab_pin.sym} 790 580 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 580 0 0 {name=M17 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.35p ad=2.9p ps=31.74u pd=21.16u"}
C {devices/lab_pin.sym} 950 580 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 790 550 790 520 {}
N 950 550 950 520 {}
N 790 610 790 640 {}
N 790 640 790 900 {}
N 790 900 790 1120 {}
C {devices/lab_wire.sym} 790 900 0 0 {name=l68 sig_type=std_logic lab=pull_sum}
N 750 580 730 580 {}
N 730 580 730 640 {}
N 730 640 790 640 {}
N 790 640 870 640 {}
N 870 640 870 580 {}
N 870 580 910 580 {}
N 950 610 950 660 {}
C {devices/lab_pin.sym} 950 660 0 1 {name=l69 sig_type=std_logic lab=vcas}
N -760 520 -280 520 {}
N -280 520 -120 520 {}
N -120 520 80 520 {}
N 80 520 790 520 {}
N 790 520 950 520 {}
N -760 1560 -300 1560 {}
N -300 1560 -200 1560 {}
N -200 1560 -40 1560 {}
N -40 1560 400 1560 {}
N 400 1560 560 1560 {}
N 560 1560 720 1560 {}
N 720 1560 860 1560 {}
C {devices/lab_wire.sym} -300 0 0 0 {name=l70 sig_type=std_logic lab=base1}
C {devices/lab_wire.sym} -360 -120 0 0 {name=l71 sig_type=std_logic lab=feed}
C {devices/lab_wire.sym} -160 60 0 0 {name=l72 sig_type=std_logic lab=emit1a}
C {devices/lab_wire.sym} 20 60 0 0 {name=l73 sig_type=std_logic lab=emit1b}
C {devices/lab_wire.sym} 200 -120 0 0 {name=l75 sig_type=std_logic lab=casc}
C {devices/lab_wire.sym} -280 630 0 0 {name=l76 sig_type=std_logic lab=pgate}
C {devices/lab_wire.sym} -120 670 0 0 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} -420 690 0 0 {name=l78 sig_type=std_logic lab=ctl_coll}
C {devices/lab_wire.sym} -420 790 0 0 {name=l79 sig_type=std_logic lab=ctl_emit}
C {devices/lab_wire.sym} -300 1180 0 0 {name=l80 sig_type=std_logic lab=gain_top}
C {devices/lab_wire.sym} -300 1310 0 0 {name=l81 sig_type=std_logic lab=gain_div}
C {devices/lab_wire.sym} 780 -430 0 0 {name=l82 sig_type=std_logic lab=hold_p}
C {devices/lab_wire.sym} 720 -300 0 0 {name=l83 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 780 -130 0 0 {name=l84 sig_type=std_logic lab=hold_n}
C {devices/lab_wire.sym} 940 -130 0 0 {name=l85 sig_type=std_logic lab=hold_w}
C {devices/lab_wire.sym} 80 640 0 0 {name=l86 sig_type=std_logic lab=half_tail}
C {devices/lab_wire.sym} -680 760 0 0 {name=l87 sig_type=std_logic lab=rep_base}
C {devices/lab_wire.sym} -580 820 0 0 {name=l88 sig_type=std_logic lab=rep_emit}
C {devices/lab_wire.sym} -200 760 0 0 {name=l89 sig_type=std_logic lab=src_gain}
C {devices/lab_wire.sym} -40 760 0 0 {name=l90 sig_type=std_logic lab=src_ref}
T {R3 200 ohm: more signal at Q1, less weight on later noise} -740 200 0 0 0.15 0.15 {}
T {R1, C1: base line filter, tau 4 ns at slow. The larger C1 turns Q1} -740 -300 0 0 0.15 0.15 {}
T {on after the cascode bases at the en edge, so Q2 and Q3 keep Vce below 1.6 V} -740 -280 0 0 0.15 0.15 {}
T {2 x Nx=3: less input C, rb 19 ohm} -260 -120 0 0 0.15 0.15 {}
T {R6, R7 9.5 ohm: light RF degeneration. More costs VGA gain,} -260 280 0 0 0.15 0.15 {}
T {and every dB lost adds a dB to the later stages' noise.} -260 300 0 0 0.15 0.15 {}
T {R15 tops the DC drop up to 70 mV, so Q1 tracks the replica} 160 280 0 0 0.15 0.15 {}
T {across the density step. C9 keeps R15 out of the gain.} 160 300 0 0 0.15 0.15 {}
T {C9 16 pF: a capacitive emitter adds corner phase spread} 160 320 0 0 0.15 0.15 {}
T {Nx=10: low re keeps the range at 85 C} 360 -200 0 0 0.15 0.15 {}
T {and lifts casc for Q1} 360 -180 0 0 0.15 0.15 {}
T {R8, C3 and R9, C4: matched base RC,} -300 -500 0 0 0.15 0.15 {}
T {tau 3.7 ns at slow with 1 kohm at vcas} -300 -480 0 0 0.15 0.15 {}
T {C5 to C8: wire load estimates until extraction} 320 -540 0 0 0.15 0.15 {}
T {Power-down hold of casc. With the bias off it keeps casc} 960 -480 0 0 0.15 0.15 {}
T {at 1.1 to 1.55 V, so Q1, Q2 and Q3 stay below 1.6 V Vce.} 960 -460 0 0 0.15 0.15 {}
T {M22, M23 3u/1u recharge casc within ns after en falls.} 960 -440 0 0 0.15 0.15 {}
T {M24, M25 0.3u/10u: two Vt cap the hold level} 960 -40 0 0 0.15 0.15 {}
T {at tens of nA in power-down.} 960 -20 0 0 0.15 0.15 {}
T {M26, M27 clamp casc while the cascode bases} 960 0 0 0 0.15 0.15 {}
T {step up at the en edge.} 960 20 0 0 0.15 0.15 {}
T {R17 10 kohm keeps the hold network off the RF node.} 960 40 0 0 0.15 0.15 {}
T {R4 cancels the Q1 base current drop.} -740 1000 0 0 0.15 0.15 {}
T {Q4 is a 1:20 replica of Q1; R5 is 20 x the Q1} -740 1020 0 0 0.15 0.15 {}
T {DC emitter resistance plus the density step.} -740 1040 0 0 0.15 0.15 {}
T {R10 + R16 span the Q4 to Q5 delta Vbe: PTAT control} -380 1060 0 0 0.15 0.15 {}
T {current. The tap sets the pair reference.} -380 1080 0 0 0.15 0.15 {}
T {M20 thick oxide on vcas: Q5 below 1.6 V Vce with the bias off} -740 480 0 0 0.15 0.15 {}
T {M1 to M3 thick oxide: their drains fall to 0 V with the bias off.} 120 470 0 0 0.15 0.15 {}
T {M2 is the pair tail, M3 half of it.} 120 490 0 0 0.15 0.15 {}
T {vgain x 0.29 keeps the tail in saturation at 1.62 V.} -740 1420 0 0 0.15 0.15 {}
T {43 kohm: 2 ns to wake. M21 opens the divider with en low,} -740 1440 0 0 0.15 0.15 {}
T {so vgain draws no current in power-down.} -740 1460 0 0 0.15 0.15 {}
T {250 ohm: Q3 nearly off at vgain 0} -180 680 0 0 0.15 0.15 {}
T {M7 and M8 take half the tail, so each pull carries} 280 900 0 0 0.15 0.15 {}
T {only the excess and neither base is pulled at the crossing.} 280 920 0 0 0.15 0.15 {}
T {M10, M13 4.75u against 4u: range at slow_hot} 360 1400 0 0 0.15 0.15 {}
T {short of the feedthrough floor at fast_cold} 360 1420 0 0 0.15 0.15 {}
T {M18, M19 thick-oxide cascodes on vcas hold the} 360 1000 0 0 0.15 0.15 {}
T {thin-oxide sinks below 1 V (vcas reaches 1.45 V cold)} 360 1020 0 0 0.15 0.15 {}
T {M15 on vcas: no leakage into M16} 880 1060 0 0 0.15 0.15 {}
T {with the bias off} 880 1080 0 0 0.15 0.15 {}
T {M16, M17 thick oxide: M17 sees vdd against a grounded} 980 720 0 0 0.15 0.15 {}
T {vcas. 20u for headroom at 1.62 V, -40 C.} 980 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 150 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
N -380 0 -380 120 {}
N -380 180 -380 320 {}
C {devices/lab_pin.sym} -420 150 0 0 {name=l91 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -380 150 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {M30 pulls base1 down as en falls, so Q1 is off before the cascode} -740 230 0 0 0.15 0.15 {}
T {bases fall and Q2 and Q3 keep Vce below 1.6 V. 2u: few fF on base1.} -740 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -300 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -200 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {devices/lab_pin.sym} 1100 -330 3 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l95 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1100 -170 1 0 {name=l96 sig_type=std_logic lab=gnd}
N 1100 -270 1100 -250 {}
N 1100 -250 1100 -230 {}
N 1100 -250 1160 -250 {}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l97 sig_type=std_logic lab=en_n}
N 1060 -300 1040 -300 {}
N 1040 -300 1040 -250 {}
N 1040 -250 1040 -200 {}
N 1040 -200 1060 -200 {}
N 1020 -250 1040 -250 {}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l98 sig_type=std_logic lab=en}
T {M28, M29: en_n for M30} 1020 -140 0 0 0.15 0.15 {}
N -70 190 -70 180 {}
N -70 180 120 180 {}
N 120 180 120 190 {}
N 120 180 200 180 {}
N 20 160 200 160 {}
C {devices/iopin.sym} 200 160 0 0 {name=p9 lab=emit_dc}
C {devices/iopin.sym} 200 180 0 0 {name=p10 lab=emit_return}
T {Emitter coil outside the cell, from emit_dc to emit_return:} 240 200 0 0 0.15 0.15 {}
T {inductive degeneration offsets the corner drift of the Q1 phase} 240 220 0 0 0.15 0.15 {}
