# stability: a phase margin of 442 degrees

Seen (signoff run signoff/neuramp.toml, extracted ota and caparray, every corner): pm_deg read 441.7
to 444.9 deg at every ctrl = 0 run (the pin's fast end, fL near 500 Hz), and 87 to 88 deg at ctrl = 1;
the schematic had read 82.1 deg at ctrl = 0. The row (at least 60 deg) passed on a reading that was no
phase margin.
Cause: the bench reads the loop's phase with cph, continuous from 1 Hz; with fL near 500 Hz the phase
below the band turns through a whole turn more than on the schematic, and the margin came out 360 deg
high.
Fix: the phase at the crossing is wrapped into (-360, 0] deg before the margin is taken, so the margin
lies in (-180, 180] deg and a whole turn can no longer pass an unstable loop. tt, extracted core:
81.65 to 88.09 deg over the eight ends.
