# OUT at rest at ff_hot: the pseudo-resistors' well leakage over their floor conductance

Seen (hpf bench, schematic, signoff sim, ff_hot): the bench counted a grid point only with OUT within
20 mV of VREF, and printed out_dc_mv at its lowest counted fL, so the out_dc_rest row could never read
over 20 mV there: it read 19.83 mV. A scan of the control pin (ac bench's deck, ff_hot, operating
points at ctrl 0.1 .. 0.9) gave OUT - VREF -0.02 mV at ctrl 0.1, -2.6 mV at 0.4 and -22.9 .. -23.5 mV
from 0.5 to 0.9, where the cells sit at their floor. The hpf bench now prints the worst |OUT - VREF|
over all eleven grid points, counted or not: 23.50 mV, a miss.

Cause: one pseudores cell alone at ff_hot, both ends at 0.3 V, VCTRL = VDD, pushes 4.1 fA out of each
end (tt: 0.16 fA). M sits 2.6 mV above the ends: the isolbox's p-well (M) to n-ring (G) junction, 79 mV
reverse at ff_hot, feeds M. In the channel RP's and RF1's shares cancel (XP - REFS +6.3 mV, TAP - XN
-6.3 mV), and RF2 carries what reaches TAP from both cells: OUTS - TAP -19.7 mV.

Attempts (PFL, the floor current's device, cells/pseudores.sch; g_min from the pseudores bench,
out_dc from hpf, both ff_hot):
1. PFL 0.3/300 um: out_dc 16.60 mV (met), g_min 1.027 pS (row: at most 0.95 pS), fl_lowest 0.61 Hz.
2. PFL 0.3/330 um: out_dc 18.33 mV, g_min 0.956 pS (missed by 0.6%).
3. PFL 0.3/340 um (kept): out_dc 18.86 mV, g_min 0.873 pS: both met, with 6% and 8% margins.
The two rows pull against each other at ff_hot: the product of offset and floor is about 17 mV pS.
A larger margin needs less leakage on M: an n-ring held at M's own potential by a follower (no bias
across the p-well junction) or a smaller p-well. Note that the isolbox in the schematic is 10 x 5 um,
and a p-well holding M1 and M2 (0.3/40 um each) will be larger once the cell is drawn: the leak, and
this offset, scale with it. Not done yet.

## Fix: the isolbox's ring held at M (attempt 4, kept)

The crossing ff at 70 C and 1.08 V then read 20.96 mV (row out_dc_rest_1v08; g_min there 0.80 pS), so
the trade on PFL was out of margin. The leak itself is cut instead: cells/pseudores.sch puts the
isolbox's n-ring on its own node RING = G - VSG(MW), where MW is one 5/2 um unit of the follower MF
(four such units, same well at G), and MXW sinks out of RING a quarter of MF's own drain current,
mirrored by NDF (four 1/4 um units at MF's drain) and MXW (one unit). MW then runs at MF's current
density, RING sits at M's own potential with no bias across the p-well junction, and it follows M at
signal frequencies through MF and MW, so the well's capacitance stays off M (design review R19).

How it got there (each a signoff sim at one corner, or a scratch deck of the cell alone with every
MIM unit's series resistor at 1 kOhm; bias and pseudores as schematics, ota and caparray extracted):
- The cell alone at ff_hot, both ends at 0.3 V, VCTRL = VDD: 4.44 fA out of each end with the ring
  on G. An ideal source holding the ring at M gives 0.001 fA, and +-3 mV on it +-0.35 fA.
- MW a full copy of MF, PF doubled to feed it, MXW gated from the servo's D: 0.21 fA an end, OUT at
  rest at ff_hot 1.08 V 2.97 mV, but the channel's input noise rose from 6.22 to 6.65 uVrms at tt.
  Cause: E's noise (PD, MX) reaches G through PF, and a doubled PF doubled it; the cell alone with
  end A held by 4 pF read 10.96 against 9.80 uVrms at A. MW's branch at a half and then a quarter
  of MF's current (units, so that the densities match; scaled widths put RING 34 mV off M) brought it
  to 9.85 and 9.56 uVrms.
- MXW gated from D failed at power-up: D comes up before E, so the sink outran PF, MF was off (G at
  M), and RING = G - VSG(MW) fell 0.35 V under M; the startup bench at tt (1 us ramp) stopped on a
  time step too small at M (the kit's isolbox model is made for reverse bias). Looser tolerances
  did not help. A sink copied from E (PW, ND) kept pace with PF but at ss_cold E undershoots at
  power-up, G lags, and the settle bench stopped the same way, and the copy's own shot noise raised
  the cell's noise by 7%.
- Kept: the sink mirrored from MF's own drain current (NDF, MXW), so it can never exceed what MF
  carries, in transients as in steady state. NDF of 0.3/10 um units left MF too little headroom at
  ff_hot (g_cm_ratio 1.51, offset_rf2 20.7 mV); 10/4 um units left NDF's drain at 36 mV at the floor,
  so MXW passed more than a quarter and RING sat 20 mV under M (-2.8 fA an end); 1/4 um units put F
  at 0.13 V (ff_hot) to 0.30 V (ss_cold) at the floor: RING 5.3 mV under M at ff_hot, -0.64 fA an end.
- The servo's compensation CD from 10 x 10 to 30 x 30 um: with 10 x 10 the servo peaked near 1 kHz
  (the input noise bump near 1 kHz noted in the datasheet); the cell alone read 9.80 (ring on G), 8.24
  (this design) uVrms at A at tt, 13.63 and 10.46 at ss_cold.

- The crossings (make crossings, then the settle bench at each crossing, benches/crossings.toml) on
  that design: every row met, but the settle bench at x_ss_passives_bcs stopped at 1.11 ms on a time
  step too small at RF1's isolbox: at ss and 0 C the servo starts late (E still near VDD for about
  1.1 ms after power-up, PF off, MF at fA) and RING sat 0.1 to 0.17 V under M. MX at four units
  (0.3/10 um, m = 4) starts the servo sooner: the settle bench then passed at all nine crossings and
  at tt / ss_cold / ff_hot (71 ms at x_ss_passives_bcs, 42 / 82 / 28 ms at the three corners);
  g_max rises to 1.63 / 1.06 / 1.57 nS (the top end of the pin), g_min at ff_hot to 0.85 pS (row
  0.95), the noise at ff_hot 6.13 uVrms. Kept. Other variants that also passed both settle runs
  (CD 20 x 20 um; NDF and MXW of 0.5/10 um) were not run further.

Power-up: OUTS and TAP kick M up through the cell's capacitors faster than MF lifts G, so RING sits
under M for some us while MF carries little; the startup bench prints the largest such forward bias
(ring_fwd_max_mv, about 0.2 V, no row).
