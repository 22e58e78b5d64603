# settle bench: a transient stopped and resumed at a rail lost its time step

Seen: settle at tt (signoff sim, schematic), first cut: one transient from discharged nodes (uic),
stopped every 1 ms (`stop when time > t`, `resume`) to read the SoC's rule. At the 20th resume, with
OUT railed low (8 mV) and OUTS at 0.5 mV while XP and XN came down from 0.55 V, ngspice stopped:
"Timestep too small; time = 0.020005, timestep = 6.25e-17: trouble with
x1.xc.xrf1.xd1.xdpwdnw ... dinner" (RF1's isolbox diode). The same start run in one piece to 50 ms
passed that point without a complaint (OUT back at 0.468 V at 50 ms).
Cause: the resume, not the circuit: the solver restarts its step after each stop, and at that stiff
moment the restart did not recover.
Fix: two transients, each in one piece: the first holds the fast end for 250 ms and gives the end of
the hold (the first 1 ms step over which OUT stayed within 20 mV of VREF); the second, the same start,
moves the pin there and runs on (settle at tt: hold ends at 53 ms, OUT within 14.9 mV over its last
ms in both records). Every bench that resumes checks that the record reached the point it stopped
for, and prints no figure when it did not (channel, settle).
The channel bench still resumes every 20 ms, in periodic steady state, where it has not failed at tt.
