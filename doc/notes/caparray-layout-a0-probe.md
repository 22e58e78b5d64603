# The ac bench's A0 reads 78 dB on the drawn caparray: XP couples to the probe's network side

**Seen.** The channel's ac bench at tt with the extracted caparray (a scratch copy of
signoff/neuramp.toml with `[[cell]] name = "caparray", layout = "build/layout/caparray.gds"`, and
build/mim_r1.ngs written by mim_r1.awk from build/extracted/caparray.spice; neither change is
committed): a true operating point, ib_ratio 0.9995, gain_1k_db 46.200 (schematic 46.099), codes
0 / 7 / 8 / 15 46.606 / 46.249 / 46.200 / 45.858 dB, peak_minus_1k_db 0.055; but a0_db 78.09 against
96.96 on the schematic. The bench's own line: loop gain 44.7 dB (schematic 64.0), beta -33.4 dB,
"XP over XNO" 1.003 (schematic 0.363).

**Cause.** The drawn array couples XP to XN by 74.8 fF (TopMetal1 sidewalls of neighbouring XP and XN
columns, 17 column boundaries), 0.6% of XP's capacitance. The bench breaks the loop between XN (the
network's node) and XNO (the OTA's pin) and injects there, so XN carries the injected volt while XNO
carries only the loop's error. Through the coupling XP then follows XN, not XNO: with c = 0.006 and
beta A0 = 1600 at 0.05 Hz, the return ratio at that break is beta A0 / (1 - c beta A0), about
1600 / 8.6, and Tv / beta reads A0 / 8.6 (-18.7 dB). In the closed channel XN and XNO are one node:
the same coupling only takes 0.6% off the loop gain. At the loop's crossover (stability bench) c beta A
is 0.006 and changes nothing.

**Fix (not made: benches/ac.sp is not part of this work).** Read A0 in the same probe run from the
OTA's own pins, v(out) / (v(x1.xc.xp) - v(xno)), or subtract XP's share before dividing by beta. The
layout cannot bring c under the 6e-5 the present method needs (0.75 fF between inputs that sit side by
side in a common-centroid array).
