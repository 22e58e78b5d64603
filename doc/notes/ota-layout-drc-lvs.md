# ota layout: DRC and LVS failures on the way to the first cut

Each was seen in `signoff run signoff/ota.toml --only drc,lvs` on build/layout/ota.gds.

- LU.a (latch-up, 20 um from any PMOS active to an n-well tie): pair fingers of 50 um in one guard
  ring put the middle of each finger 25 um from the ring. Fix: two halves of 34 fingers of 25 um,
  each in its own ring (which also gives the 2-D common centroid).
- pSD.i / pSD.i1 (pSD enclosure of the PFET gate, 0.30 / 0.40 um): the pair drawn with only top gate
  contacts (botc 0) left the gate's lower end with too little pSD. Fix: both contacts (botc 1).
- M2.d (Metal2 area 0.144 um2): 0.3 um Metal2 pads of Via1-Via2 stacks on the guard-ring ties, and
  the rppd's end contacts. Fix: 0.4 um pads.
- M2.b (Metal2 space 0.21 um): (1) a 0.3 um Metal2 pad under each Via2 on a gate contact grew 5 nm
  past the generator's own pad, 0.2 um from the next row's contact; Via2 on a generator cell's Metal2
  now adds no Metal2 of its own. (2) conn_gates 1 on a two-finger row (NL4) draws a Metal2 bar 0.15 um
  from the drain strips; the row's two gate pads are now joined by the Metal3 stub. (3) The Metal2 jog
  from a pair dummy's gate to its outer strip left a 5 nm step against the generator's pad; the jog
  now covers the pad's left edge fully in height and stops at its centre.
- M3.b (Metal3 space): the guard-ring tie's stub at the ring corner ran 0.02 um from the gate stub of
  the narrow devices (pair XP strap, FOL). Fix: the tie runs on Metal1 from the ring to its bus (the
  leftmost of the column) and climbs there.
- M3.d: a channel track with one bus only was a 0.3 x 0.3 um square; tracks now run 0.5 um past their
  end buses.
- LVS, dummies: rows of a stack whose gates the generator joins through shared poly contacts
  (poverlap 1) keep the active rows' gate on the dummies; a dummy with drain and source at VSS but the
  gate at VBN is not a shorted device, and LVS counted 15 NMOS against 12. Fix: poverlap 0, a gate
  contact per row, dummies' gates at VSS.
- LVS, Cc: 2 cap_cmim in the layout against 1 (parallel merged): the generator joins a 2 x 2 array's
  units by column only. Fix: TopMetal1 and Metal5 bridges between the two columns, off the MIM area.
- LVS, rppd: no EXTBlock (111/0) in Magic's GDS, so no resistor. Fix: layout/ota_fix.py adds it (the
  resistor's PolyRes body and poly heads grown by 0.18 um, Magic's own cifoutput rule).
