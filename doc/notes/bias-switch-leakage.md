# bias: off trim switches leaked into IB (mended)

Seen: with the HV NMOS mirror, code 0 read 0.7450x instead of 0.7401x and code 15 1.2769x instead of
1.2816x; the unit currents themselves were equal to 0.2%.
Cause: the series switches were sg13_lv_nmos (L 0.5 um, then 2 um). Off (gate and source near 0 V,
drain at IB about 0.7 V) each leaked about 0.19 nA per um of width, so an off bit still passed
about 1% of its weight: 5.8 nA at code 0, and IBnom (IB(8)/factor(8)) carried the leakage of bits
0..2. Longer L did not help (the leakage follows the low threshold, not L).
Fix: the switches are sg13_hv_nmos, L 1 um (off leakage in the fA), gate at BTi or VDD. On, they sit
in saturation as cascodes (unit drains at 0.53 V at tt), which also holds every unit at one VDS.
Result: code 0 0.7401x, code 15 1.2816x, absolute steps equal to 0.004% at tt, ss_cold and ff_hot.
Also: the LV NMOS injector XMINJ leaked 0.67% of IB at ff_hot with its gate at 26 mV; it is
sg13_hv_nmos now (7e-5 % at ff_hot).
