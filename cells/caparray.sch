v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -720 0 0 {name=p3 lab=XP}
C {devices/iopin.sym} -400 -680 0 0 {name=p4 lab=XN}
C {devices/iopin.sym} -400 -640 0 0 {name=p5 lab=TAP}
C {devices/iopin.sym} -400 -600 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -400 -560 0 0 {name=p7 lab=VREF}
C {devices/iopin.sym} -400 -520 0 0 {name=p8 lab=GT0}
C {devices/iopin.sym} -400 -480 0 0 {name=p9 lab=GT1}
C {devices/iopin.sym} -400 -440 0 0 {name=p10 lab=GT2}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=GT3}
C {devices/iopin.sym} -400 -360 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1P[159:0] model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=INP}
T {C1p 12.00 pF: 160 big units (74.99 fF, 7.02 x 7.015 um); top plate on XP; C1/C2 = 160/4 = 40 exactly, same unit} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1N[159:0] model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=INN}
T {C1n 12.00 pF: 160 big units, mirror of C1p; top plate on XN} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2P[2:0] model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l6 sig_type=std_logic lab=VREF}
T {C2p 0.225 pF: 3 big units; top plate on XP. RP's two series pairs of the same unit (pseudores, 74 fF from XP to REFS) make the fourth: C2 is 4 units} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2N[2:0] model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l7 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 0 630 0 0 {name=l8 sig_type=std_logic lab=TAP}
T {C2n 0.225 pF: 3 big units; RF1's series pairs (pseudores, 74 fF from TAP to XN) make the fourth; top on XN like C2p (XP/XN alike); bottom-plate parasitic lands on TAP, counted in k} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3[633:0] model=cap_cmim w=2.105e-6 l=2.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l9 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 830 0 0 {name=l10 sig_type=std_logic lab=VREF}
T {C3 4.438 pF: 634 small units (7.0 fF); two units out for RF2's 74 fF on TAP less the 63 fF taken from C4, so Ctot stays 6.00 pF} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C4[154:0] model=cap_cmim w=2.105e-6 l=2.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l11 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l12 sig_type=std_logic lab=OUT}
T {C4 1.085 pF: 155 small units; with RF2's 74 fF from OUTS (OUT follower's gain 0.86: 64 fF) C4eff = 1.149 pF; k(0) = C4eff/Ctot} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CB0 model=cap_cmim w=2.105e-6 l=2.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l13 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l14 sig_type=std_logic lab=B0}
T {bank bit 0: 1 unit, top on TAP, bottom switched} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CB1[1:0] model=cap_cmim w=2.105e-6 l=2.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l15 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l16 sig_type=std_logic lab=B1}
T {bank bit 1: 2 units} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CB2[3:0] model=cap_cmim w=2.105e-6 l=2.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l17 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l18 sig_type=std_logic lab=B2}
T {bank bit 2: 4 units} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CB3[7:0] model=cap_cmim w=2.105e-6 l=2.11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l19 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l20 sig_type=std_logic lab=B3}
T {bank bit 3: 8 units} 40 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CXN[1:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l127 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l128 sig_type=std_logic lab=VREF}
T {CXN 2 x 6.32 fF (2 x 2 um, the smallest unit): XN's extra C2^2/Ctot to VREF nulls the CM term of C2p to VREF, C2n to TAP (R45); 14.4 fF with fringe and stub (extracted), null at 13.6 fF} 40 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MIP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l32 sig_type=std_logic lab=GT0}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l33 sig_type=std_logic lab=GTB0}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {inverter bit 0: GTB0 = not GT0; static pin, minimum-size logic (PMOS 1/0.13 um for balance)} 1460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1320 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1290 0 0 {name=l35 sig_type=std_logic lab=GTB0}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l36 sig_type=std_logic lab=GT0}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {inverter NMOS 0.5/0.13 um} 1460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MON0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l40 sig_type=std_logic lab=GT0}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l41 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {TG B0-OUT, on at GT0=1: 0.5/0.13 um, a few kohm against at most 56 fF (GHz pole); small to keep OUT load low} 2460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=MOP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 1290 0 0 {name=l43 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 1320 0 0 {name=l44 sig_type=std_logic lab=GTB0}
C {devices/lab_pin.sym} 2420 1350 0 0 {name=l45 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 2420 1320 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um, covers OUT 0.25..0.75 V with the NMOS} 2460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1200 0 0 {name=MRN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 1170 0 0 {name=l47 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l48 sig_type=std_logic lab=GTB0}
C {devices/lab_pin.sym} 3420 1230 0 0 {name=l49 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 3420 1200 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {TG B0-VREF, on at GT0=0: same sizes} 3460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1320 0 0 {name=MRP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 1290 0 0 {name=l51 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 1320 0 0 {name=l52 sig_type=std_logic lab=GT0}
C {devices/lab_pin.sym} 3420 1350 0 0 {name=l53 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 3420 1320 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um} 3460 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MIP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l56 sig_type=std_logic lab=GT1}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l57 sig_type=std_logic lab=GTB1}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {inverter bit 1: GTB1 = not GT1; static pin, minimum-size logic (PMOS 1/0.13 um for balance)} 1460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1720 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1690 0 0 {name=l59 sig_type=std_logic lab=GTB1}
C {devices/lab_pin.sym} 1380 1720 0 0 {name=l60 sig_type=std_logic lab=GT1}
C {devices/lab_pin.sym} 1420 1750 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1720 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {inverter NMOS 0.5/0.13 um} 1460 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l64 sig_type=std_logic lab=GT1}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l65 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {TG B1-OUT, on at GT1=1: 0.5/0.13 um, a few kohm against at most 56 fF (GHz pole); small to keep OUT load low} 2460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1720 0 0 {name=MOP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 1690 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 1720 0 0 {name=l68 sig_type=std_logic lab=GTB1}
C {devices/lab_pin.sym} 2420 1750 0 0 {name=l69 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 2420 1720 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um, covers OUT 0.25..0.75 V with the NMOS} 2460 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1600 0 0 {name=MRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 1570 0 0 {name=l71 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 1600 0 0 {name=l72 sig_type=std_logic lab=GTB1}
C {devices/lab_pin.sym} 3420 1630 0 0 {name=l73 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3420 1600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {TG B1-VREF, on at GT1=0: same sizes} 3460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1720 0 0 {name=MRP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 1690 0 0 {name=l75 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 1720 0 0 {name=l76 sig_type=std_logic lab=GT1}
C {devices/lab_pin.sym} 3420 1750 0 0 {name=l77 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3420 1720 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um} 3460 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MIP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l80 sig_type=std_logic lab=GT2}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l81 sig_type=std_logic lab=GTB2}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {inverter bit 2: GTB2 = not GT2; static pin, minimum-size logic (PMOS 1/0.13 um for balance)} 1460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2120 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 2090 0 0 {name=l83 sig_type=std_logic lab=GTB2}
C {devices/lab_pin.sym} 1380 2120 0 0 {name=l84 sig_type=std_logic lab=GT2}
C {devices/lab_pin.sym} 1420 2150 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2120 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {inverter NMOS 0.5/0.13 um} 1460 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=MON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l87 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l88 sig_type=std_logic lab=GT2}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l89 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {TG B2-OUT, on at GT2=1: 0.5/0.13 um, a few kohm against at most 56 fF (GHz pole); small to keep OUT load low} 2460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2120 0 0 {name=MOP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 2090 0 0 {name=l91 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 2120 0 0 {name=l92 sig_type=std_logic lab=GTB2}
C {devices/lab_pin.sym} 2420 2150 0 0 {name=l93 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2420 2120 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um, covers OUT 0.25..0.75 V with the NMOS} 2460 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2000 0 0 {name=MRN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 1970 0 0 {name=l95 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 2000 0 0 {name=l96 sig_type=std_logic lab=GTB2}
C {devices/lab_pin.sym} 3420 2030 0 0 {name=l97 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3420 2000 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {TG B2-VREF, on at GT2=0: same sizes} 3460 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2120 0 0 {name=MRP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 2090 0 0 {name=l99 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 2120 0 0 {name=l100 sig_type=std_logic lab=GT2}
C {devices/lab_pin.sym} 3420 2150 0 0 {name=l101 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 3420 2120 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um} 3460 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MIP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l104 sig_type=std_logic lab=GT3}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l105 sig_type=std_logic lab=GTB3}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {inverter bit 3: GTB3 = not GT3; static pin, minimum-size logic (PMOS 1/0.13 um for balance)} 1460 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2520 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 2490 0 0 {name=l107 sig_type=std_logic lab=GTB3}
C {devices/lab_pin.sym} 1380 2520 0 0 {name=l108 sig_type=std_logic lab=GT3}
C {devices/lab_pin.sym} 1420 2550 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2520 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {inverter NMOS 0.5/0.13 um} 1460 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MON3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l111 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l112 sig_type=std_logic lab=GT3}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l113 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {TG B3-OUT, on at GT3=1: 0.5/0.13 um, a few kohm against at most 56 fF (GHz pole); small to keep OUT load low} 2460 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2520 0 0 {name=MOP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 2490 0 0 {name=l115 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2380 2520 0 0 {name=l116 sig_type=std_logic lab=GTB3}
C {devices/lab_pin.sym} 2420 2550 0 0 {name=l117 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2420 2520 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um, covers OUT 0.25..0.75 V with the NMOS} 2460 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2400 0 0 {name=MRN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2p as=0.2p pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 2370 0 0 {name=l119 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 2400 0 0 {name=l120 sig_type=std_logic lab=GTB3}
C {devices/lab_pin.sym} 3420 2430 0 0 {name=l121 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 3420 2400 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {TG B3-VREF, on at GT3=0: same sizes} 3460 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2520 0 0 {name=MRP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 3420 2490 0 0 {name=l123 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3380 2520 0 0 {name=l124 sig_type=std_logic lab=GT3}
C {devices/lab_pin.sym} 3420 2550 0 0 {name=l125 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 3420 2520 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {TG PMOS 1/0.13 um} 3460 2500 0 0 0.2 0.2 {}
T {caparray: input caps, attenuator C2n/C3/C4 and the 4-bit gain bank. k = (C4 + n 7fF)/Ctot. MIM top plates (c0) only on XP, XN, TAP; switches sit on the bank's bottom plates (OUT/VREF side).} -400 -900 0 0 0.3 0.3 {}
