# bias: constant-gm bias, start-up, 4-bit trim mirror (first cut, NOT yet working to spec)

Ports: `.subckt bias VDD VSS BT0 BT1 BT2 BT3 IB` (IB: the block sinks the current; BTi static, BT0 LSB).

## Topology
- Beta multiplier: MP1 (sg13_hv_pmos 192/1 um, 8 fingers, diode, well at VDD) is the gm-setting
  device at the OTA pair's density (0.505 uA / 192 um = 2.6 nA/um). MP2 = 4 x MP1 (K = 4, 32
  fingers), source and well at RS, R1 (rppd w 0.5 um, l 190 um, b 0, body VSS, about 96.6 kohm) from
  VDD to RS. NMOS mirror MN1/MN2 (sg13_lv_nmos, 28 fingers of 1/4 um) forces equal branch currents.
- Output: IB = sum of NMOS units on NG, 1 um fingers, L 4 um: fixed 41 fingers (20.5 units), bits
  2/4/8/16 fingers, each with a series switch (LV NMOS, L 0.5 um, fingers as its branch; the fixed
  branch has an always-on one). M = 55.4/28 = 1.979 (core to IB at factor 1).
- Start-up: MPU (hv_pmos 0.5/40 um, gate VSS) pulls SU up; XMINJ (lv_nmos 1/2 um) pulls PG down
  while SU is high; XMREL (lv_nmos 8 fingers on NG) pulls SU to VSS once the core runs.

## Figures, bench bias_op, schematic, tt (first run)
ib_ua 1.906 (code 8; target 1.029), ib_code0_ua 1.395, ib_code15_ua 2.345, ib_ratio 1.89 (FAIL,
0.9..1.1), ib_code0_rel 0.753, ib_code15_rel 1.266, max_step_pct 4.62, min_step_pct 2.72 (FAIL:
steps not equal), inject_pct 0.014, idd_ua 3.61 (budget about 2.5), core 0.70 uA, pull-up 56 nA,
R 96.6 kohm, SU 11 mV (released).
Cause of the misses: see doc/notes/bias-mirror-dibl.md. n in the bench (1.332) is a placeholder,
not yet fitted. bias_startup.sp is not written yet.
