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
the trade on PFL was out of margin. The leak itself was cut instead: cells/pseudores.sch now puts the
isolbox's n-ring on a node RING = G - VSG(MW), where MW is a diode-connected unit of MF (same well, at
G) carrying the current of one MF unit (MXW, a unit of MX, sinks it). RING then sits at M's own
potential with no bias across the p-well junction, and follows M at signal frequencies through MF and
MW, so the well's capacitance stays off M (design review R19).

Figures (signoff sim, bias and pseudores as schematics, ota and caparray extracted):
- The cell alone at ff_hot, both ends at 0.3 V, VCTRL = VDD, every MIM unit's series resistor at 1
  kOhm (scratch deck): 4.44 fA out of each end with the ring on G, -0.46 fA with the ring on RING
  (RING 3.9 mV below M: MW's VSD is only 79 mV at the floor); an ideal source holding the ring at M
  gives 0.001 fA, and +-3 mV on it +-0.35 fA.
- hpf at ff_hot, vdd 1.08: out_dc_mv 3.26 mV (was 20.96), fl_lowest 0.42 Hz, fl_highest 543 Hz.
- pseudores bench: g_min 0.78 pS at ff_hot (row: at most 0.95), offset_rf2 6.23 mV at ss_cold and
  4.49 mV at ff_hot (row: at most 10; 4.71 and 3.93 before), g_max 1.17 nS at ff_hot (0.77 before: MX
  is now two units, and carries more at the servo's top end).
- noise bench: 6.21 uVrms at tt, 6.83 at ff_hot (6.22 and 6.83 before).

A first cut of the fix failed on noise: MW as a full copy of MF, with PF doubled to feed it, raised the
channel's input noise at tt from 6.22 to 6.65 uVrms (ff_hot would have missed 7.0). Cause: E's noise
(PD and MX, the servo's mirror) reaches G through PF, and a doubled PF doubled it, while MXW, driven
from D, does not carry E's noise to cancel it; the cell alone with its end A held by 4 pF read 10.96
against 9.80 uVrms, 20 to 40% more density from 60 Hz to 8 kHz. Fix: MW's branch at half MF's
current, in units: PD and PFR two units of 0.5/10 um, PF three, MF and MFR two units of 10/2 um, MW
one, MX two units of 0.3/10 um, MXW one. The cell alone then reads 9.85 uVrms, RING 0.13 mV off M at
19 pS at tt. A quarter-current branch drawn with scaled widths in place of units read 9.82 uVrms but
put RING 34 mV off M (narrow-width effects), so units it is.
