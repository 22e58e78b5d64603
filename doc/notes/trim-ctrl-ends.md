# trim bench: no true operating point at ff_hot for VCTRL at 0.7 VDD and above

Seen: the trim bench at ff_hot stopped in its final VCTRL search (70 C, 1.32 V, gcode 6, bcode 2):
the shared search (benches/include/find_ctrl.ctl) reads fL at VCTRL = 0 and VDD to learn which way
fL moves, and at VDD the guard refused every node-set level. By hand (same deck, op only): ctrl 0.6
converges (OUT 0.4984 V, G 74 mV above M in each cell); ctrl 0.7, 0.75, 0.8, 0.9, 0.95 and 1 give no
true operating point. At ctrl 1, vcm 0.35, Newton converges to OUT 0.474 V with G 48 mV below M in
all three cells (RP: M 0.380, G 0.332, N1 0.332 V): with XMC off, nothing holds G above M there.
The tester's search at 27 C and 1.2 V on the ff process reaches VDD without trouble. The stability
bench fails the same way at ff_hot for its ctrl = 1 points (4 of 8 runs, schematic, signoff sim).
Cause: in the pseudores cell (not in this bench); to be read by its owner, with the guard's rule G
above M.
Fix in the trim bench: its own search reads the direction from VCTRL 0.25 and 0.5 VDD, never from
the ends; a point without a true operating point counts as outside the working range and the
bracket moves away from it (no figure comes from it); fL must be monotonic over the points that
work, and the point kept within 20% of 10 Hz. ff_hot final search: 0.25 395 Hz, 0.5 36.9 Hz, 0.5625
12.2 Hz, 0.5703 10.5 Hz (kept), 0.75 no operating point.
