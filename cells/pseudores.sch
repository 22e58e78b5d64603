v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -600 -760 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -600 -720 0 0 {name=p3 lab=VCTRL}
C {devices/iopin.sym} -600 -680 0 0 {name=p4 lab=FS}
C {devices/iopin.sym} -600 -640 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -600 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=M}
T {M1 0.3/40 um, body at M (isolbox): A half of the pseudo-resistor; long so that G - M sits near 0.33 V at 19 pS (1 pA equivalent), where the follower MF still carries 0.1 nA or more} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 920 30 0 0 {name=l6 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 880 0 0 0 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=M}
T {M2 as M1 (balanced: A and B swap roles with the signal's sign)} 960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MF l=1u w=2.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X ad=1p as=1p pd=5.8u ps=5.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l9 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l10 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l11 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=G}
T {MF 2.5/1 um, m = 4 (units of MW's), well at G, drain into NDF: follower G = M + VSG(IF); W/L of 2.5 a unit so that IF is large enough for G to follow M at 1 kHz; short: its gate (M) to well (G) capacitance carries G's step at the release of FS onto the ends (PFS 0.3/4 um, tt: 14.7 fC an end with 5/2 um units, 61 fF; 8.5 fC with 2.5/1 um; doc/notes/pseudores-fast-settle.md), drain overlap on M only a few fF} 1860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=PF l=10u w=0.3u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l14 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l15 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {PF 0.3/10 um, m = 5 (units of PD's, which carry 2 IF in 8): 1.25 IF into G, IF for MF and IF/4 for MW (long: output resistance, VDD does not move IF); MW's branch small: at 2 IF here the noise at A rose 12% (E's noise doubled into G; doc/notes/out-dc-rest-ff-hot.md)} 2760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=PFR l=10u w=0.3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 280 0 0 {name=l18 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 250 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PFR 0.3/10 um, m = 4 (half of PD's units): IF into the replica follower MFR} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MFR l=1u w=2.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X ad=1p as=1p pd=5.8u ps=5.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 220 0 0 {name=l21 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 920 280 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 250 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l24 sig_type=std_logic lab=GR}
T {MFR as MF (2.5/1 um, m = 4), gate at VSS: GR = VSG(IF), the drive that MF adds to M} 960 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 250 0 0 {name=MR l=4u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.6p as=3.6p pd=18.8u ps=18.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l25 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l27 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MR 9/4 um = 300 x M1 in W/L: replica; at VGS = GR it must pass ICTL, so M1 passes about ICTL/300 and a half conducts about ICTL/(300 UT) (0.63 nA for 19 pS at tt: L 4 against 40 um, so not exactly)} 1860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 250 0 0 {name=MX l=10u w=0.3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2720 220 0 0 {name=l29 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 2720 280 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 250 0 0 {name=l31 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2720 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MX 0.3/10 um, m = 4: servo gain stage, carries IF (m = 1 started the servo late at ss 0 C, E still near VDD 1.1 ms after power-up while RING sat under M, and the settle bench stopped at the crossing x_ss_passives_bcs on a time step too small at the isolbox; m = 4: 71 ms there, doc/notes/out-dc-rest-ff-hot.md); D up -> more IF -> GR up -> MR takes more -> D down} 2760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=PD l=10u w=0.3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l34 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {PD 0.3/10 um, m = 8: diode of the IF mirror at 2 IF, units shared with PF and PFR so that PF passes 1.25 IF; E's pole, one of the servo's two inner ones, sits at twice IF's gm: at m = 4 (IF) the servo's phase margin read 50 deg at ss_cold, VCTRL = 0, with MF and MFR at 5/2 um (bench servo; doc/notes/pseudores-servo.md)} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=N0 l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=4p as=4p pd=20.8u ps=20.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 470 0 0 {name=l37 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 920 530 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 500 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {N0 10/10 um LV NMOS at VGS = 0: I0 about 2 nA, a current of the cell's own (long: no DIBL, VDD does not move it)} 960 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=PP l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l42 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l43 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {PP 1/10 um: diode of the I0 mirror} 1860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 500 0 0 {name=PL l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l46 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l47 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {PL 1/10 um: I0 into NL} 2760 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=NL l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.6p as=1.6p pd=8.8u ps=8.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 20 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l51 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NL 4/4 um HV diode at I0: VL = VT(hv) - VT(lv) + n UT ln(ratio), about 0.41 V at tt, moves under 25 mV over 0..70 C (the control's internal level)} 60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=NY l=150u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.06p as=0.06p pd=1.1u ps=1.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 720 0 0 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 780 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 750 0 0 {name=l55 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 920 750 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {NY 0.15/150 um LV NMOS, gate at VL: IY about 13 nA at tt, at its zero-temperature-coefficient point (VGS near 0.45 V)} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 750 0 0 {name=MFV l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l57 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l58 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l59 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l60 sig_type=std_logic lab=T}
T {MFV 1/1 um, well at T: flipped follower, carries IY, T = VL + VSG(IY); LV: T stays under 0.75 V for headroom at 1.08 V} 1860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 750 0 0 {name=MS l=30u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.24p as=0.24p pd=2u ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l62 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l63 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MS 0.6/30 um: the follower's shunt; weak, so X = VDD - VSG(MS) stays 0.17 V below T at ff, 1.32 V, 70 C (0.3/10 let MFV leave saturation there), and 0.16 V above VSS at ss, 1.08 V, 0 C} 2760 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=PO l=11u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l66 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l67 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 sig_type=std_logic lab=T}
T {PO 0.3/11 um (MFV/37): ICTL = IY/37 exp((VL - VCTRL)/(n UT)), 0.63 nA (19 pS) near VCTRL = VL; high G at VCTRL = 0} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=PLIM l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 970 0 0 {name=l69 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l70 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l72 sig_type=std_logic lab=U}
T {PLIM 0.3/8 um, gate at VSS: caps ICTL near 25 nA at VCTRL = 0 (top end about 1 nS, fL about 550 Hz at tt)} 960 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=PFL l=340u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l73 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l74 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l75 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l76 sig_type=std_logic lab=T}
T {PFL 0.3/340 um, gate at VL: floor current whatever VCTRL, about 6 pA at tt; sets g_min at ff_hot between two rows: OUT at rest (leakage into the ends over g_min, with the ring then on G: 23.5 mV with 0.3/420, 16.6 mV with 0.3/300; 3.6 mV at 1.08 V with the ring on RING, .ci/run on b48ad4c) and g_min <= 0.95 pS (1.03 pS with 0.3/300, 0.956 pS with 0.3/330; doc/notes/out-dc-rest-ff-hot.md), 20x above the leakage on D at ff 70 C (0.3/5000 lets the servo rail, G to VSS); 0.3/170 gave fL 1.0 Hz at ff_hot} 1860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 1400 0 0 {name=D1 model=isolbox l=5u w=10u spiceprefix=X}
C {devices/lab_pin.sym} 0 1340 0 0 {name=l77 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l78 sig_type=std_logic lab=RING}
C {devices/lab_pin.sym} 0 1460 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {D1 isolbox 5 x 10 um: p-well of M1, M2 on M; its n-ring on RING, which sits at M's own potential and follows it (bootstrapped: the well's 60 fF is not on M, R19; no bias across the p-well junction, so no leak into M: 4.4 fA an end at ff 70 C with the ring on G, doc/notes/out-dc-rest-ff-hot.md)} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CA1 model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l80 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l81 sig_type=std_logic lab=M}
T {CA1, CA2: two cap_cmim units of the caparray's size (7.02 x 7.015 um, 73.9 fF), each its own instance, A to M: M follows the mean of A and B at 1 kHz (R19)} 960 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CA2 model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l82 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l83 sig_type=std_logic lab=M}
T {CA2 as CA1} 1860 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1400 0 0 {name=CB1 model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1370 0 0 {name=l84 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2700 1430 0 0 {name=l85 sig_type=std_logic lab=M}
T {CB1, CB2 as CA1, CA2 (B to M, equal: M at the ends' mean). CA and CB in series: 73.9 fF, one caparray unit between A and B: in C2 (RF1, RP) and in k (RF2), under 8% of k Ctot (R30)} 2760 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1650 0 0 {name=CB2 model=cap_cmim w=7.02e-6 l=7.015e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1620 0 0 {name=l86 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 900 1680 0 0 {name=l87 sig_type=std_logic lab=M}
T {CB2 as CB1} 960 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1650 0 0 {name=CD model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1620 0 0 {name=l88 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1800 1680 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {CD 30 x 30 um (1.35 pF): servo compensation, dominant pole at D (bench servo, doc/notes/pseudores-servo.md: phase margin 74 deg or more with PD at 8 units and MF, MFR at 2.5/1 um; 50 deg at ss_cold with PD at 4 units and 5/2 um units); 10 x 10 um let the servo peak near 1 kHz (the cell alone, end A on 4 pF, tt: 9.8 uVrms at A with 10 x 10, 8.3 with 30 x 30, 8.2 with 40 x 40)} 1860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MW l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=1p as=1p pd=5.8u ps=5.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l90 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l91 sig_type=std_logic lab=RING}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l92 sig_type=std_logic lab=RING}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l93 sig_type=std_logic lab=G}
T {MW 2.5/1 um, one unit of MF's four, same well (G), diode: RING = G - VSG(MW) = M when MW carries a quarter of MF's current (the ring held at M: at the floor, ends at 0.3 V, 0.11 mV low at tt, 4.5 mV low at ff 70 C, where MW's VSD is only 80 mV; -0.55 fA an end there against 4.44 fA with the ring on G); drives the ring's junctions, RING follows M through MF and MW} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1900 0 0 {name=MXW l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1870 0 0 {name=l94 sig_type=std_logic lab=RING}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l96 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {MXW 0.3/10 um, one unit of NDF's four, gate at F: sinks a quarter of MF's own current out of RING, so MW carries what one unit of MF carries, in transients too; driven from D it pulled RING 0.35 V under M at power-up while E was still coming down, and driven from a copy of E, 0.2 V and more when E undershot at ss_cold (doc/notes/out-dc-rest-ff-hot.md)} 960 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1900 0 0 {name=NDF l=10u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1820 1870 0 0 {name=l98 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1820 1930 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l100 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1820 1900 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {NDF 1/10 um, m = 4 (units of MXW's), HV NMOS diode: MF's drain current, so the ring's sink is always a quarter of what MF carries; at the floor, ends at 0.3 V, F sits at 0.16 V (ff_hot) to 0.32 V (ss_cold) and MF keeps 0.22 to 0.27 V; 0.3/10 um units left MF too little at ff_hot (g_cm_ratio 1.51), 1/4 um units leaked enough at ss_cold 0 C before the servo started to pull RING 0.17 V under M, 10/4 um units left F at 36 mV (RING 20 mV low); an LV 2/8 um mirror leaked 39 pA} 1860 1860 0 0 0.2 0.2 {}
T {pseudores: balanced pseudo-resistor A-M1-M-M2-B, gates at G = M + VSG(MF). A replica servo (MFR, MR, MX) sets IF so that MR (300 x M1) passes ICTL at the same VGS: G of the cell proportional to ICTL/UT in weak inversion, whatever the thresholds. ICTL = IY/37 exp((VL - VCTRL)/(n UT)) from a flipped follower on VL; IY and VL come from the cell's own reference (N0, NL, NY), not from VDD (R20). Top capped by PLIM, floor by PFL. FS high (fast settle): ICTL at PLIM's cap whatever VCTRL (PB, MS2) and MF driven at three times MFR's current (PFX): about 3x the top end, 4 to 5 nS, through thick-oxide switches only: nothing new on A, B, M or D. The isolbox's n-ring sits on RING = G - VSG(MW), a diode matched to MF's units at their current (its sink a quarter of MF's own current, mirrored from MF's drain by NDF and MXW): at M's own potential, so the p-well junction carries no leak into M.} -600 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=PI l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=NI l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
N -100 2250 -60 2250 {lab=FS}
N -60 2200 -60 2250 {lab=FS}
N -60 2250 -60 2300 {lab=FS}
N -60 2200 -20 2200 {lab=FS}
N -60 2300 -20 2300 {lab=FS}
N 20 2140 20 2170 {lab=VDD}
N 20 2170 50 2170 {lab=VDD}
N 50 2170 50 2200 {lab=VDD}
N 20 2200 50 2200 {lab=VDD}
N 20 2230 20 2250 {lab=FSB}
N 20 2250 20 2270 {lab=FSB}
N 20 2250 140 2250 {lab=FSB}
N 20 2330 20 2360 {lab=VSS}
N 20 2330 50 2330 {lab=VSS}
N 50 2300 50 2330 {lab=VSS}
N 20 2300 50 2300 {lab=VSS}
C {devices/lab_pin.sym} -100 2250 0 0 {name=l102 sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2360 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {PI, NI 0.3/1 um LV inverter: FSB from the static pin FS; LV on low-impedance nodes only, 1 um long for a small off leak at ff 70 C} -100 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2600 0 0 {name=PB l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.8p as=0.8p pd=4.8u ps=4.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l105 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l106 sig_type=std_logic lab=U}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l107 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2600 0 0 {name=PSM l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.4p as=0.4p pd=2.8u ps=2.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l109 sig_type=std_logic lab=VDD}
N 620 2630 620 2770 {lab=SM}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2800 0 0 {name=MS2 l=45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.24p as=0.24p pd=2u ps=2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l110 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l111 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2450 0 0 {name=PFX l=5u w=0.3u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 2420 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 2450 0 0 {name=l114 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 920 2450 0 0 {name=l115 sig_type=std_logic lab=VDD}
N 920 2480 920 2570 {lab=GX}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2600 0 0 {name=PSG l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.12p as=0.12p pd=1.4u ps=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l116 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l117 sig_type=std_logic lab=VDD}
T {Fast settle (FS high, doc/notes/pseudores-fast-settle.md): the cell's own top end, made VCTRL-free and boosted 3x. PB puts ICTL at PLIM's cap, MS2 lets T supply it, PFX and PSG drive MF at 3 IF against MFR's IF, so G - M = GR + n UT ln 3. Nothing new on A, B, M or D; thick-oxide switches, LV only in the inverter.} 1200 2330 0 0 0.25 0.25 {}
T {PB 2/1 um HV PMOS, gate FSB, across PO (T to U), well at T: FS high, ICTL goes to PLIM's cap (the cell's top end, near 1 nS) whatever VCTRL; off at VSG = T - VDD, so the floor does not rise} 1200 2410 0 0 0.2 0.2 {}
T {PSM 1/1 um HV PMOS, gate FSB: switches MS2 in with FS only, so the follower's X stays under T at the floor (MS's own range)} 1200 2450 0 0 0.2 0.2 {}
T {MS2 0.6/45 um HV PMOS, a second shunt of the flipped follower in FS only: without it MS ran out at PLIM's cap (X at 0.02 V, T 45 mV low at ss_cold); weak on purpose: 0.6/10 um gave 5.04 nS at ss_cold, where the channel's loop is slowest (phase margin 58.2 deg at gcode 0, bcode 0), 0.6/45 um 3.99 nS} 1200 2490 0 0 0.2 0.2 {}
T {PFX 0.3/5 um, m = 5 (each two PF units in W/L): 2.5 IF more into G in FS, MF then carries 3 IF against MFR's IF (k = 3: about 3x the top end's conductance); L 5 um, a quarter of the gate area of ten 0.3/10 units on E, whose pole is the servo's (ten units: 70.6 deg at ss_cold, ctrl 0)} 1200 2530 0 0 0.2 0.2 {}
T {PSG 0.3/2 um HV PMOS, gate FSB, well at VDD: connects PFX to G in FS; off at VSG = 0, 2 um long: g_min at ff_hot 0.000792 nS, as before FS (0.000791)} 1200 2570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 2250 0 1 {name=l118 sig_type=std_logic lab=FSB}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l119 sig_type=std_logic lab=FSB}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l120 sig_type=std_logic lab=FSB}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l121 sig_type=std_logic lab=FSB}
