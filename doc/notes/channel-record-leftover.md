# channel bench: the slow leftover in every record was the bench's own pin step (R34)

Seen (design review R34): the channel bench's records at 0.1, 0.3 and 0.5 Vpp read OUT's mean shift
8.2 / 10.1 / 14.5 mV at tt, and a record with a 1 mVpp tone on the same schedule still moved -4.71 mV
over 50 ms at 91 ms, with a time constant of about 108 ms.

Cause, found with scratch decks at tt (signoff sim on a copy of the bench, extracted ota and caparray,
bias and pseudores as schematics, the cell before FS): the bench held VCTRL at its fast end for 20 ms
and then moved it to the 10 Hz point in 1 ms. With no tone at all, at that move the three cells' gates
G fell 0.19 V (0.805 to 0.619 V within 1 ms), their middle nodes M fell 38 mV and came back, and the
gates' charge moved OUT from 500.06 to 514.96 mV. OUT then came back 12.7 / 9.0 / 6.0 / 3.8 / 2.0 /
1.3 mV above rest at 50 / 91 / 141 / 200 / 300 / 400 ms: the DC loop (C4eff/G, about 60 ms at 19 pS)
and, later, XP's own pole (RP into 13.5 pF, about 0.7 s; XP itself sat 0.7 mV low and crept back), so
the time constant grew from about 120 to 150 ms. Each tone record carried this leftover on top of
its own shift: it was a bench artefact, not the channel's shift under signal.

With the tone on the same fast-end schedule the two did not simply add: at 0.5 Vpp the difference
between the tone record and the no-tone record went through -40.6 mV at 31 ms and settled near
7.8 mV at 141 ms, then crept down to 7.0 mV at 241 ms (the cell's shift at its fast end is not its
shift at 19 pS).

Fix (bench): every record starts from the true operating point at the 10 Hz point and the pin is not
moved during a record. From there, at 0.5 Vpp, OUT's mean rose 3.66 / 5.08 / 5.66 / 5.99 / 6.19 /
6.30 mV over rest at 51 / 101 / 151 / 201 / 251 / 291 ms (a fast part and a slow tail), so the
check that reads a record was tightened from 2 mV to 0.5 mV over 50 ms, with the remainder of an
exponential approach (from the last two moves) added to the reading; a record with no tone runs on
the same schedule to the latest reading, and the figure is the difference over the same window.
Channel bench at tt with the FS cell (signoff sim, same build): out_dc 0.26 / 1.56 / 3.49 mV at
0.1 / 0.3 / 0.5 Vpp, read at 51 / 111 / 151 ms; the no-tone record 0.08 to 0.16 mV under rest; 4.1
CPU minutes for the bench against about 6 in the fast-end form at 300 ms a record.
