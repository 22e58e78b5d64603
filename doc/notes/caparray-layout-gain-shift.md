# caparray layout: the drawn array raised the code-8 gain by 0.15 dB

**Seen.** First draw that passed DRC and LVS: caparray_ac gain_code8_db 46.110 extracted against
45.962 on the schematic at tt (signoff sim signoff/caparray.toml caparray_ac --corner tt, with and
without --schematic); 46.100 at ss_cold, 46.127 at ff_hot. The row's window is the schematic value
+-0.15 dB (45.81..46.11), so ff_hot failed and tt sat on the edge. TAP carried 381 fF of wiring
capacitance (VREF 280, OUT 54, VSS 36), where the schematic had estimated 3 fF.

**Cause.** The kit's extraction gives every unit a fringe from its TopMetal1 (over the Vmim) to its
own Metal5 plate: about 0.8 fF on a big unit (1.0%) and 0.35 to 0.45 fF on a small one (5 to 6%).
Alike on every unit of a size, that leaves C1/C2 and k nearly where they were; what moves them is
what is not alike:
- TAP to AC ground that C4 does not share: C3 units beside the VREF ring and under the TAP bar got
  0.44 fF each against 0.35 fF on a C4 unit, and the TAP bar and the straps in its gap see the
  substrate (TAP-VSS 36 fF). Ctot grew 6.3%, C4eff 4.8%: k 1.5% low, +0.13 dB.
- C1n's units carry their fringe in the array, while C2's fourth unit sits in the pseudores cell (in
  the bench an ideal stand-in): C1n +1.05%, C2n +0.8%, +0.02 dB.

How this was found: signoff's tt deck of caparray_ac rerun by ngspice with groups of the extracted
wiring capacitors deleted from its cells.spice (all of them: 45.964 dB, the schematic's value; all
but TAP's; all but those on XP and XN; single pairs).

**Fix (in the layout).**
- The small array's ring stands 3 um further from the active units (TAP-VREF -18 fF).
- C3 columns tie to the top ring only; only the runs cut off below a bank unit go down to the lower
  ring, under the TAP bar (TAP-VREF -21 fF).
- The big array's halves are P/N complements, so XP and XN each have one edge column beside the ring
  (XP-VREF was 19 fF over XN-VREF, now 51.5 against 49.5 fF).
- The small array's Metal5 tabs are 2.4 um wide, under the whole TAP strap (TAP-VSS -7 fF, TAP-VREF
  +24 fF, shared alike by C3 and C4 units; the gain unchanged, 46.112 dB).

Tried and not kept: a TopMetal2 bar over per-column TopVia2 in place of the TopMetal1 bar (TAP-VREF
-13 fF, TAP-VSS +10 fF, the gain unchanged); Metal5 tabs moved from under the TAP straps to the plate's
side (more fringe, TAP +17 fF); each run's plates joined and widened to 3.66 um, 0.24 um from the
next column (-0.015 dB, TAP-VSS -10 fF, but OUT-VREF +168 fF on the OTA's output).

**Now.** 46.071 / 46.063 / 46.082 dB at tt / ss_cold / ff_hot (extracted, signoff run
signoff/caparray.toml), +0.10 to +0.12 dB over the schematic, inside the window with 0.028 dB to spare
at ff_hot. With the deleted-capacitor reruns at tt (all deleted: 45.964 dB): TAP's own wiring
+0.087 dB, XP's and XN's +0.084 dB, TAP-XN (the in-array fringe of C2n) -0.063 dB. The trim absorbs
the shift; what is left for the design (not part of this work): take about 9 units out of C3 in the
schematic for the TAP wiring once the pseudores cell is drawn with the same units (its series units
then carry the same fringe), or draw the TAP bar and straps where they couple to C3 and C4 in the
ratio k.
