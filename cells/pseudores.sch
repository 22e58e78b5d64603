v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -600 -760 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -600 -720 0 0 {name=p3 lab=VCTRL}
C {devices/iopin.sym} -600 -680 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -640 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=M}
T {M1, M2 0.3/4 um, body at M: the cell spans 0.61 pS .. 1.38 nS (tt); L 4 um (not 0.45) cuts G 9x so the top end needs only 17 nA in MF} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=M}
T {M2 as M1 (balanced: A and B swap roles with the signal's sign)} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 460 0 0 {name=D1 model=isolbox l=10u w=10u spiceprefix=X}
C {devices/lab_pin.sym} 0 400 0 0 {name=l9 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 0 460 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 520 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {D1 isolbox 10 x 10 um: the p-well of M1, M2 on M, n-ring at VDD, sub at VSS (fA reverse leak on M)} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MF l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X ad=4p as=6p pd=21u ps=32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=G}
T {MF 20/0.45 um, 4 fingers, well at G: source follower G = V(M) + VSG; wide: its VSG at 40 pA .. 17 nA is the whole drive range of M1, M2} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MC l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 170 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 620 200 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {MC 0.3/50 um: VCTRL sets the follower's current; long so it spreads over VCTRL 0..0.7 V and, with ML, caps it} 660 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=ML l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 370 0 0 {name=l20 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l21 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l23 sig_type=std_logic lab=N1}
T {ML 0.3/50 um, gate at VSS: with MC a 100 um long channel, caps the current near 17 nA at VCTRL 0 (top bound of G)} 660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MRD l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X ad=4p as=6p pd=21u ps=32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {MRD 20/0.45 um, 4 fingers: reference diode of the floor mirror, wide: the 1:1000 ratio to MFL is W/L} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MRS l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l28 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {MRS 0.3/100 um, gate at VDD: strong-inversion reference, about 40 nA, set by L (as ML sets the top end)} 1260 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MFL l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l33 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {MFL 0.3/10 um: 1/1000 of the reference into G, the floor current (about 40 pA): bottom bound of G at VCTRL = VDD} 1260 360 0 0 0.2 0.2 {}
T {pseudores: balanced tunable pseudo-resistor A-M-B; gates at G = V(M) + VSG(MF), MF's current from VCTRL (high G at VCTRL = 0)} -600 -900 0 0 0.3 0.3 {}
