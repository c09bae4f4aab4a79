v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable and supply switch} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MENP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.145p ad=0.145p ps=1.58u pd=1.58u"}
T {weak: en_n rises
after the header opens} 40 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 400 0 0 {name=MENN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=1.16p ps=8.58u pd=8.58u"}
T {fast release
of the clamps} 140 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 0 0 {name=MGP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.35p ad=2.9p ps=31.74u pd=21.16u"}
T {opens the
header in 0.2 ns} 240 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 400 0 0 {name=MGN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/rppd.sym} 580 400 0 0 {name=RHG w=0.5e-6 l=30e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {vddsw ramps
in 3 ns} 540 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MGF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
T {header fully on
once the core runs} 740 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MHDR l=0.45u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=46.4p ad=43.5p ps=329.3u pd=308.7u"}
T {0.5 mA at
17 mV drop} 440 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 400 0 0 {name=MDS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=1.45p ps=21.16u pd=10.58u"}
T {vddsw to gnd
while en is low} 940 442 0 0 0.14 0.14 {}
N 100 30 100 220 {lab=en_n}
N 200 370 200 220 {lab=en_n}
N 960 400 940 400 {lab=en_n}
N 940 400 940 220 {lab=en_n}
N 100 220 940 220 {lab=en_n}
C {devices/lab_pin.sym} 100 220 0 0 {name=l1 lab=en_n}
N 60 0 40 0 {lab=en}
N 40 0 40 140 {lab=en}
N 160 400 140 400 {lab=en}
N 140 400 140 140 {lab=en}
N 260 0 240 0 {lab=en}
N 240 0 240 140 {lab=en}
N 360 400 340 400 {lab=en}
N 340 400 340 140 {lab=en}
N 40 140 340 140 {lab=en}
C {devices/ipin.sym} 40 140 0 0 {name=p2 lab=en}
N 100 -30 100 -100 {lab=vdd}
N 100 0 120 0 {lab=vdd}
N 120 0 120 -100 {lab=vdd}
N 300 -30 300 -100 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 320 0 320 -100 {lab=vdd}
N 500 -30 500 -100 {lab=vdd}
N 500 0 520 0 {lab=vdd}
N 520 0 520 -100 {lab=vdd}
N 100 -100 520 -100 {lab=vdd}
C {devices/iopin.sym} 100 -100 0 0 {name=p3 lab=vdd}
N 200 430 200 520 {lab=gnd}
N 200 400 220 400 {lab=gnd}
N 220 400 220 520 {lab=gnd}
N 400 430 400 520 {lab=gnd}
N 400 400 420 400 {lab=gnd}
N 420 400 420 520 {lab=gnd}
N 800 430 800 520 {lab=gnd}
N 800 400 820 400 {lab=gnd}
N 820 400 820 520 {lab=gnd}
N 1000 430 1000 520 {lab=gnd}
N 1000 400 1020 400 {lab=gnd}
N 1020 400 1020 520 {lab=gnd}
N 200 520 1020 520 {lab=gnd}
C {devices/iopin.sym} 200 520 0 0 {name=p4 lab=gnd}
N 300 30 300 160 {lab=hgate}
N 580 370 580 160 {lab=hgate}
N 800 370 800 160 {lab=hgate}
N 460 0 440 0 {lab=hgate}
N 440 0 440 160 {lab=hgate}
N 300 160 800 160 {lab=hgate}
C {devices/lab_pin.sym} 300 160 0 0 {name=l5 lab=hgate}
N 400 370 400 180 {lab=hgate_n}
N 580 430 580 540 {lab=hgate_n}
N 1120 180 1120 540 {lab=hgate_n}
N 400 180 1120 180 {lab=hgate_n}
N 580 540 1120 540 {lab=hgate_n}
C {devices/lab_pin.sym} 400 180 0 0 {name=l6 lab=hgate_n}
N 760 400 740 400 {lab=sense}
N 740 400 740 200 {lab=sense}
C {devices/lab_pin.sym} 740 200 0 0 {name=l7 lab=sense}
N 500 30 500 120 {lab=vddsw}
N 1000 370 1000 120 {lab=vddsw}
N 500 120 1000 120 {lab=vddsw}
C {devices/lab_pin.sym} 500 120 0 0 {name=l8 lab=vddsw}
T {Start-up} 1460 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 0 0 0 {name=MSP l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
T {0.1 uA pull-up} 1500 42 0 0 0.14 0.14 {}
C {sg13g2_pr/cap_cmim.sym} 1740 0 0 0 {name=CSU model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {kick on the
en edge} 1700 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 0 0 0 {name=MSM l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.48p ad=2.32p ps=25.74u pd=17.16u"}
T {senses the core,
wide for ss -40 C} 1900 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 400 0 0 {name=MSN l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 400 0 0 {name=MSD l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.87p ad=0.87p ps=6.58u pd=6.58u"}
T {ends the kick} 2000 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 400 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
T {pulls the PTAT
line hard at ss} 2200 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 400 0 0 {name=MD3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 400 0 0 {name=MD4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
T {weak: the
kick wins} 2800 442 0 0 0.14 0.14 {}
N 1560 30 1560 160 {lab=kick}
N 1740 30 1740 160 {lab=kick}
N 2060 370 2060 160 {lab=kick}
N 2220 400 2200 400 {lab=kick}
N 2200 400 2200 160 {lab=kick}
N 2860 370 2860 160 {lab=kick}
N 1560 160 2860 160 {lab=kick}
C {devices/lab_pin.sym} 1560 160 0 0 {name=l9 lab=kick}
N 1520 0 1500 0 {lab=hgate}
N 1500 0 1500 140 {lab=hgate}
C {devices/lab_pin.sym} 1500 140 0 0 {name=l10 lab=hgate}
N 1560 -30 1560 -120 {lab=vddsw}
N 1960 -30 1960 -120 {lab=vddsw}
N 1960 0 1980 0 {lab=vddsw}
N 1980 0 1980 -120 {lab=vddsw}
N 1560 -120 1980 -120 {lab=vddsw}
C {devices/lab_pin.sym} 1560 -120 0 0 {name=l11 lab=vddsw}
N 1560 0 1580 0 {lab=vdd}
N 1580 0 1580 240 {lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l12 lab=vdd}
N 1740 -30 1740 -100 {lab=en}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l13 lab=en}
N 1960 30 1960 220 {lab=sense}
N 1860 370 1860 220 {lab=sense}
N 1820 400 1800 400 {lab=sense}
N 1800 400 1800 220 {lab=sense}
N 2020 400 2000 400 {lab=sense}
N 2000 400 2000 220 {lab=sense}
N 2660 370 2660 220 {lab=sense}
N 1800 220 2660 220 {lab=sense}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l14 lab=sense}
N 1920 0 1900 0 {lab=ptat}
N 1900 0 1900 200 {lab=ptat}
N 2260 370 2260 200 {lab=ptat}
N 1900 200 2260 200 {lab=ptat}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l15 lab=ptat}
N 1860 430 1860 520 {lab=gnd}
N 1860 400 1880 400 {lab=gnd}
N 1880 400 1880 520 {lab=gnd}
N 2060 430 2060 520 {lab=gnd}
N 2060 400 2080 400 {lab=gnd}
N 2080 400 2080 520 {lab=gnd}
N 2260 430 2260 520 {lab=gnd}
N 2260 400 2280 400 {lab=gnd}
N 2280 400 2280 520 {lab=gnd}
N 2660 430 2660 520 {lab=gnd}
N 2660 400 2680 400 {lab=gnd}
N 2680 400 2680 520 {lab=gnd}
N 2860 430 2860 520 {lab=gnd}
N 2860 400 2880 400 {lab=gnd}
N 2880 400 2880 520 {lab=gnd}
N 1640 520 2880 520 {lab=gnd}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l17 lab=gnd}
N 2620 400 2600 400 {lab=en_n}
N 2600 400 2600 260 {lab=en_n}
N 2820 400 2800 400 {lab=en_n}
N 2800 400 2800 260 {lab=en_n}
N 2600 260 2800 260 {lab=en_n}
C {devices/lab_pin.sym} 2600 260 0 0 {name=l19 lab=en_n}
T {PTAT core} 3320 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MPS l=0.7u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.5075p ad=0.5075p ps=4.08u pd=4.08u"}
T {shift leg} 3360 42 0 0 0.14 0.14 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CSH model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
T {lifts shift
with vddsw} 3560 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MPA l=0.7u w=10.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.03p ad=1.522p ps=16.32u pd=12.24u"}
T {60 uA core
for a fast wake} 3760 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MPB l=0.7u w=10.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.03p ad=1.522p ps=16.32u pd=12.24u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MNA l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.22p ad=3.48p ps=37.74u pd=25.16u"}
T {wide: shift
under 1.25 V} 3460 442 0 0 0.14 0.14 {}
C {sg13g2_pr/npn13G2.sym} 3700 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {Vbe for MNA} 3660 442 0 0 0.14 0.14 {}
C {sg13g2_pr/rppd.sym} 3900 400 0 0 {name=RPA w=3e-6 l=35e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {MPA Vds
under 1.05 V} 3860 442 0 0 0.14 0.14 {}
C {sg13g2_pr/npn13G2.sym} 4100 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
T {1 unit} 4060 442 0 0 0.14 0.14 {}
C {sg13g2_pr/npn13G2.sym} 4300 400 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=3}
T {8 separate
units} 4260 442 0 0 0.14 0.14 {}
C {sg13g2_pr/npn13G2.sym} 4500 400 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 4700 400 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 4900 400 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 5100 400 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 5300 400 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 5500 400 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 5700 400 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 5900 400 0 0 {name=R1 w=3e-6 l=10e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {dVbe/R1} 5860 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 400 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
T {core held
at gnd} 6060 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 400 0 0 {name=MD10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 400 0 0 {name=MD8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 400 0 0 {name=MD9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 400 0 0 {name=MD11 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
T {weak: MPB
clamps Vgs} 6860 442 0 0 0.14 0.14 {}
N 3420 30 3420 160 {lab=shift}
N 3600 30 3600 160 {lab=shift}
N 3520 370 3520 160 {lab=shift}
N 3480 400 3460 400 {lab=shift}
N 3460 400 3460 160 {lab=shift}
N 6120 370 6120 160 {lab=shift}
N 3420 160 6120 160 {lab=shift}
C {devices/lab_pin.sym} 3420 160 0 0 {name=l20 lab=shift}
N 3380 0 3360 0 {lab=ptat}
N 3360 0 3360 140 {lab=ptat}
N 3780 0 3760 0 {lab=ptat}
N 3760 0 3760 140 {lab=ptat}
N 4020 30 4020 140 {lab=ptat}
N 3980 0 3960 0 {lab=ptat}
N 3960 0 3960 140 {lab=ptat}
N 4320 370 4320 140 {lab=ptat}
N 4520 370 4520 140 {lab=ptat}
N 4720 370 4720 140 {lab=ptat}
N 4920 370 4920 140 {lab=ptat}
N 5120 370 5120 140 {lab=ptat}
N 5320 370 5320 140 {lab=ptat}
N 5520 370 5520 140 {lab=ptat}
N 5720 370 5720 140 {lab=ptat}
N 6920 370 6920 140 {lab=ptat}
N 3360 140 6920 140 {lab=ptat}
C {devices/lab_pin.sym} 3360 140 0 0 {name=l21 lab=ptat}
N 3420 -30 3420 -100 {lab=vddsw}
N 3420 0 3440 0 {lab=vddsw}
N 3440 0 3440 -100 {lab=vddsw}
N 3600 -30 3600 -100 {lab=vddsw}
N 3820 -30 3820 -100 {lab=vddsw}
N 3820 0 3840 0 {lab=vddsw}
N 3840 0 3840 -100 {lab=vddsw}
N 4020 -30 4020 -100 {lab=vddsw}
N 4020 0 4040 0 {lab=vddsw}
N 4040 0 4040 -100 {lab=vddsw}
N 3420 -100 4040 -100 {lab=vddsw}
C {devices/lab_pin.sym} 3420 -100 0 0 {name=l22 lab=vddsw}
N 3820 30 3820 200 {lab=vbe_a}
N 3900 370 3900 200 {lab=vbe_a}
N 3820 200 3900 200 {lab=vbe_a}
C {devices/lab_pin.sym} 3820 200 0 0 {name=l23 lab=vbe_a}
N 3520 430 3520 540 {lab=vbes}
N 3720 370 3720 220 {lab=vbes}
N 3680 400 3660 400 {lab=vbes}
N 3660 400 3660 220 {lab=vbes}
N 6320 370 6320 220 {lab=vbes}
N 7040 220 7040 540 {lab=vbes}
N 3660 220 7040 220 {lab=vbes}
N 3520 540 7040 540 {lab=vbes}
C {devices/lab_pin.sym} 3660 220 0 0 {name=l24 lab=vbes}
N 3520 400 3540 400 {lab=gnd}
N 3540 400 3540 520 {lab=gnd}
N 3720 430 3720 520 {lab=gnd}
N 3720 400 3740 400 {lab=gnd}
N 3740 400 3740 520 {lab=gnd}
N 4120 430 4120 520 {lab=gnd}
N 4120 400 4140 400 {lab=gnd}
N 4140 400 4140 520 {lab=gnd}
N 4320 400 4340 400 {lab=gnd}
N 4340 400 4340 520 {lab=gnd}
N 4520 400 4540 400 {lab=gnd}
N 4540 400 4540 520 {lab=gnd}
N 4720 400 4740 400 {lab=gnd}
N 4740 400 4740 520 {lab=gnd}
N 4920 400 4940 400 {lab=gnd}
N 4940 400 4940 520 {lab=gnd}
N 5120 400 5140 400 {lab=gnd}
N 5140 400 5140 520 {lab=gnd}
N 5320 400 5340 400 {lab=gnd}
N 5340 400 5340 520 {lab=gnd}
N 5520 400 5540 400 {lab=gnd}
N 5540 400 5540 520 {lab=gnd}
N 5720 400 5740 400 {lab=gnd}
N 5740 400 5740 520 {lab=gnd}
N 5900 430 5900 520 {lab=gnd}
N 6120 430 6120 520 {lab=gnd}
N 6120 400 6140 400 {lab=gnd}
N 6140 400 6140 520 {lab=gnd}
N 6320 430 6320 520 {lab=gnd}
N 6320 400 6340 400 {lab=gnd}
N 6340 400 6340 520 {lab=gnd}
N 6520 430 6520 520 {lab=gnd}
N 6520 400 6540 400 {lab=gnd}
N 6540 400 6540 520 {lab=gnd}
N 6720 430 6720 520 {lab=gnd}
N 6720 400 6740 400 {lab=gnd}
N 6740 400 6740 520 {lab=gnd}
N 6920 430 6920 520 {lab=gnd}
N 6920 400 6940 400 {lab=gnd}
N 6940 400 6940 520 {lab=gnd}
N 3540 520 6940 520 {lab=gnd}
C {devices/lab_pin.sym} 3540 520 0 0 {name=l25 lab=gnd}
N 3900 430 3900 560 {lab=vbe}
N 4120 370 4120 180 {lab=vbe}
N 4080 400 4060 400 {lab=vbe}
N 4060 400 4060 180 {lab=vbe}
N 4280 400 4260 400 {lab=vbe}
N 4260 400 4260 180 {lab=vbe}
N 4480 400 4460 400 {lab=vbe}
N 4460 400 4460 180 {lab=vbe}
N 4680 400 4660 400 {lab=vbe}
N 4660 400 4660 180 {lab=vbe}
N 4880 400 4860 400 {lab=vbe}
N 4860 400 4860 180 {lab=vbe}
N 5080 400 5060 400 {lab=vbe}
N 5060 400 5060 180 {lab=vbe}
N 5280 400 5260 400 {lab=vbe}
N 5260 400 5260 180 {lab=vbe}
N 5480 400 5460 400 {lab=vbe}
N 5460 400 5460 180 {lab=vbe}
N 5680 400 5660 400 {lab=vbe}
N 5660 400 5660 180 {lab=vbe}
N 6520 370 6520 180 {lab=vbe}
N 7050 180 7050 560 {lab=vbe}
N 4060 180 7050 180 {lab=vbe}
N 3900 560 7050 560 {lab=vbe}
C {devices/lab_pin.sym} 4060 180 0 0 {name=l26 lab=vbe}
N 4320 430 4320 580 {lab=emit}
N 4520 430 4520 580 {lab=emit}
N 4720 430 4720 580 {lab=emit}
N 4920 430 4920 580 {lab=emit}
N 5120 430 5120 580 {lab=emit}
N 5320 430 5320 580 {lab=emit}
N 5520 430 5520 580 {lab=emit}
N 5720 430 5720 580 {lab=emit}
N 5900 370 5900 120 {lab=emit}
N 6720 370 6720 120 {lab=emit}
N 7060 120 7060 580 {lab=emit}
N 5900 120 7060 120 {lab=emit}
N 4320 580 7060 580 {lab=emit}
C {devices/lab_pin.sym} 5900 120 0 0 {name=l27 lab=emit}
N 6080 400 6060 400 {lab=en_n}
N 6060 400 6060 240 {lab=en_n}
N 6280 400 6260 400 {lab=en_n}
N 6260 400 6260 240 {lab=en_n}
N 6480 400 6460 400 {lab=en_n}
N 6460 400 6460 240 {lab=en_n}
N 6680 400 6660 400 {lab=en_n}
N 6660 400 6660 240 {lab=en_n}
N 6880 400 6860 400 {lab=en_n}
N 6860 400 6860 240 {lab=en_n}
N 6060 240 6860 240 {lab=en_n}
C {devices/lab_pin.sym} 6060 240 0 0 {name=l28 lab=en_n}
T {Vbe/R branch} 7380 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7460 0 0 0 {name=MPC l=0.7u w=4.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.421p ad=0.7105p ps=10.96u pd=5.48u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 7540 400 0 0 {name=MNK l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.35p ad=2.9p ps=31.74u pd=21.16u"}
T {holds the MNB drain
under vddsw - Vt} 7520 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7760 400 0 0 {name=MNB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.16p ad=0.58p ps=9.16u pd=4.58u"}
T {vber = Vbe - 0.2 V} 7720 442 0 0 0.14 0.14 {}
C {sg13g2_pr/rppd.sym} 7960 400 0 0 {name=R3 w=1e-6 l=71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {30 uA} 7920 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8160 400 0 0 {name=MD13 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
N 7480 30 7480 120 {lab=ctat}
N 7440 0 7420 0 {lab=ctat}
N 7420 0 7420 120 {lab=ctat}
N 7560 370 7560 120 {lab=ctat}
N 8180 370 8180 120 {lab=ctat}
N 7420 120 8180 120 {lab=ctat}
C {devices/lab_pin.sym} 7420 120 0 0 {name=l29 lab=ctat}
N 7480 -30 7480 -100 {lab=vddsw}
N 7480 0 7500 0 {lab=vddsw}
N 7500 0 7500 -100 {lab=vddsw}
N 7480 -100 7500 -100 {lab=vddsw}
C {devices/lab_pin.sym} 7480 -100 0 0 {name=l30 lab=vddsw}
N 7520 400 7500 400 {lab=vddsw}
N 7500 400 7500 280 {lab=vddsw}
C {devices/lab_pin.sym} 7500 280 0 0 {name=l54 lab=vddsw}
N 7560 400 7580 400 {lab=gnd}
N 7580 400 7580 460 {lab=gnd}
C {devices/lab_pin.sym} 7580 460 0 1 {name=l55 lab=gnd}
N 7560 430 7560 540 {lab=ctat_b}
N 7780 370 7780 140 {lab=ctat_b}
N 8300 140 8300 540 {lab=ctat_b}
N 7780 140 8300 140 {lab=ctat_b}
N 7560 540 8300 540 {lab=ctat_b}
C {devices/lab_pin.sym} 7780 140 0 0 {name=l31 lab=ctat_b}
N 7740 400 7720 400 {lab=shift}
N 7720 400 7720 160 {lab=shift}
C {devices/lab_pin.sym} 7720 160 0 0 {name=l32 lab=shift}
N 7780 430 7780 560 {lab=vber}
N 7960 370 7960 180 {lab=vber}
N 8310 180 8310 560 {lab=vber}
N 7960 180 8310 180 {lab=vber}
N 7780 560 8310 560 {lab=vber}
C {devices/lab_pin.sym} 7960 180 0 0 {name=l33 lab=vber}
N 7780 400 7800 400 {lab=gnd}
N 7800 400 7800 520 {lab=gnd}
N 7960 430 7960 520 {lab=gnd}
N 8180 430 8180 520 {lab=gnd}
N 8180 400 8200 400 {lab=gnd}
N 8200 400 8200 520 {lab=gnd}
N 7800 520 8200 520 {lab=gnd}
C {devices/lab_pin.sym} 7800 520 0 0 {name=l34 lab=gnd}
N 8140 400 8120 400 {lab=en_n}
N 8120 400 8120 200 {lab=en_n}
C {devices/lab_pin.sym} 8120 200 0 0 {name=l35 lab=en_n}
T {Line filters and output mirrors} 8640 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 8720 0 0 0 {name=CFB model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {lines follow
vddsw} 8680 42 0 0 0.14 0.14 {}
C {sg13g2_pr/rppd.sym} 8820 400 0 0 {name=RFB w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 8920 0 0 0 {name=CFC model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 9020 400 0 0 {name=RFC w=1e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 9120 0 0 0 {name=MVP l=0.7u w=12.38u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.6927p ad=1.7951p ps=20.31u pd=13.54u"}
T {PTAT share,
3 % wide for the
cascode's Vds} 9080 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9320 0 0 0 {name=MVC l=0.7u w=18.25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.1755p ad=3.1755p ps=23.64u pd=23.64u"}
T {Vbe/R share} 9280 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9520 0 0 0 {name=MBP l=0.7u w=14.02u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.0494p ad=2.0329p ps=22.77u pd=15.18u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 9720 0 0 0 {name=MBC l=0.7u w=20.73u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.0078p ad=3.0059p ps=29.96u pd=22.47u"}
C {sg13g2_pr/cap_cpara.sym} 9220 400 0 0 {name=CWV model=cparasitic C=20f spiceprefix=X}
T {wire estimate} 9180 442 0 0 0.14 0.14 {}
C {sg13g2_pr/cap_cpara.sym} 9420 400 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 9620 400 0 0 {name=MD12 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 9820 400 0 0 {name=MD14 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.087p ad=0.087p ps=1.18u pd=1.18u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 10020 400 0 0 {name=MD5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
T {outputs
at gnd} 9980 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10220 400 0 0 {name=MD6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
N 8720 -30 8720 -100 {lab=vddsw}
N 8920 -30 8920 -100 {lab=vddsw}
N 9140 -30 9140 -100 {lab=vddsw}
N 9140 0 9160 0 {lab=vddsw}
N 9160 0 9160 -100 {lab=vddsw}
N 9340 -30 9340 -100 {lab=vddsw}
N 9340 0 9360 0 {lab=vddsw}
N 9360 0 9360 -100 {lab=vddsw}
N 9540 -30 9540 -100 {lab=vddsw}
N 9540 0 9560 0 {lab=vddsw}
N 9560 0 9560 -100 {lab=vddsw}
N 9740 -30 9740 -100 {lab=vddsw}
N 9740 0 9760 0 {lab=vddsw}
N 9760 0 9760 -100 {lab=vddsw}
N 8720 -100 9760 -100 {lab=vddsw}
C {devices/lab_pin.sym} 8720 -100 0 0 {name=l36 lab=vddsw}
N 8720 30 8720 220 {lab=ptat_f}
N 8820 430 8820 540 {lab=ptat_f}
N 9100 0 9080 0 {lab=ptat_f}
N 9080 0 9080 220 {lab=ptat_f}
N 9500 0 9480 0 {lab=ptat_f}
N 9480 0 9480 220 {lab=ptat_f}
N 9640 370 9640 220 {lab=ptat_f}
N 10360 220 10360 540 {lab=ptat_f}
N 8720 220 10360 220 {lab=ptat_f}
N 8820 540 10360 540 {lab=ptat_f}
C {devices/lab_pin.sym} 8720 220 0 0 {name=l37 lab=ptat_f}
N 8820 370 8820 200 {lab=ptat}
C {devices/lab_pin.sym} 8820 200 0 0 {name=l38 lab=ptat}
N 8920 30 8920 140 {lab=ctat_f}
N 9020 430 9020 560 {lab=ctat_f}
N 9300 0 9280 0 {lab=ctat_f}
N 9280 0 9280 140 {lab=ctat_f}
N 9700 0 9680 0 {lab=ctat_f}
N 9680 0 9680 140 {lab=ctat_f}
N 9840 370 9840 140 {lab=ctat_f}
N 10370 140 10370 560 {lab=ctat_f}
N 8920 140 10370 140 {lab=ctat_f}
N 9020 560 10370 560 {lab=ctat_f}
C {devices/lab_pin.sym} 8920 140 0 0 {name=l39 lab=ctat_f}
N 9020 370 9020 120 {lab=ctat}
C {devices/lab_pin.sym} 9020 120 0 0 {name=l40 lab=ctat}
N 9140 30 9140 80 {lab=dv}
C {devices/lab_pin.sym} 9140 80 0 1 {name=l56 lab=dv}
N 9340 30 9340 80 {lab=dv}
C {devices/lab_pin.sym} 9340 80 0 1 {name=l57 lab=dv}
N 9220 370 9220 180 {lab=ivga}
N 10040 370 10040 180 {lab=ivga}
N 9140 180 10040 180 {lab=ivga}
C {devices/opin.sym} 9140 180 0 0 {name=p41 lab=ivga}
N 9540 30 9540 80 {lab=db}
C {devices/lab_pin.sym} 9540 80 0 1 {name=l58 lab=db}
N 9740 30 9740 80 {lab=db}
C {devices/lab_pin.sym} 9740 80 0 1 {name=l59 lab=db}
N 9420 370 9420 160 {lab=ibuf}
N 10240 370 10240 160 {lab=ibuf}
N 9420 160 10240 160 {lab=ibuf}
C {devices/opin.sym} 9420 160 0 0 {name=p42 lab=ibuf}
N 9220 430 9220 520 {lab=gnd}
N 9420 430 9420 520 {lab=gnd}
N 9640 430 9640 520 {lab=gnd}
N 9640 400 9660 400 {lab=gnd}
N 9660 400 9660 520 {lab=gnd}
N 9840 430 9840 520 {lab=gnd}
N 9840 400 9860 400 {lab=gnd}
N 9860 400 9860 520 {lab=gnd}
N 10040 430 10040 520 {lab=gnd}
N 10040 400 10060 400 {lab=gnd}
N 10060 400 10060 520 {lab=gnd}
N 10240 430 10240 520 {lab=gnd}
N 10240 400 10260 400 {lab=gnd}
N 10260 400 10260 520 {lab=gnd}
N 9220 520 10260 520 {lab=gnd}
C {devices/lab_pin.sym} 9220 520 0 0 {name=l43 lab=gnd}
N 9600 400 9580 400 {lab=en_n}
N 9580 400 9580 240 {lab=en_n}
N 9800 400 9780 400 {lab=en_n}
N 9780 400 9780 240 {lab=en_n}
N 10000 400 9980 400 {lab=en_n}
N 9980 400 9980 240 {lab=en_n}
N 10200 400 10180 400 {lab=en_n}
N 10180 400 10180 240 {lab=en_n}
N 9580 240 10180 240 {lab=en_n}
C {devices/lab_pin.sym} 9580 240 0 0 {name=l44 lab=en_n}
T {Cascode base shunt} 10700 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10780 0 0 0 {name=MIP l=0.35u w=26.26u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.569p ad=3.808p ps=34.99u pd=29.16u"}
T {PTAT source, wide
to slew the load} 10740 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10880 400 0 0 {name=MBN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=4.35p ad=2.9p ps=31.74u pd=21.16u"}
T {fast charge} 10840 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10980 0 0 0 {name=MRP l=0.7u w=0.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.1566p ad=0.1566p ps=1.66u pd=1.66u"}
T {10 % PTAT} 10940 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11180 0 0 0 {name=MRC l=0.7u w=4.55u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.3195p ad=0.65975p ps=10.26u pd=5.13u"}
T {90 % Vbe/R} 11140 42 0 0 0.14 0.14 {}
C {sg13g2_pr/cap_cmim.sym} 11380 0 0 0 {name=CNR model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {lifts nbias
with vddsw} 11340 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11080 400 0 0 {name=MRN l=3.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.435p ad=0.435p ps=3.58u pd=3.58u"}
T {long: MRP, MRC
Vds under 1.25 V} 11040 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11280 400 0 0 {name=MLS l=3.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
T {level shift} 11240 442 0 0 0.14 0.14 {}
C {sg13g2_pr/rppd.sym} 11580 0 0 0 {name=RLS w=1e-6 l=52.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {vcas = Vbe
+ 0.6 V} 11540 42 0 0 0.14 0.14 {}
C {sg13g2_pr/cap_cmim.sym} 11780 0 0 0 {name=CLS model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 11480 400 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=2}
T {shunt, Nx=2
for self-heating} 11440 442 0 0 0.14 0.14 {}
C {sg13g2_pr/cap_cpara.sym} 11680 400 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
T {wire estimate} 11640 442 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11880 400 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.29p ad=0.29p ps=2.58u pd=2.58u"}
C {sg13g2_pr/sg13_hv_nmos.sym} 12080 400 0 0 {name=MD7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=0.58p ad=0.58p ps=4.58u pd=4.58u"}
N 10800 30 10800 240 {lab=vcas}
N 10900 430 10900 540 {lab=vcas}
N 11580 -30 11580 -100 {lab=vcas}
N 11780 -30 11780 -100 {lab=vcas}
N 11500 370 11500 240 {lab=vcas}
N 11680 370 11680 240 {lab=vcas}
N 12100 370 12100 240 {lab=vcas}
N 12220 -100 12220 540 {lab=vcas}
N 11580 -100 12220 -100 {lab=vcas}
N 10800 240 12220 240 {lab=vcas}
N 10900 540 12220 540 {lab=vcas}
C {devices/opin.sym} 11580 -100 0 0 {name=p45 lab=vcas}
N 10760 0 10740 0 {lab=ptat_f}
N 10740 0 10740 200 {lab=ptat_f}
N 10960 0 10940 0 {lab=ptat_f}
N 10940 0 10940 200 {lab=ptat_f}
N 10740 200 10940 200 {lab=ptat_f}
C {devices/lab_pin.sym} 10740 200 0 0 {name=l46 lab=ptat_f}
N 10800 -30 10800 -120 {lab=vddsw}
N 10800 0 10820 0 {lab=vddsw}
N 10820 0 10820 120 {lab=vddsw}
N 10900 370 10900 120 {lab=vddsw}
N 11000 -30 11000 -120 {lab=vddsw}
N 11000 0 11020 0 {lab=vddsw}
N 11020 0 11020 120 {lab=vddsw}
N 11200 -30 11200 -120 {lab=vddsw}
N 11200 0 11220 0 {lab=vddsw}
N 11220 0 11220 120 {lab=vddsw}
N 11380 -30 11380 -120 {lab=vddsw}
N 12230 -120 12230 120 {lab=vddsw}
N 10800 -120 12230 -120 {lab=vddsw}
N 10820 120 12230 120 {lab=vddsw}
C {devices/lab_pin.sym} 10800 -120 0 0 {name=l47 lab=vddsw}
N 10860 400 10840 400 {lab=en}
N 10840 400 10840 160 {lab=en}
C {devices/lab_pin.sym} 10840 160 0 0 {name=l48 lab=en}
N 10900 400 10920 400 {lab=gnd}
N 10920 400 10920 520 {lab=gnd}
N 11100 430 11100 520 {lab=gnd}
N 11100 400 11120 400 {lab=gnd}
N 11120 400 11120 520 {lab=gnd}
N 11300 430 11300 520 {lab=gnd}
N 11300 400 11320 400 {lab=gnd}
N 11320 400 11320 520 {lab=gnd}
N 11500 430 11500 520 {lab=gnd}
N 11500 400 11520 400 {lab=gnd}
N 11520 400 11520 520 {lab=gnd}
N 11680 430 11680 520 {lab=gnd}
N 11900 430 11900 520 {lab=gnd}
N 11900 400 11920 400 {lab=gnd}
N 11920 400 11920 520 {lab=gnd}
N 12100 430 12100 520 {lab=gnd}
N 12100 400 12120 400 {lab=gnd}
N 12120 400 12120 520 {lab=gnd}
N 10920 520 12120 520 {lab=gnd}
C {devices/lab_pin.sym} 10920 520 0 0 {name=l49 lab=gnd}
N 11000 30 11000 80 {lab=dn}
C {devices/lab_pin.sym} 11000 80 0 1 {name=l60 lab=dn}
N 11200 30 11200 80 {lab=dn}
C {devices/lab_pin.sym} 11200 80 0 1 {name=l61 lab=dn}
N 11380 30 11380 180 {lab=nbias}
N 11100 370 11100 180 {lab=nbias}
N 11060 400 11040 400 {lab=nbias}
N 11040 400 11040 180 {lab=nbias}
N 11260 400 11240 400 {lab=nbias}
N 11240 400 11240 180 {lab=nbias}
N 11900 370 11900 180 {lab=nbias}
N 11000 180 11900 180 {lab=nbias}
C {devices/lab_pin.sym} 11000 180 0 0 {name=l50 lab=nbias}
N 11160 0 11140 0 {lab=ctat_f}
N 11140 0 11140 140 {lab=ctat_f}
C {devices/lab_pin.sym} 11140 140 0 0 {name=l51 lab=ctat_f}
N 11300 370 11300 220 {lab=sbase}
N 11580 30 11580 220 {lab=sbase}
N 11780 30 11780 220 {lab=sbase}
N 11460 400 11440 400 {lab=sbase}
N 11440 400 11440 220 {lab=sbase}
N 11300 220 11780 220 {lab=sbase}
C {devices/lab_pin.sym} 11300 220 0 0 {name=l52 lab=sbase}
N 11860 400 11840 400 {lab=en_n}
N 11840 400 11840 260 {lab=en_n}
N 12060 400 12040 400 {lab=en_n}
N 12040 400 12040 260 {lab=en_n}
N 11840 260 12040 260 {lab=en_n}
C {devices/lab_pin.sym} 11840 260 0 0 {name=l53 lab=en_n}
T {While en is low the header is open and every node sits at gnd,
so no thin-oxide device holds a voltage. On the falling edge MGP
opens the header before the weak MENP brings up the clamps. On the
rising edge MENN frees the clamps first and RHG delays the header,
so vddsw ramps in about 3 ns and the branches follow it.} 0 820 0 0 0.2 0.2 {}
T {The start-up devices are thick oxide, since kick reaches the
supply and sense sits far below vddsw. kick restarts a dead core
after a supply ramp.} 900 820 0 0 0.2 0.2 {}
T {MPA drains into vbe through RPA, and a separate leg (MPS, MNA, Q3)
makes the shift for MNB, so MPA keeps 0.6 V at 1.62 V and -40 C.} 1800 820 0 0 0.2 0.2 {}
T {The core (60 uA), the nbias mirror and MIP are sized for the wake
time. vcas comes within 100 uV of its final value about 40 ns after
en rises at ss, where a 20 uA core took over 60 ns.} 2700 820 0 0 0.2 0.2 {}
T {Cascodes} 12600 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 12680 0 0 0 {name=RNT w=0.5e-6 l=64e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {gn = 0.12 vddsw} 12640 42 0 0 0.14 0.14 {}
C {sg13g2_pr/rhigh.sym} 12680 400 0 0 {name=RNB w=0.5e-6 l=9e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 12860 0 0 0 {name=MRK l=0.45u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.9p ad=2.9p ps=21.16u pd=21.16u"}
T {nbias mirror} 12820 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13060 0 0 0 {name=MVK l=0.45u w=90u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=14.5p ad=13.05p ps=105.8u pd=95.22u"}
T {ivga, 2 uA/um} 13020 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13260 0 0 0 {name=MBK l=0.45u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=15.95p ad=14.5p ps=116.38u pd=105.8u"}
T {ibuf, 2 uA/um} 13220 42 0 0 0.14 0.14 {}
C {sg13g2_pr/rppd.sym} 13480 0 0 0 {name=RKT w=0.5e-6 l=100e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {sets the
mirror Vds} 13440 42 0 0 0.14 0.14 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13460 200 0 0 {name=MKD l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.45p ad=1.45p ps=10.58u pd=10.58u"}
T {cascode replica} 13500 242 0 0 0.14 0.14 {}
C {sg13g2_pr/rppd.sym} 13480 400 0 0 {name=RKB w=0.5e-6 l=40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 12680 -30 12680 -120 {lab=vddsw}
N 12680 -120 13500 -120 {lab=vddsw}
C {devices/lab_pin.sym} 12680 -120 0 0 {name=l62 lab=vddsw}
N 12880 0 12900 0 {lab=vddsw}
N 12900 0 12900 -120 {lab=vddsw}
N 13080 0 13100 0 {lab=vddsw}
N 13100 0 13100 -120 {lab=vddsw}
N 13280 0 13300 0 {lab=vddsw}
N 13300 0 13300 -120 {lab=vddsw}
N 13480 -30 13480 -120 {lab=vddsw}
N 13480 200 13500 200 {lab=vddsw}
N 13500 200 13500 -120 {lab=vddsw}
N 12680 30 12680 200 {lab=gn}
N 12680 200 12680 370 {lab=gn}
N 12840 0 12820 0 {lab=gn}
N 12820 0 12820 200 {lab=gn}
N 12680 200 12820 200 {lab=gn}
C {devices/lab_pin.sym} 12680 200 0 0 {name=l63 lab=gn}
N 12880 -30 12880 -80 {lab=dn}
C {devices/lab_pin.sym} 12880 -80 0 1 {name=l64 lab=dn}
N 12880 30 12880 100 {lab=nbias}
C {devices/lab_pin.sym} 12880 100 0 1 {name=l65 lab=nbias}
N 13080 -30 13080 -80 {lab=dv}
C {devices/lab_pin.sym} 13080 -80 0 1 {name=l66 lab=dv}
N 13080 30 13080 100 {lab=ivga}
C {devices/lab_pin.sym} 13080 100 0 1 {name=l67 lab=ivga}
N 13280 -30 13280 -80 {lab=db}
C {devices/lab_pin.sym} 13280 -80 0 1 {name=l68 lab=db}
N 13280 30 13280 100 {lab=ibuf}
C {devices/lab_pin.sym} 13280 100 0 1 {name=l69 lab=ibuf}
N 13480 30 13480 170 {lab=kref}
C {devices/lab_pin.sym} 13480 100 0 1 {name=l70 lab=kref}
N 13040 0 13020 0 {lab=gcas}
N 13020 0 13020 300 {lab=gcas}
N 13240 0 13220 0 {lab=gcas}
N 13220 0 13220 300 {lab=gcas}
N 13440 200 13420 200 {lab=gcas}
N 13420 200 13420 300 {lab=gcas}
N 13480 230 13480 370 {lab=gcas}
N 13020 300 13480 300 {lab=gcas}
C {devices/lab_pin.sym} 13020 300 0 0 {name=l71 lab=gcas}
N 12680 430 12680 520 {lab=gnd}
N 13480 430 13480 520 {lab=gnd}
N 12680 520 13480 520 {lab=gnd}
C {devices/lab_pin.sym} 12680 520 0 0 {name=l72 lab=gnd}
T {The output mirrors, MRP and MRC drive thick-oxide cascodes, so that
no thin-oxide drain sees vddsw while ivga, ibuf or nbias still sit low
after the en edge. gcas follows vddsw less a replica of the cascode's
Vsg and 0.35 to 0.7 V across RKT, which holds the mirror drains near
the core's diode voltage. gn stays above 0.2 V at 1.98 V, so the dn
floor keeps MRP and MRC under 1.32 V, and it has its own divider, because
the slow settling of gcas under the large cascode gates would pull nbias
and vcas with it. MNK lets MNB's drain follow ctat only up to vddsw less
a threshold.} 12600 820 0 0 0.2 0.2 {}
