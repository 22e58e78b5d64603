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
