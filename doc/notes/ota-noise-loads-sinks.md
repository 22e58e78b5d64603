# ota: folded-cascode loads and sinks over their noise line

Cause: per-device input-referred totals at tt (1 Hz..7.5 kHz) of the first cut: PMOS loads 4/10
2.46 uVrms each, pair 2.23 each, sinks 24/20 about 2.1 each, all flicker-dominated: 5.7 uVrms.
Fix: loads 8/20 (4x area, lower gm/I): 1.37 each; sinks 24/40 (2x area, lower gm/I): 2.24 -> 1.51
each. OTA now 4.28 uVrms at tt, the pair (2.24 each, 1.73 of it flicker) the largest.
