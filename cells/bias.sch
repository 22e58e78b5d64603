v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 -370 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -600 -340 0 0 {name=p2 lab=BT0}
C {devices/iopin.sym} -600 -310 0 0 {name=p3 lab=BT1}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=BT2}
C {devices/iopin.sym} -600 -250 0 0 {name=p5 lab=BT3}
C {devices/iopin.sym} -600 -220 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=192u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X ad=40.08p as=40.08p pd=219.3u ps=219.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=PG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 lab=PG}
C {devices/lab_pin.sym} 20 0 0 0 {name=l17 lab=VDD}
T {gm-setting device: HV PMOS like the OTA pair, L 1 um, 192 um for the pair's 2.6 nA/um at 0.5 uA; well at source} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP2 l=1u w=768u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X ad=149.5p as=149.5p pd=804.5u ps=804.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 lab=RS}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 20 200 0 0 {name=l23 lab=RS}
T {K = 4: 4 x MP1 (same fingers), well at its own source RS so no body effect} 60 180 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=216.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 0 430 0 0 {name=l27 lab=RS}
T {R sets Icore = n UT ln(K)/R: 110 kohm (l 216.5 um) for 0.505 uA with n 1.551 fitted at tt; rppd (TC1 170 ppm/K); body at VSS} 60 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN1 l=4u w=28u ng=28 m=1 model=sg13_hv_nmos spiceprefix=X ad=5.47p as=5.47p pd=39.94u ps=39.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 20 630 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 lab=NG}
C {devices/lab_pin.sym} 20 600 0 0 {name=l33 lab=VSS}
T {core sink, HV NMOS (drain dependence 1.01x over VDS 0.2..0.6 V; the LV NMOS gave 1.26x), 1 um fingers x 28, L 4 um: weak inversion, matched to MN2 and the output units} 60 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN2 l=4u w=28u ng=28 m=1 model=sg13_hv_nmos spiceprefix=X ad=5.47p as=5.47p pd=39.94u ps=39.94u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 770 0 0 {name=l36 lab=NG}
C {devices/lab_pin.sym} 20 830 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=NG}
C {devices/lab_pin.sym} 20 800 0 0 {name=l39 lab=VSS}
T {diode of the core mirror: 28 fingers = 14 trim units, so M = 27.7/14 = 1.979} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MO0 l=4u w=41u ng=41 m=1 model=sg13_hv_nmos spiceprefix=X ad=7.94p as=7.94p pd=57.88u ps=57.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l42 lab=D0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l44 lab=NG}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l45 lab=VSS}
T {fixed part, HV NMOS like MN2, 20.5 units = 41 fingers of 1/4 um (unit = 2 fingers)} 1460 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MS0 l=1u w=41u ng=41 m=1 model=sg13_hv_nmos spiceprefix=X ad=7.94p as=7.94p pd=57.88u ps=57.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l48 lab=IB}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l49 lab=D0}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l51 lab=VSS}
T {always-on HV NMOS switch, fingers as its branch: same cascode voltage as the bit switches} 1460 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MO1 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.53p as=0.53p pd=4.06u ps=4.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l54 lab=D1}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l56 lab=NG}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l57 lab=VSS}
T {bit 0: 1 unit(s) = 2 fingers of 1 um} 1460 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MS1 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.53p as=0.53p pd=4.06u ps=4.06u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l60 lab=IB}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l61 lab=D1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l62 lab=BT0}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l63 lab=VSS}
T {switch of bit 0, HV NMOS L 1 um, fingers as its branch: off it leaks fA (the LV one 0.4 nA); on it is a cascode that holds the unit drains at one voltage} 1460 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MO2 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.91p as=0.91p pd=6.82u ps=6.82u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l66 lab=D2}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l68 lab=NG}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l69 lab=VSS}
T {bit 1: 2 unit(s) = 4 fingers of 1 um} 1460 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MS2 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.91p as=0.91p pd=6.82u ps=6.82u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l72 lab=IB}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l73 lab=D2}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l74 lab=BT1}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l75 lab=VSS}
T {switch of bit 1, HV NMOS L 1 um, fingers as its branch: off it leaks fA (the LV one 0.4 nA); on it is a cascode that holds the unit drains at one voltage} 1460 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MO3 l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.67p as=1.67p pd=12.34u ps=12.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l78 lab=D3}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l80 lab=NG}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l81 lab=VSS}
T {bit 2: 4 unit(s) = 8 fingers of 1 um} 1460 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MS3 l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.67p as=1.67p pd=12.34u ps=12.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l84 lab=IB}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l85 lab=D3}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l86 lab=BT2}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l87 lab=VSS}
T {switch of bit 2, HV NMOS L 1 um, fingers as its branch: off it leaks fA (the LV one 0.4 nA); on it is a cascode that holds the unit drains at one voltage} 1460 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=MO4 l=4u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.19p as=3.19p pd=23.38u ps=23.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l90 lab=D4}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l92 lab=NG}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l93 lab=VSS}
T {bit 3: 8 unit(s) = 16 fingers of 1 um} 1460 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MS4 l=1u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.19p as=3.19p pd=23.38u ps=23.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l96 lab=IB}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l97 lab=D4}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l98 lab=BT3}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l99 lab=VSS}
T {switch of bit 3, HV NMOS L 1 um, fingers as its branch: off it leaks fA (the LV one 0.4 nA); on it is a cascode that holds the unit drains at one voltage} 1460 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPU l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l103 lab=SU}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l105 lab=VDD}
T {weak pull-up of SU (about 20 nA): long thick-oxide PMOS, gate at VSS} 2860 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MREL l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.67p as=1.67p pd=12.34u ps=12.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l108 lab=SU}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l110 lab=NG}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l111 lab=VSS}
T {release (HV NMOS on NG): mirrors 8/28 of the core current, several times the pull-up, so SU falls near VSS once the core runs} 2860 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MINJ l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l114 lab=PG}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l116 lab=SU}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l117 lab=VSS}
T {injector, HV NMOS (the LV one leaked 0.67% of IB at ff_hot): pulls PG down while SU is high; off (VGS near 0) once released} 2860 380 0 0 0.18 0.18 {}
