# caparray layout: DRC failures met on the way to a clean first cut

Each seen in `signoff run signoff/caparray.toml --only drc,lvs` (the kit's KLayout deck).

1. **M2.b on the kit's MOS generator (48 errors).** A 0.5 um NMOS with a gate contact and Via1 on
   drain, source and gate: the generator's Metal2 pads on drain and gate sit 0.12 um apart corner to
   corner (Magic's own DRC passes them). Fix: the devices are generated without Via1
   (`viagate 0 viasrc 0 viadrn 0`); the script puts Via1 low on the NMOS drain/source strips and on the
   lower gate contact (the PMOS mirrored), with Metal1 widened for the Via1 enclosure, so drain/source
   Metal2 and gate Metal2 are 0.24 um apart and leave in opposite directions.
2. **pSD.i / pSD.j (12 + 12).** Generating the devices with only one gate contact (`topc 0` or
   `botc 0`) pulls the guard ring's implant closer to the gate than the 0.30 um the two rules ask.
   Fix: both gate contacts kept.
3. **M1.d (48).** The gate contacts' Metal1 (0.26 x 0.16 um) is under the minimum area once no Via1
   sits on it. Fix: 0.42 x 0.22 um of Metal1 on both gate contacts of every device.
4. **NW.b (16).** The PMOS cells' n-wells, 0.55 um apart, and a strip drawn too short to merge them.
   Fix: one n-well under the whole PMOS row, as tall as the cells' wells.
5. **MIM.e / TM1.b (132 / 133).** The TopMetal1 bar that joins the small array's TAP straps sat 0.15 um
   from the first row's MIMs (MIM.e asks 0.6 um to any TopMetal1 edge) and formed a 0.35 um notch with
   the units' TopMetal1. Fix: the bar 1.64 um below the units' TopMetal1 (the array moved up 1.1 um).
6. **TM1.b (1): a TAP-VREF short.** The TAP via stack's TopMetal1 pad reached the small array's ring
   strap (VREF). DRC reported it as a notch before LVS would have. Fix: the stack lowered, its
   TopMetal1 1.64 um from both the ring and the XN bus's VREF shield.
