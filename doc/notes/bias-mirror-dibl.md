# bias: LV NMOS mirrors read 25..35% high (mended)

Seen: bias_op at tt printed ib_ratio 1.89, core current 0.70 uA instead of 0.505 uA, IB/Icore 2.7
instead of 2.04, unequal trim steps (2.7..4.6%).
Cause: sg13_lv_nmos in weak inversion has strong drain-voltage dependence (DIBL). A one-device run
(28/4 um, VGS 0.2 V, tt) gives I(VDS 0.6 V)/I(VDS 0.2 V) = 1.26 (L 8 um: 1.20, L 16 um: 1.15);
sg13_hv_nmos gives 1.01. The core diode MN2 sat at 0.175 V, MN1 at PG = 0.67 V and the outputs at
about 0.6 V, so MN1 and the outputs carried 25..35% more than MN2: the core ran at ln(K x 1.3), and M
and the bit weights followed each branch's VDS.
Fix: core mirror MN1/MN2, output units MO0..MO4 and the release XMREL are sg13_hv_nmos (same 1/4 um
fingers). Headroom holds at ss_cold (NG 0.62 V, PG 0.48 V at 1.08 V). Then n was fitted at tt
(1.551) and R1 set to 216.5 um for IB 1.0 uA at factor 1: ib_ratio 0.9996 at tt, 0.968 ss_cold,
1.036 ff_hot.
