# settle: the power-up hold let go while OUT swung through VREF (fixed)

Seen: settle at tt (signoff sim, schematic) with the pseudores cell's second cut: the SoC's rule,
"VCTRL at its fast end until OUT has stayed within 20 mV of VREF for 1 ms", let go at 4 ms; at the
10 Hz point OUT then drifted away and was still 109 mV from VREF 400 ms later: no time printed.
Cause (read from node voltages of the same record): from discharged nodes XP and XN start near 0.55 V
(C1 couples the electrodes' rise to 0.5 V), far above their operating point (REFS, 0.31 V). The
pseudo-resistors saturate at a few tens of pA, so the inputs take about 80 ms to come down at the
fast end; meanwhile OUT swings from 0.57 V to the low rail and back, passing through VREF at about
25 mV/ms near 4 ms, long enough to fill a 1 ms window. At the 10 Hz point (19 pS, about 1 pA) the
inputs' remaining 0.2 V would take seconds.
Fix: the hold needs OUT in the band for a whole 10 ms (the DC loop's time constant at the fast end is
under 1 ms): at tt the hold lets go at 78 ms and OUT stays in the band at the 10 Hz point;
t_settle_ms 79 (from the supply ramp's start, the tester's wait). The datasheet's power-up sequence
takes this rule.
