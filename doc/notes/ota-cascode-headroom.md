# ota: NMOS cascode in triode at ss_cold

Cause: with the cascodes lengthened to 8/2 um, MCA/MCB kept 0.078 V VDS at ss_cold 1.08 V (X1 =
VDD - VSG of the load, FA = VBN + Vgs(MCD) - Vgs(MCA) = 0.35 V), below its vdsat of 0.105 V,
while the sinks had 0.32 V against 0.17 V.
Fix: FA moved down by density: MCD 64/4 ng=16 (0.5 uA) against MCA/MCB 8/4 (1.1 uA), 9x the
density. ss_cold VDS: cascode 0.153 V (vdsat 0.105), sinks 0.283 V (vdsat 0.174); tt FA 0.254 V.
