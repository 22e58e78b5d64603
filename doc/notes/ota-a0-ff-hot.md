# a0 at ff_hot: the sinks at the edge of saturation, and XP following the folding node

Seen (ac bench, schematic, signoff sim, ff_hot): a0_db 93.9 dB against the project row's 96 (tt 96.96,
ss_cold 97.31), read at 0.05 Hz with VCTRL at the bench's mid setting (ctrl 0.5).

Attempt 1, the sinks' headroom (cells/ota.sch, MCD). Operating point at ff_hot: the folding sinks
MSA/MSB (24/40 um) sat at VDS 0.250 V against a vdsat of 0.231 V, gds 1.14 uS (0.58 uS at tt); the
folded node's resistance fell to 25 Mohm. MCD 64/4 um became 24/4 um (16 fingers kept): FA/FB rise
about 38 mV at ff_hot and 37 mV at ss_cold. ff_hot: sinks VDS 0.288 V, gds 0.68 uS; a0_db 95.04 dB
at ctrl 0.5. ss_cold: cascode VDS 0.149 V against vdsat 0.108 V (was 0.186 V), a0_db 97.20 dB.

Attempt 2, where the bench reads. The ac bench printed XP's share of XNO, 0.29 to 0.37, though its
comment said XP stayed at AC ground. Probing the AC solution (ac bench's deck, tt, 1 Hz): the folding
node FB moves 31.5 times XNO (it follows O1 through the cascode's finite gm ro, about 36), and M2's
gate-drain overlap (800 um wide) couples FB into XP, which between RP's corner (about fL/50) and
about 100 Hz is held only by its capacitors (C1p, C2p, the pair's gate). XP then carries 0.37 of XNO
and the loop gain over beta falls by about 3 dB (the OTA's own differential gain v(out)/(v(xp) -
v(xno)) reads 100.9 dB at tt, as the ota_ol bench). At ctrl 0.5 RP's corner lies far under 0.05 Hz,
so the reading sat in that region. Every gain row is read with VCTRL set for fL = 10 Hz (design
review R12); the ac bench now reads a0 there too, after the search for that VCTRL, still at 0.05 Hz
where RP holds XP (XP over XNO 0.09..0.16): a0_db 100.42 (tt), 100.26 (ss_cold), 98.45 (ff_hot).
The same loop gain read at 1 Hz with fL = 10 Hz is 96.9 dB at tt and 95.4 dB at ff_hot: in that band
the effective open-loop gain is the lower figure. A cascode with more gm ro (longer MCA/MCB, at the
cost of ss_cold headroom) would quiet FB; not tried.
