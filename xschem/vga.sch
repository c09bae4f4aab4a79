v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=vgain}
C {devices/ipin.sym} -300 -125 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=gnd}
T {Replica and Q1 base feed} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R4 w=5.000e-07 l=1.340e-04 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l9 lab=rep_base}
T {cancels the Q1 base current drop and loss} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 lab=rep_base}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l12 lab=rep_emit}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l13 lab=gnd}
T {1:20 replica of Q1} 240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 60 0 0 {name=R5 w=1.000e-06 l=2.051e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l14 lab=rep_emit}
C {devices/lab_pin.sym} 220 90 0 1 {name=l15 lab=gnd}
T {20 x the Q1 DC emitter resistance} 260 100 0 0 0.15 0.15 {}
T {plus the Q4 to Q1 density step} 260 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R1 w=1.000e-06 l=8.899e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l16 lab=ibias}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l17 lab=feed}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C1 model=cap_cmim w=1.820e-05 l=1.820e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 30 0 1 {name=l18 lab=feed}
C {devices/lab_pin.sym} 400 90 0 1 {name=l19 lab=gnd}
T {base line tau 2.9 ns at slow} 440 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 560 -100 0 0 {name=R2 w=5.000e-07 l=3.620e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l20 lab=feed}
C {devices/lab_pin.sym} 560 -70 0 1 {name=l21 lab=base1}
T {Input load} 700 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R3 w=8.000e-06 l=5.88e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l22 lab=in}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l23 lab=gnd}
T {200 ohm: more signal at Q1, less weight on later noise} 740 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=C2 model=cap_cmim w=2.304e-05 l=2.304e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 30 0 1 {name=l24 lab=in}
C {devices/lab_pin.sym} 700 90 0 1 {name=l25 lab=base1}
T {RF core} 900 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 920 70 0 1 {name=l26 lab=casc}
C {devices/lab_pin.sym} 880 100 0 0 {name=l27 lab=base1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l28 lab=emit1a}
C {devices/lab_pin.sym} 920 100 0 1 {name=l29 lab=gnd}
T {2 x Nx=3: less input C, rb 19 ohm} 940 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 920 260 0 0 {name=R6 w=2.160e-05 l=5.201e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l30 lab=emit1a}
C {devices/lab_pin.sym} 920 290 0 1 {name=l31 lab=emit_dc}
C {sg13g2_pr/npn13G2.sym} 1100 100 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l32 lab=casc}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l33 lab=base1}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l34 lab=emit1b}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l35 lab=gnd}
C {sg13g2_pr/rppd.sym} 1120 260 0 0 {name=R7 w=2.160e-05 l=5.201e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l36 lab=emit1b}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l37 lab=emit_dc}
T {RF degeneration: +6 dB at vgain 0} 1160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 920 420 0 0 {name=R15 w=1.360e-05 l=5.287e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 390 0 1 {name=l38 lab=emit_dc}
C {devices/lab_pin.sym} 920 450 0 1 {name=l39 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1120 420 0 0 {name=C9 model=cap_cmim w=5.159e-05 l=5.159e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l40 lab=emit_dc}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l41 lab=gnd}
T {RF short below R6 and R7} 1160 460 0 0 0.15 0.15 {}
T {R15 adds the DC drop that holds Q1 to the replica across the density step.} 900 520 0 0 0.15 0.15 {}
T {C9 keeps it out of the gain, and 70 mV in all leaves Q1 its Vce at 85 C.} 900 540 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l42 lab=out}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l43 lab=base_cas}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l44 lab=casc}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l45 lab=gnd}
T {Nx=10: low re keeps the range at 85 C} 1040 -60 0 0 0.15 0.15 {}
T {and lifts casc for Q1} 1040 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l47 lab=base_steer}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l48 lab=casc}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l49 lab=gnd}
T {steering, matched to Q2} 1340 -60 0 0 0.15 0.15 {}
T {Matched base RC} 1500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R8 w=1.000e-06 l=1.327e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l50 lab=vcas}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l51 lab=base_cas}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=C3 model=cap_cmim w=1.927e-05 l=1.927e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l52 lab=base_cas}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l53 lab=gnd}
T {tau 3.7 ns at slow with 1 kohm at vcas} 1540 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 -100 0 0 {name=R9 w=1.000e-06 l=1.327e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l54 lab=vcas}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l55 lab=base_steer}
T {matched to R8, carries the offset current} 1740 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 60 0 0 {name=C4 model=cap_cmim w=1.927e-05 l=1.927e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l56 lab=base_steer}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l57 lab=gnd}
T {Wire load estimates} 1900 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l58 lab=in}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l59 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2020 -100 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l60 lab=base1}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l61 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2140 -100 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l62 lab=casc}
C {devices/lab_pin.sym} 2140 -70 0 1 {name=l63 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2260 -100 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2260 -130 0 1 {name=l64 lab=out}
C {devices/lab_pin.sym} 2260 -70 0 1 {name=l65 lab=gnd}
T {Estimates until extraction, 5 fF on the short base net} 1900 -200 0 0 0.15 0.15 {}
T {Gain control from replica current} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 20 870 0 1 {name=l66 lab=pgate}
C {devices/lab_pin.sym} -20 900 0 0 {name=l67 lab=ibias}
C {devices/lab_pin.sym} 20 930 0 1 {name=l68 lab=ctl_emit}
C {devices/lab_pin.sym} 20 900 0 1 {name=l69 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 1060 0 0 {name=R10 w=5.000e-07 l=5.566e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l70 lab=ctl_emit}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l71 lab=pair_ref}
C {sg13g2_pr/rppd.sym} 20 1220 0 0 {name=R16 w=5.000e-07 l=5.566e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l72 lab=pair_ref}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l73 lab=rep_emit}
T {R10 + R16 span the Q4 to Q5 delta Vbe:} 60 1260 0 0 0.15 0.15 {}
T {PTAT control current; the tap sets the pair reference} 60 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 220 770 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l75 lab=pgate}
C {devices/lab_pin.sym} 220 830 0 1 {name=l76 lab=pgate}
C {devices/lab_pin.sym} 220 800 0 1 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M2 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.64p ad=3.48p ps=34.32u pd=25.74u"}
C {devices/lab_pin.sym} 420 770 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l79 lab=pgate}
C {devices/lab_pin.sym} 420 830 0 1 {name=l80 lab=tail}
C {devices/lab_pin.sym} 420 800 0 1 {name=l81 lab=vdd}
T {pair tail} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M3 l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.32p ad=2.32p ps=17.16u pd=17.16u"}
C {devices/lab_pin.sym} 620 770 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l83 lab=pgate}
C {devices/lab_pin.sym} 620 830 0 1 {name=l84 lab=half_tail}
C {devices/lab_pin.sym} 620 800 0 1 {name=l85 lab=vdd}
T {half the tail} 640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 620 970 0 1 {name=l86 lab=half_tail}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l87 lab=half_tail}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l88 lab=gnd}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l89 lab=gnd}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R11 w=5.000e-07 l=1.184e-04 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 770 0 1 {name=l90 lab=vgain}
C {devices/lab_pin.sym} 800 830 0 1 {name=l91 lab=gain_div}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=R12 w=5.000e-07 l=4.838e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 930 0 1 {name=l92 lab=gain_div}
N 800 990 800 1030 {lab=div_foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1060 0 0 {name=Msw l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 760 1060 0 0 {name=l200 lab=en}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l201 lab=gnd}
N 800 1060 830 1060 {lab=gnd}
C {devices/lab_pin.sym} 830 1060 0 1 {name=l202 lab=gnd}
T {opens the divider with en low, so vgain draws no current} 840 1080 0 0 0.15 0.15 {}
T {vgain x 0.29 keeps the tail in saturation at 1.62 V} 840 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R13 w=1.300e-06 l=9.853e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l94 lab=tail}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l95 lab=src_gain}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R14 w=1.300e-06 l=9.853e-07 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l96 lab=tail}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l97 lab=src_ref}
T {250 ohm: Q3 nearly off at vgain 0} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=M5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.8p ad=4.35p ps=42.32u pd=31.74u"}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l98 lab=src_gain}
C {devices/lab_pin.sym} 980 960 0 0 {name=l99 lab=gain_div}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l100 lab=drn_gain}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l101 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=M6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.8p ad=4.35p ps=42.32u pd=31.74u"}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l102 lab=src_ref}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l103 lab=pair_ref}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l104 lab=drn_ref}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l105 lab=tail}
T {reference: replica emitter plus part of delta Vbe} 1240 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l106 lab=drn_gain}
C {devices/lab_pin.sym} 980 1160 0 0 {name=l107 lab=half_tail}
C {devices/lab_pin.sym} 1020 1190 0 1 {name=l108 lab=gnd}
C {devices/lab_pin.sym} 1020 1160 0 1 {name=l109 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l110 lab=drn_ref}
C {devices/lab_pin.sym} 1180 1160 0 0 {name=l111 lab=half_tail}
C {devices/lab_pin.sym} 1220 1190 0 1 {name=l112 lab=gnd}
C {devices/lab_pin.sym} 1220 1160 0 1 {name=l113 lab=gnd}
T {M7 and M8 take half the tail, so each pull below carries only the excess} 1000 1260 0 0 0.15 0.15 {}
T {and neither base is pulled down at the crossing.} 1000 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l114 lab=drn_gain}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l115 lab=drn_gain}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l116 lab=gnd}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l117 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l118 lab=drn_ref}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l119 lab=drn_ref}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l120 lab=gnd}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l121 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l122 lab=base_steer}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l123 lab=drn_gain}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l124 lab=gnd}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l125 lab=gnd}
T {pulls the steering base at low vgain} 1440 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l126 lab=sum_low}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l127 lab=drn_gain}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l128 lab=gnd}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l129 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l130 lab=base_cas}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l131 lab=drn_ref}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l132 lab=gnd}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l133 lab=gnd}
T {pulls the cascode base at high vgain} 1840 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l134 lab=sum_low}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l135 lab=drn_ref}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l136 lab=gnd}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l137 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l138 lab=pull_sum}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l139 lab=ibias}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l140 lab=sum_low}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l141 lab=gnd}
T {M15 opens with the replica. Without it M11 and M14 leak about 10 nA per um} 2100 1180 0 0 0.15 0.15 {}
T {of width into M16 at 85 C with the bias off, and M17 copies that to vcas.} 2100 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l143 lab=pull_sum}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l144 lab=pull_sum}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l147 lab=pull_sum}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l148 lab=vcas}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l149 lab=vdd}
T {returns the pulled current to vcas} 2040 1000 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l203 lab=div_foot}
