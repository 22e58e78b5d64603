# Failure: the VSS-referenced drive moved 26x over 0..70 C at a held VCTRL (R20, second cut)

Seen (scratch runs of the second cut, schematic, tt, VCTRL held at the 19 pS point found at 27 C,
1.2 V): with IY and the floor taken from I0 (LV NMOS at VGS = 0) the cell gave 4.3 pS at 0 C and
124 pS at 70 C (1.08 .. 1.32 V: 1.3x more). A self-cascode current reference tried instead sat in
its zero-current state (no start-up) and was dropped.
Cause: I0 is a subthreshold current at a fixed gate voltage: it grows as exp(-VT/(n UT)), 24x over
0..70 C (0.10 / 0.40 / 2.4 nA for 2/2 um), and ICTL at the pivot is proportional to it. VL (an HV
diode at I0) is flat (threshold difference), so nothing cancels I0's growth.
Fix: IY from an LV NMOS whose gate is at VL, near its zero-temperature-coefficient point (an LV NMOS
0.3/10 um at 0.45 V passes 332 / 333 / 334 nA at 0 / 27 / 70 C); 0.15/150 um gives about 11 nA. With
NL 4/4 um (VL 0.41 V) g_held_ratio is 1.43 (tt), 1.33 (ss_cold), 1.64 (ff_hot) (bench pseudores).
A small I0 also let NY's gate leakage pull VL down 45 mV at 0 C: N0 is 10/10 um, not 2/10 um.
