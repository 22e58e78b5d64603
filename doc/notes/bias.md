# bias: constant-gm bias, start-up, 4-bit trim mirror

Ports: `.subckt bias VDD VSS BT0 BT1 BT2 BT3 IB` (IB: the block sinks the current from the pin, the
OTA's diode-connected LV PMOS on it; BTi static 0/VDD, BT0 the LSB).

## Topology and sizes
- Beta multiplier: MP1 (sg13_hv_pmos 192/1 um, 8 fingers, diode, well at VDD) is the gm-setting
  device at the OTA pair's density (0.505 uA / 192 um = 2.6 nA/um). MP2 = 4 x MP1 (K = 4, 32
  fingers), source and well at RS, R1 (rppd w 0.5 um, l 216.5 um, b 0, body VSS, 110.1 kohm at tt)
  from VDD to RS. NMOS mirror MN1/MN2: sg13_hv_nmos, 28 fingers of 1/4 um (weak inversion).
- Output: IB = sum of sg13_hv_nmos units on NG, fingers 1/4 um: fixed 41 fingers (20.5 units), bits
  2/4/8/16 fingers; each branch has a series sg13_hv_nmos switch (L 1 um, fingers as its branch;
  the fixed one always on). The switches also act as cascodes: every unit drain sits at one voltage
  (0.53 V at tt). M = 55.4/28 = 1.979 (core to IB at factor 1).
- Start-up: MPU (hv_pmos 0.5/40 um, gate VSS, 56 nA at tt) pulls SU up; XMINJ (hv_nmos 1/2 um)
  pulls PG down while SU is high; XMREL (hv_nmos 8 fingers on NG) pulls SU to VSS once the core runs.
- Prediction (R16): IB_pred = M x factor(code) x n UT ln(K)/R, n = 1.551 (fitted at tt, bench
  bias_op), K = 4, M = 55.4/28, factor(code) = (20.5 + code)/27.7, R from a separate rppd
  0.5/216.5 um b 0.
- Probes: IB is carried by XMS0..XMS4 into XMO0..XMO4 (read it at the OTA's diode); injector
  @n.xdut.xminj.nsg13_hv_nmos[ids].

## Figures, schematic
bias_op (schematic), tt: ib_ua 1.028 (code 8; IB 0.999 uA at factor 1), ib_code0_rel 0.7401,
ib_code15_rel 1.2816 (the factor's 1.282x end, 1.4% under 1.30x), max_step_pct 4.878, min 2.898,
absolute steps 36.07 nA, spread 0.004%, ib_ratio 0.9996, inject_pct 1.0e-6, idd_ua 2.10, icore 0.506 uA,
R 110.1 kohm, SU 16 mV.
bias_op, ss_cold: ib_ua 0.828, ib_ratio 0.968, code0/15 rel 0.7401/1.2816, idd_ua 1.67, inject 2e-8 %.
bias_op, ff_hot: ib_ua 1.343, ib_ratio 1.036, code0/15 rel 0.7401/1.2816, idd_ua 2.76, inject 7e-5 %.
bias_startup (schematic), t_start_us (VDD at 90% to IB within 10% of its prediction for good):
tt 1.53 (tramp 1 us) and 0 (1 ms: IB settled at VDD 0.68 V, before the 90% point); ss_cold 1.99 / 0
(at 0.75 V); ff_hot 1.30 / 0 (at 0.60 V). ib_ratio and inject_pct at the end as in bias_op.
Failures met and mended: doc/notes/bias-mirror-dibl.md, doc/notes/bias-switch-leakage.md.
Planted fault (XMREL removed from the netlist, tt, both ramps): IB 2.74 uA, ib_ratio 2.66,
inject_pct 328, t_start_us 1e6 (never settles): caught.
