v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -400 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 240 -400 0 0 {name=p3 lab=XP}
C {devices/iopin.sym} 360 -400 0 0 {name=p4 lab=XN}
C {devices/iopin.sym} 480 -400 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 600 -400 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} 720 -400 0 0 {name=p7 lab=VREF}
C {devices/iopin.sym} 840 -400 0 0 {name=p8 lab=OUTS}
C {devices/iopin.sym} 960 -400 0 0 {name=p9 lab=REFS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.6e-12 as=1.6e-12 pd=4.8e-06 ps=4.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MIB 4/4 ng=1: IB diode (sg13_lv_pmos), 1 uA in: 4 um wide for lower density (tail vdsat 0.16 V at ss_cold) and no narrow-width error; every OTA current mirrors it} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT l=4u w=16.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.36e-12 as=4.2e-12 pd=1.16e-05 ps=1.45e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {MT 16.8/4 ng=8: tail 4.2x IB (2.2 uA a side at tt); L 4 like MIB; 67 mV over vdsat at ss_cold 1.08 V} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M1 l=1u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X ad=4e-10 as=4e-10 pd=0.000816 ps=0.000816
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=TAIL}
T {M1 800/1 ng=16: pair, XN side: 800/1 thick oxide for flicker (R15), no gate leak (R2)} 780 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M2 l=1u w=800u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X ad=4e-10 as=4e-10 pd=0.000816 ps=0.000816
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=TAIL}
T {M2 800/1 ng=16: pair, XP side: matched to M1, well at common source} 1180 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSA l=40u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.6e-12 as=9.6e-12 pd=2.88e-05 ps=2.88e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MSA 24/40 ng=6: fold sink 3.2 uA: 6 fingers of 4/40 like MBD; 40 um long: low gm/I and 960 um2 for flicker (2.2 -> 1.5 uVrms), ro for A0} 1580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSB l=40u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.6e-12 as=9.6e-12 pd=2.88e-05 ps=2.88e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MSB 24/40 ng=6: fold sink 3.2 uA, matched to MSA} 1980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MCA l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.6e-12 as=2.4e-12 pd=4.8e-06 ps=7.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MCA 8/4 ng=2: NMOS cascode 1.2 uA: 4 um long for gm ro (A0); W/L 2, 3.4x the density of MCD, puts FA at 0.29 V (tt) and keeps 0.149 V VDS at ss_cold 1.08 V} 2380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MCB l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.6e-12 as=2.4e-12 pd=4.8e-06 ps=7.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MCB 8/4 ng=2: NMOS cascode 1.2 uA, matched to MCA} -20 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MLA l=20u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.6e-12 as=2.4e-12 pd=4.8e-06 ps=7.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 330 0 0 {name=l33 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MLA 8/20 ng=2: PMOS mirror load 1 uA: 20 um long and 160 um2 for flicker (largest contributor at 4/10) and ro for A0} 380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MLB l=20u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.6e-12 as=2.4e-12 pd=4.8e-06 ps=7.2e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 330 0 0 {name=l37 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l38 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MLB 8/20 ng=2: PMOS mirror load 1 uA, matched to MLA} 780 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP2 l=20u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X ad=7.2e-12 as=8.0e-12 pd=2.04e-05 ps=2.4e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {MP2 36/20 ng=9: second stage 1.7 uA; wide, so that O1 = VDD - VSG(MP2) leaves the NMOS cascode MCB room at 1.08 V and 70 C (crossing ss 70 C 1.08 V: O1 0.434 -> 0.566 V, a0 93.5 -> 99.1 dB at ctrl 0.5; 12/20 before, doc/notes/crossings-a0-hot-low-supply.md); O1 then sits about 0.11 V under X1, a systematic offset of that over the first stage's gain (about 50 uV)} 1180 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN2 l=40u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.8e-12 as=4.8e-12 pd=1.44e-05 ps=1.44e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {MN2 12/40 ng=3: second-stage sink 1.6 uA: 3 fingers of 4/40 like MBD; 40 um long for ro (A0)} 1580 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPB1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=8e-13 as=8e-13 pd=2.8e-06 ps=2.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l49 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l50 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {MPB1 2/4 ng=1: 0.5 uA for the NMOS bias stack (half of MIB)} 1980 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MCD l=4u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=4.8e-12 as=5.6e-12 pd=1.44e-05 ps=1.68e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l53 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l54 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MCD 24/4 ng=6 (the 4/4 finger of MCA/MCB, three rows in the layout): cascode bias diode 0.5 uA, L of MCA; 3.4x the density of MCA/MCB so FA/FB sit about 30..40 mV over the sinks' vdsat at ff_hot while the cascodes keep 35 mV at ss_cold (doc/notes/ota-a0-ff-hot.md)} 2380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBD l=40u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.6e-12 as=1.6e-12 pd=4.8e-06 ps=4.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {MBD 4/40 ng=1: sink diode 0.5 uA: one 4/40 finger, the unit of MSA/MSB/MN2} -20 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPB2 l=20u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.6e-12 as=1.6e-12 pd=4.8e-06 ps=4.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 420 630 0 0 {name=l61 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 380 600 0 0 {name=l62 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 420 570 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MPB2 4/20 ng=1: 0.2 uA for the follower sinks} 380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MFD l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=6.4e-12 as=6.4e-12 pd=1.92e-05 ps=1.92e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 570 0 0 {name=l65 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 820 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {MFD 16/2 ng=4: follower-sink diode 0.2 uA: wide, deep weak inversion} 780 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MFSO l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.6e-12 as=1.6e-12 pd=4.8e-06 ps=4.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l69 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l70 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {MFSO 4/2 ng=1: OUTS sink 50 nA, weak inversion: saturated to about 0.1 V (R13)} 1180 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MFSR l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.6e-12 as=1.6e-12 pd=4.8e-06 ps=4.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l73 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l74 sig_type=std_logic lab=VBF}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {MFSR 4/2 ng=1: REFS sink 50 nA, matched to MFSO} 1580 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MFO l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=8e-13 as=8e-13 pd=2.8e-06 ps=2.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l78 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l79 sig_type=std_logic lab=OUTS}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {MFO 2/2 ng=1: OUT follower 2/2 at 50 nA, weak inversion} 1980 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MFR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=8e-13 as=8e-13 pd=2.8e-06 ps=2.8e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l82 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l83 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {MFR 2/2 ng=1: VREF follower, matched to MFO: REFS = VREF - Vgs} 2380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CC[3:0] model=cap_cmim w=28.07e-6 l=28.07e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l85 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l86 sig_type=std_logic lab=OUT}
T {CC[3:0] 4 x 28.07x28.07 um MIM = 4.745 pF: the 56.2 um plate with which the +-20% spread of fH (rppd, MIM) trims to bias codes 2..13
(trim-fh-centre.md), split in four as Magic draws at most 30x30 um:
kit model C = 1.5 fF/um2 x l w + 0.04 fF/um x 2(l + w); 56.2 um: 4737.66 + 8.99 = 4746.65 fF;
4 x 28.07 um: 4 x (1181.89 + 4.49) = 4745.52 fF, -0.024%. Not m=4: copies made with m= share one mismatch draw} -20 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RZ model=rppd w=0.5e-6 l=58e-6 m=1 b=0 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 0 {name=l87 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l88 sig_type=std_logic lab=CZ}
T {RZ 0.5/58 um rppd, about 30 kohm = 1/gm2 x 1.3: zero into the LHP} 380 1050 0 0 0.15 0.15 {}
