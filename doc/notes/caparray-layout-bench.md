# caparray_ac read the array without the pseudores cells' series units

**Seen.** The block bench, run as the analog configuration's bench (signoff sim signoff/caparray.toml
caparray_ac --corner tt --schematic), printed gain_code8_db 48.714 dB: 2.7 dB over the channel's
gain.

**Cause.** The pseudores cell's second cut ties its middle node to both ends by big MIM units (74 fF
end to end), and the array's counts were cut to match: C2p and C2n hold 3 units, the fourth being RP's
and RF1's; C3 and C4 lost units for RF2's (doc/notes/caparray.md, second cut). The bench had kept
its first-cut form with no pseudores cell, so it read C1/C2 = 160/3 and a k without RF2.

**Fix.** caparray_ac stands in for the three cells with what the array sees of them: their four series
MIM units each (as in cells/pseudores.sch) and 0.1 Tohm DC paths through the middle node, RP from XP
to REFS, RF1 from TAP to XN, RF2 from OUTS to TAP, with REFS = VREF - 0.2 V and
OUTS = REFS + 0.86 (OUT - VREF) for the OTA's followers. Schematic, all three corners: 45.962 dB at
code 8, 46.374 at code 0, 45.617 at code 15, largest step 0.053 dB, monotonic.
