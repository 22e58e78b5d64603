# bias: LV NMOS mirrors read 25..35% high (open, not yet mended)

Seen: bias_op at tt printed ib_ratio 1.89, core current 0.70 uA instead of 0.505 uA, IB/Icore 2.7
instead of 2.04, unequal trim steps (2.7..4.6%).
Cause: sg13_lv_nmos in weak inversion has strong drain-voltage dependence (DIBL). A one-device run
(28/4 um, VGS 0.2 V, tt) gives I(VDS 0.6 V)/I(VDS 0.2 V) = 1.26 (L 8 um: 1.20, L 16 um: 1.15);
sg13_hv_nmos gives 1.01. The core diode MN2 sits at 0.175 V, MN1 at PG = 0.67 V and the outputs at
about 0.6 V, so MN1 and the outputs carry 25..35% more than MN2: the core runs at ln(K x 1.3), and M
and the bit weights follow each branch's VDS.
Fix (next cut): equalise the drain voltages (an LV NMOS cascode on MN1 and on the output units,
with MN2's drain held at the same VDS by a matching cascode diode), or use sg13_hv_nmos mirrors if
the ss_cold headroom (VSG MP2 + IR + VGS) allows; then fit n at tt.
