* Bench fixture of the channel (architecture, "Benches"): supply, VREF, the control pin, the trim
* pins driven to 0 or VDD from the params gcode and bcode (bit 0 the LSB), the electrode's 25 kOhm
* source resistance on each input (noiseless in .noise) and the 2 pF sampling load on OUT.
* The bench adds its sources at sp and sn and instantiates the channel.
.param gcode=8 bcode=8 ctrl=0.5
* The supply is a ramp from vdd0 to vdd over tramp in transient; only the startup bench sets vdd0 = 0.
.param tramp=1e-6 vdd0={vdd}
VDD vdd 0 dc {vdd} ac 0 pwl(0 {vdd0} {tramp} {vdd})
* VREF comes up with the supply in the same ramp (it is the bench's, from the same rail).
VREF vref 0 dc {vref} pwl(0 {vref*vdd0/vdd} {tramp} {vref})
VCTRL vctrl 0 dc {ctrl*vdd}
* FS (fast settle, a logic pin at 0 or VDD): static at fs x VDD (fs = 0, the channel as it records;
* fs = 1, the fast state), and in transient a pulse to VDD at tfs for tfsh with edges of tfse (the
* offset bench's hold; with the default tfs the pulse never comes).
.param fs=0 tfs=1e3 tfsh=5m tfse=1u
VFS fs 0 dc {fs*vdd} pulse({fs*vdd} {vdd} {tfs} {tfse} {tfse} {tfsh} {2e3})
VGT0 gt0 0 dc {vdd*(gcode-2*floor(gcode/2))}
VGT1 gt1 0 dc {vdd*(floor(gcode/2)-2*floor(gcode/4))}
VGT2 gt2 0 dc {vdd*(floor(gcode/4)-2*floor(gcode/8))}
VGT3 gt3 0 dc {vdd*(floor(gcode/8)-2*floor(gcode/16))}
VBT0 bt0 0 dc {vdd*(bcode-2*floor(bcode/2))}
VBT1 bt1 0 dc {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VBT2 bt2 0 dc {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VBT3 bt3 0 dc {vdd*(floor(bcode/8)-2*floor(bcode/16))}
RSP sp inp 25k noisy=0
RSN sn inn 25k noisy=0
CL out 0 2p
.include benches/include/ibpred.sp
* The run's absolute temperature as a node voltage (K), for UT = kT/q in the benches' formulas.
BTEMPK tempk 0 v = temper + 273.15
* The pseudo-resistors' isolated wells: ngspice's default gmin (1e-12 S across every junction) would
* put pA on their middle nodes, 1000x the reverse leak, and their floating-well loop has a false
* operating point; hence a small gmin and node sets near the working point (doc/notes/
* pseudores-gmin-on-isolbox.md, pseudores-false-operating-point.md).
.option gmin=1e-18 itl1=1000
* Node sets on every high-impedance node (design review R18): XP, XN, TAP, OUTS, REFS and each
* pseudo-resistor's middle node M at the channel's common mode vcm (VREF less the followers' VGS,
* 0.25 V at ss_cold to 0.37 V at ff_hot), G above M by dg (the follower's VSG at its current: 0.07 V
* at ff_hot to 0.38 V at ss_cold), OUT at VREF. op_find.ngs tries vcm and dg until the state is true.
* XN's node set is the bench's own (x1.xn in the channel, xn and xno where the loop is broken).
.param vcm=0.30 dg=0.22
.nodeset v(out)={vref} v(x1.xc.xp)={vcm} v(x1.xc.tap)={vcm} v(x1.xc.outs)={vcm} v(x1.xc.refs)={vcm}
* Inside the OTA (cells/ota.sch), the high-gain nodes of its folded cascode: the first stage's output
* O1 and the nulling resistor's end CZ at VDD less the second stage's VSG (0.58..0.60 V), the mirror's
* X1 at VDD less 0.57 V, the tail at vcm plus the pair's VSG (0.40..0.51 V), the folding nodes FA, FB
* at 0.256 V (run: DC sweeps of VCTRL from 0 at tt and ff_hot, plain ngspice on the ac bench's deck).
* Without them some mismatch samples found no operating point (doc/notes/channel-operating-point-misses.md).
.param nso=0.59 nsx1=0.57 nstail=0.48 nsfa=0.256
.nodeset v(x1.xc.xota.o1)={vdd-nso} v(x1.xc.xota.cz)={vdd-nso} v(x1.xc.xota.x1)={vdd-nsx1}
.nodeset v(x1.xc.xota.tail)={vcm+nstail} v(x1.xc.xota.fa)={nsfa} v(x1.xc.xota.fb)={nsfa}
* Inside each pseudores cell, its servo's nodes (cells/pseudores.sch; doc/notes/pseudores.md, "For the
* channel"): D and U at nsdu (0.28..0.68 V with VCTRL), T at nst (0.60..0.76 V), X at VDD less nsxo
* (0.04..0.52 V), the isolbox's ring RING at M's own level (vcm). The values here are family 1 of op_try.ngs, which sets four families (tt, the
* servo's top end, ss_cold, ff_hot) that op_find.ngs tries in turn.
.param nsdu=0.5 nst=0.72 nsxo=0.85
.nodeset v(x1.xc.xrf1.m)={vcm} v(x1.xc.xrf1.g)={vcm+dg} v(x1.xc.xrf1.d)={nsdu} v(x1.xc.xrf1.u)={nsdu} v(x1.xc.xrf1.t)={nst} v(x1.xc.xrf1.x)={vdd-nsxo} v(x1.xc.xrf1.ring)={vcm}
.nodeset v(x1.xc.xrf2.m)={vcm} v(x1.xc.xrf2.g)={vcm+dg} v(x1.xc.xrf2.d)={nsdu} v(x1.xc.xrf2.u)={nsdu} v(x1.xc.xrf2.t)={nst} v(x1.xc.xrf2.x)={vdd-nsxo} v(x1.xc.xrf2.ring)={vcm}
.nodeset v(x1.xc.xrp.m)={vcm} v(x1.xc.xrp.g)={vcm+dg} v(x1.xc.xrp.d)={nsdu} v(x1.xc.xrp.u)={nsdu} v(x1.xc.xrp.t)={nst} v(x1.xc.xrp.x)={vdd-nsxo} v(x1.xc.xrp.ring)={vcm}
