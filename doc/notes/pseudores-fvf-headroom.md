# Failure: G jumped at ff, 70 C, 1.32 V (flipped follower out of saturation)

Seen (bench pseudores, ff_hot, schematic, MS 0.3/10 um): g_held_ratio 2.58, with 38.8 pS at 70 C,
1.32 V against 19.3 pS at 1.08 V; X sat at 0.591 V with T at 0.619 V.
Cause: the follower's shunt MS sets X = VDD - VSG(MS), so X rises with VDD; at 70 C VSG(MS) is
small and MFV (drain X, source T) had 28 mV across it: it left saturation, IY no longer set VSG(MFV)
and T (hence ICTL) rose with VDD.
Fix: MS weaker, 0.6/30 um: X is 0.17 V under T at ff, 70 C, 1.32 V and 0.16 V above VSS at ss, 0 C,
1.08 V; g_held_ratio 1.64 at ff_hot. 0.3/30 um held too but cut the top end at ss_cold to 0.61 nS
(fL 323 Hz), since MS also carries ICTL at VCTRL = 0.
