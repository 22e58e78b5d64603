# Crossings: at 70 C, OUT sits 23 to 26 mV from VREF at the control pin's top end

Seen (bench hpf, schematic, `signoff sim benches/crossings.toml hpf --corner X --samples 0`, make
crossings at fb4dd10): the hpf grid's OUT - VREF at rest, VCTRL = ctrl x VDD, mid codes:

| corner | ctrl 0.4 | ctrl 0.5 | ctrl 0.6 .. 1 | fL at ctrl 1 | out_dc_mv printed (row out_dc_rest, 20 mV) |
|---|---|---|---|---|---|
| x_ff_70c_108 | 0.37 mV (fL 7.9 Hz) | 3.8 mV (0.68 Hz) | 25.2 .. 26.0 mV | 0.34 Hz | 19.92 (ctrl 0.530, fL 0.49 Hz) |
| x_ff_passives_wcs | 2.5 mV (0.83 Hz) | 22.8 mV (0.33 Hz) | 23.0 .. 23.5 mV | 0.32 Hz | 19.98 (ctrl 0.453, fL 0.39 Hz) |
| ff_hot | 2.6 mV (1.02 Hz) | 22.8 mV (0.40 Hz) | 23.0 .. 23.5 mV | 0.40 Hz | 19.83 (ctrl 0.452, fL 0.49 Hz) |
| x_ss_70c_108 | 0.62 mV (4.0 Hz) | 7.7 mV (0.30 Hz) | 18.4 .. 19.7 mV | 0.11 Hz | 19.61 (grid ctrl 0.8, fL 0.11 Hz) |
| x_ss_70c_132 | 5.4 mV (0.42 Hz) | 17.5 mV (0.13 Hz) | 18.5 .. 18.7 mV | 0.12 Hz | 18.71 (grid ctrl 0.7, fL 0.12 Hz) |
| 0 C crossings | under 0.16 mV | under 0.26 mV | under 0.42 mV | | under 0.40 |

Cause: leakage times R (design review R2). At 70 C the leakage of the wells and junctions on the
high-impedance nodes, flowing through the pseudo-resistors at their floor conductance (fL 0.1 to
0.4 Hz), moves OUT. At 0 C the same points stay under 0.5 mV. Below fL of about 1 Hz the offset rises
to its floor value. At fL = 1 Hz, the architecture's budget point (within 20 mV at fL = 1 Hz, 70 C),
every crossing stays under 8 mV: that is the larger of the two grid points either side of 1 Hz, and
it is reached at x_ss_70c_108. The leak was not traced to a device here.

What the rows see: hpf counts a grid or bisection point only with OUT within 20 mV of VREF, and it
prints out_dc_mv at the lowest counted fL. Where the pin's top end is more than 20 mV off, the lower
end of the range is bisected to the 20 mV edge, and out_dc_rest reads 19.83 to 19.98 mV, met
(x_ff_70c_108, x_ff_passives_wcs, ff_hot). By the bench's own rule the row cannot read above 20 mV.
f_lower_lowest is met at that edge (0.39 to 0.49 Hz against 1 Hz). On ff at 70 C, OUT's offset
exceeds 20 mV for VCTRL above about 0.45 to 0.53 x VDD, and the datasheet would need to say so. This
is a question for the rows, not a failure of the run. The bench is not changed here.
