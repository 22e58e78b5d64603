# Failure: floor current too small lets the servo rail (G at VSS, below M)

Seen (scratch runs, schematic, VCTRL = VDD): with PFL 0.3/5000 um the servo node D went below VSS,
IF stopped and G fell to a few mV, under M: a false state that the channel's guard refuses (and a
cell that does not conduct). With PFL 0.3/170 um the floor was 1.9 pS at ff_hot (fL 1.0 Hz, over
the 0.5 Hz the range must reach).
Cause: at VCTRL = VDD PO is off and ICTL is PFL's current alone; under about 1 pA it is below the
leakage on D at 70 C, and the replica then has nothing to match. The floor follows IY (3x each way
over corners) and, at these currents, more than linearly with PFL's 1/L.
Fix: PFL 0.3/420 um: g_min 0.13 / 0.39 / 0.67 pS at ss_cold / tt / ff_hot (fL 0.07 / 0.21 / 0.35 Hz,
bench pseudores; 0.3/360 um gave 0.46 Hz at ff_hot), about 5 pA at tt, far above the leakage on D.
