v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -40 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -400 -10 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p3 lab=gnd}
C {devices/opin.sym} -400 50 0 0 {name=p4 lab=ivga}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=ibuf}
C {devices/opin.sym} -400 110 0 0 {name=p6 lab=vcas}
T {Enable and supply switch} -70 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MENP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=en_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {en inverter} -70 52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MENN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 20 250 0 1 {name=l5 lab=en_n}
C {devices/lab_pin.sym} -20 280 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 310 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MHDR l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=46.4p ad=43.5p ps=329.3u pd=308.7u"}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=vddsw}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {0.5 mA at 17 mV drop} 230 52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 280 0 0 {name=MKP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 320 250 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 280 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 320 310 0 1 {name=l15 lab=vddsw}
C {devices/lab_pin.sym} 320 280 0 1 {name=l16 lab=vdd}
T {keeper, see note} 230 332 0 0 0.16 0.16 {}
T {MKP holds vddsw at vdd while en is low.
Otherwise vddsw sags and the en edge kicks
every gate line above vdd.} -70 560 0 0 0.16 0.16 {}
T {PTAT core} 830 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPA l=0.7u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.015p ad=0.5075p ps=8.16u pd=4.08u"}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 lab=vddsw}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=ptat}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 lab=shift}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=vddsw}
T {L=0.7u: 4 ns line, 4 % over vdd} 830 52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB l=0.7u w=3.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.015p ad=0.5075p ps=8.16u pd=4.08u"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vddsw}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=ptat}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=ptat}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=vddsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 0 {name=MNA l=1u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.305p ad=0.87p ps=10.74u pd=7.16u"}
C {devices/lab_pin.sym} 920 250 0 1 {name=l25 lab=shift}
C {devices/lab_pin.sym} 880 280 0 0 {name=l26 lab=shift}
C {devices/lab_pin.sym} 920 310 0 1 {name=l27 lab=vbe}
C {devices/lab_pin.sym} 920 280 0 1 {name=l28 lab=gnd}
T {shift for MNB} 830 332 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 900 560 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 530 0 1 {name=l29 lab=vbe}
C {devices/lab_pin.sym} 880 560 0 0 {name=l30 lab=vbe}
C {devices/lab_pin.sym} 920 590 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 920 560 0 1 {name=l32 lab=gnd}
T {1 unit} 830 612 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 1500 280 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l33 lab=ptat}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l34 lab=vbe}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l35 lab=emit}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l36 lab=gnd}
T {8 separate units} 1430 332 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 1800 280 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l37 lab=ptat}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l38 lab=vbe}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l39 lab=emit}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 280 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l41 lab=ptat}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l42 lab=vbe}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l43 lab=emit}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 280 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l45 lab=ptat}
C {devices/lab_pin.sym} 2380 280 0 0 {name=l46 lab=vbe}
C {devices/lab_pin.sym} 2420 310 0 1 {name=l47 lab=emit}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 560 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l49 lab=ptat}
C {devices/lab_pin.sym} 1480 560 0 0 {name=l50 lab=vbe}
C {devices/lab_pin.sym} 1520 590 0 1 {name=l51 lab=emit}
C {devices/lab_pin.sym} 1520 560 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 560 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l53 lab=ptat}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l54 lab=vbe}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l55 lab=emit}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 560 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l57 lab=ptat}
C {devices/lab_pin.sym} 2080 560 0 0 {name=l58 lab=vbe}
C {devices/lab_pin.sym} 2120 590 0 1 {name=l59 lab=emit}
C {devices/lab_pin.sym} 2120 560 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 560 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l61 lab=ptat}
C {devices/lab_pin.sym} 2380 560 0 0 {name=l62 lab=vbe}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l63 lab=emit}
C {devices/lab_pin.sym} 2420 560 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 840 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l65 lab=emit}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l66 lab=gnd}
T {dVbe/R1 = 20 uA} 1430 892 0 0 0.16 0.16 {}
T {Start-up} 2930 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MSP l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l67 lab=vddsw}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l68 lab=en_n}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l69 lab=kick}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l70 lab=vdd}
T {0.1 uA pull-up} 2930 52 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=CSU model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l71 lab=en}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l72 lab=kick}
T {kick on the en edge} 3230 52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MSM l=1.75u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.0435p ad=0.0435p ps=0.88u pd=0.88u"}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l73 lab=vddsw}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l74 lab=ptat}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l75 lab=sense}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l76 lab=vddsw}
T {senses core, 0.5 uA} 3530 52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 280 0 0 {name=MSD l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l77 lab=kick}
C {devices/lab_pin.sym} 2980 280 0 0 {name=l78 lab=sense}
C {devices/lab_pin.sym} 3020 310 0 1 {name=l79 lab=gnd}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l80 lab=gnd}
T {ends the kick} 2930 332 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 280 0 0 {name=MSU l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
C {devices/lab_pin.sym} 3320 250 0 1 {name=l81 lab=ptat}
C {devices/lab_pin.sym} 3280 280 0 0 {name=l82 lab=kick}
C {devices/lab_pin.sym} 3320 310 0 1 {name=l83 lab=gnd}
C {devices/lab_pin.sym} 3320 280 0 1 {name=l84 lab=gnd}
T {pulls the core line} 3230 332 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 280 0 0 {name=MSN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l85 lab=sense}
C {devices/lab_pin.sym} 3580 280 0 0 {name=l86 lab=sense}
C {devices/lab_pin.sym} 3620 310 0 1 {name=l87 lab=gnd}
C {devices/lab_pin.sym} 3620 280 0 1 {name=l88 lab=gnd}
T {Start-up branch under 0.8 uA once the core runs} 2930 560 0 0 0.16 0.16 {}
T {Vbe/R branch} 4130 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPC l=0.7u w=4.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.421p ad=0.7105p ps=10.96u pd=5.48u"}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l89 lab=vddsw}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l90 lab=ctat}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l91 lab=ctat}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l92 lab=vddsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 280 0 0 {name=MNB l=1u w=8.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.849p ad=1.232p ps=14.49u pd=9.66u"}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l93 lab=ctat}
C {devices/lab_pin.sym} 4180 280 0 0 {name=l94 lab=shift}
C {devices/lab_pin.sym} 4220 310 0 1 {name=l95 lab=vber}
C {devices/lab_pin.sym} 4220 280 0 1 {name=l96 lab=gnd}
T {density of MNA} 4130 332 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 4200 560 0 0 {name=R3 w=1e-6 l=95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 530 0 1 {name=l97 lab=vber}
C {devices/lab_pin.sym} 4200 590 0 1 {name=l98 lab=vber_cut}
T {Vbe/R3 = 30 uA} 4130 612 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 840 0 0 {name=MSC l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=1.45p ps=21.16u pd=10.58u"}
C {devices/lab_pin.sym} 4220 810 0 1 {name=l99 lab=vber_cut}
C {devices/lab_pin.sym} 4180 840 0 0 {name=l100 lab=en}
C {devices/lab_pin.sym} 4220 870 0 1 {name=l101 lab=gnd}
C {devices/lab_pin.sym} 4220 840 0 1 {name=l102 lab=gnd}
T {see note} 4130 892 0 0 0.16 0.16 {}
T {MSC cuts R3 while en is low:
MNB leaks 0.4 uA at the fast corner.} 4430 820 0 0 0.16 0.16 {}
T {Line filters} -70 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RFB w=1e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l103 lab=ptat}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l104 lab=ptat_f}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=CFB model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l105 lab=vddsw}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l106 lab=ptat_f}
T {tau 0.5 ns} -70 1732 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=RFC w=1e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l107 lab=ctat}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l108 lab=ctat_f}
C {sg13g2_pr/cap_cmim.sym} 300 1680 0 0 {name=CFC model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1650 0 1 {name=l109 lab=vddsw}
C {devices/lab_pin.sym} 300 1710 0 1 {name=l110 lab=ctat_f}
T {Output mirrors} 830 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MVP l=0.7u w=7.231u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.097p ad=1.048p ps=15.62u pd=7.811u"}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l111 lab=vddsw}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l112 lab=ptat_f}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l113 lab=ivga}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l114 lab=vddsw}
T {PTAT share} 830 1452 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MVC l=0.7u w=21.7u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.195p ad=3.146p ps=31.25u pd=23.44u"}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l115 lab=vddsw}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l116 lab=ctat_f}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l117 lab=ivga}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l118 lab=vddsw}
T {Vbe/R share} 1130 1452 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MBP l=0.7u w=7.91u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.294p ad=1.147p ps=16.98u pd=8.49u"}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l119 lab=vddsw}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l120 lab=ptat_f}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l121 lab=ibuf}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l122 lab=vddsw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MBC l=0.7u w=25.16u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.17p ad=4.17p ps=31.08u pd=31.08u"}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l123 lab=vddsw}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l124 lab=ctat_f}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l125 lab=ibuf}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l126 lab=vddsw}
C {sg13g2_pr/cap_cpara.sym} 900 1680 0 0 {name=CWV model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l127 lab=ivga}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l128 lab=gnd}
T {wire estimate} 830 1732 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1680 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1650 0 1 {name=l129 lab=ibuf}
C {devices/lab_pin.sym} 1500 1710 0 1 {name=l130 lab=gnd}
T {PTAT 24 % and Vbe/R 76 % of each output
keep it flat from -40 to 85 C.} 830 1960 0 0 0.16 0.16 {}
T {Cascode base shunt} 2330 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=MIP l=0.35u w=18.38u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.045p ad=3.045p ps=23.32u pd=23.32u"}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l131 lab=vddsw}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l132 lab=ptat_f}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l133 lab=vcas}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l134 lab=vddsw}
T {PTAT source, 175 uA} 2330 1452 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1680 0 0 {name=MBN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.35p ad=2.9p ps=31.74u pd=21.16u"}
C {devices/lab_pin.sym} 2420 1650 0 1 {name=l135 lab=vddsw}
C {devices/lab_pin.sym} 2380 1680 0 0 {name=l136 lab=en}
C {devices/lab_pin.sym} 2420 1710 0 1 {name=l137 lab=vcas}
C {devices/lab_pin.sym} 2420 1680 0 1 {name=l138 lab=gnd}
T {fast charge, see note} 2330 1732 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=MRP l=0.7u w=0.175u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.05075p ad=0.05075p ps=0.93u pd=0.93u"}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l139 lab=vddsw}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l140 lab=ptat_f}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l141 lab=nbias}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l142 lab=vddsw}
T {10 % PTAT} 2630 1452 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1400 0 0 {name=MRC l=0.7u w=1.47u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.4263p ad=0.4263p ps=3.52u pd=3.52u"}
C {devices/lab_pin.sym} 3020 1370 0 1 {name=l143 lab=vddsw}
C {devices/lab_pin.sym} 2980 1400 0 0 {name=l144 lab=ctat_f}
C {devices/lab_pin.sym} 3020 1430 0 1 {name=l145 lab=nbias}
C {devices/lab_pin.sym} 3020 1400 0 1 {name=l146 lab=vddsw}
T {90 % Vbe/R} 2930 1452 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1680 0 0 {name=MRN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {devices/lab_pin.sym} 2720 1650 0 1 {name=l147 lab=nbias}
C {devices/lab_pin.sym} 2680 1680 0 0 {name=l148 lab=nbias}
C {devices/lab_pin.sym} 2720 1710 0 1 {name=l149 lab=gnd}
C {devices/lab_pin.sym} 2720 1680 0 1 {name=l150 lab=gnd}
T {10 uA} 2630 1732 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1680 0 0 {name=MLS l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=0.58p ps=9.16u pd=4.58u"}
C {devices/lab_pin.sym} 3020 1650 0 1 {name=l151 lab=sbase}
C {devices/lab_pin.sym} 2980 1680 0 0 {name=l152 lab=nbias}
C {devices/lab_pin.sym} 3020 1710 0 1 {name=l153 lab=gnd}
C {devices/lab_pin.sym} 3020 1680 0 1 {name=l154 lab=gnd}
T {20 uA level shift} 2930 1732 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 3300 1400 0 0 {name=RLS w=0.5e-6 l=52.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 1370 0 1 {name=l155 lab=vcas}
C {devices/lab_pin.sym} 3300 1430 0 1 {name=l156 lab=sbase}
T {vcas = Vbe(QS) + 0.6 V} 3230 1452 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1400 0 0 {name=CLS model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1370 0 1 {name=l157 lab=vcas}
C {devices/lab_pin.sym} 3600 1430 0 1 {name=l158 lab=sbase}
T {QS base follows vcas} 3530 1452 0 0 0.16 0.16 {}
C {sg13g2_pr/npn13G2.sym} 3300 1680 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3320 1650 0 1 {name=l159 lab=vcas}
C {devices/lab_pin.sym} 3280 1680 0 0 {name=l160 lab=sbase}
C {devices/lab_pin.sym} 3320 1710 0 1 {name=l161 lab=gnd}
C {devices/lab_pin.sym} 3320 1680 0 1 {name=l162 lab=gnd}
T {shunt, Nx=2 for self-heating} 3230 1732 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1680 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3600 1650 0 1 {name=l163 lab=vcas}
C {devices/lab_pin.sym} 3600 1710 0 1 {name=l164 lab=gnd}
T {wire estimate} 3530 1732 0 0 0.16 0.16 {}
T {QS sinks what MIP gives beyond the load. The shunt has no loop,
so vcas settles as one RC with no ringing, and 0 to 40 uA of load
moves it by Ut ln of the QS current ratio, under 20 mV.
MBN lifts vcas to about vdd - 0.9 V on the en edge and is off
in steady state. MIP has L=0.35u: a long device on ptat_f slows
ivga and ibuf on the en edge.} 2330 1960 0 0 0.16 0.16 {}
T {Power-down clamps} -70 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2520 0 0 {name=MU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l166 lab=en}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l167 lab=ptat}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l168 lab=vdd}
T {to vdd} -70 2572 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2520 0 0 {name=MU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 320 2490 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l171 lab=ptat_f}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2520 0 0 {name=MU3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 620 2490 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 580 2520 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} 620 2550 0 1 {name=l175 lab=ctat}
C {devices/lab_pin.sym} 620 2520 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2520 0 0 {name=MU4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 920 2490 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 880 2520 0 0 {name=l178 lab=en}
C {devices/lab_pin.sym} 920 2550 0 1 {name=l179 lab=ctat_f}
C {devices/lab_pin.sym} 920 2520 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2520 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 2120 2490 0 1 {name=l181 lab=shift}
C {devices/lab_pin.sym} 2080 2520 0 0 {name=l182 lab=en_n}
C {devices/lab_pin.sym} 2120 2550 0 1 {name=l183 lab=gnd}
C {devices/lab_pin.sym} 2120 2520 0 1 {name=l184 lab=gnd}
T {to gnd} 2030 2572 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2520 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {devices/lab_pin.sym} 2420 2490 0 1 {name=l185 lab=nbias}
C {devices/lab_pin.sym} 2380 2520 0 0 {name=l186 lab=en_n}
C {devices/lab_pin.sym} 2420 2550 0 1 {name=l187 lab=gnd}
C {devices/lab_pin.sym} 2420 2520 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2520 0 0 {name=MD3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 2720 2490 0 1 {name=l189 lab=sense}
C {devices/lab_pin.sym} 2680 2520 0 0 {name=l190 lab=en_n}
C {devices/lab_pin.sym} 2720 2550 0 1 {name=l191 lab=gnd}
C {devices/lab_pin.sym} 2720 2520 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2520 0 0 {name=MD4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {devices/lab_pin.sym} 3020 2490 0 1 {name=l193 lab=kick}
C {devices/lab_pin.sym} 2980 2520 0 0 {name=l194 lab=en_n}
C {devices/lab_pin.sym} 3020 2550 0 1 {name=l195 lab=gnd}
C {devices/lab_pin.sym} 3020 2520 0 1 {name=l196 lab=gnd}
T {weak: the kick wins} 2930 2572 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 2520 0 0 {name=MD5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {devices/lab_pin.sym} 3320 2490 0 1 {name=l197 lab=ivga}
C {devices/lab_pin.sym} 3280 2520 0 0 {name=l198 lab=en_n}
C {devices/lab_pin.sym} 3320 2550 0 1 {name=l199 lab=gnd}
C {devices/lab_pin.sym} 3320 2520 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2520 0 0 {name=MD6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {devices/lab_pin.sym} 3620 2490 0 1 {name=l201 lab=ibuf}
C {devices/lab_pin.sym} 3580 2520 0 0 {name=l202 lab=en_n}
C {devices/lab_pin.sym} 3620 2550 0 1 {name=l203 lab=gnd}
C {devices/lab_pin.sym} 3620 2520 0 1 {name=l204 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 2520 0 0 {name=MD7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {devices/lab_pin.sym} 3920 2490 0 1 {name=l205 lab=vcas}
C {devices/lab_pin.sym} 3880 2520 0 0 {name=l206 lab=en_n}
C {devices/lab_pin.sym} 3920 2550 0 1 {name=l207 lab=gnd}
C {devices/lab_pin.sym} 3920 2520 0 1 {name=l208 lab=gnd}
