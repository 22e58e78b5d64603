# ota: A0 short by the NMOS output conductance

Cause: A0 was 91.4 dB tt, 85.9 ss_cold. Operating point at tt: the LV NMOS sinks (24/20) showed
gds 0.83 uS at 3.2 uA and the second-stage sink MN2 (12/20) 0.31 uS at 1.7 uA, 15x its PMOS MP2;
the 4/1 cascode gave gm ro of only 21, so the folded node saw 25 Mohm and the second stage a gain
of 38. At ss_cold 1.08 V the cascode was close to triode (see ota-cascode-headroom.md).
Fix: sink unit (MBD, MSA, MSB, MN2) 4/40 instead of 4/20, cascodes 8/4 instead of 4/1, PMOS loads
8/20 and MP2 12/20 (density kept): A0 99.9 tt, 100.7 ss_cold, 94.5 ff_hot. A thick-oxide NMOS sink
was tried and dropped: VBN rose to 0.80 V and left no room for the cascode.
