# hpf bench: the grid decided the range's ends (R24), and where the gate now ends it

Seen: the first hpf counted 11 grid points 0.1 VDD apart against a fixed 46.0 +- 0.5 dB gate on the
response's peak, so each end of the range was a grid point and the band-pass loss itself failed
the gate near 400 Hz (design review R24).
Fix: the grid only brackets; each end that is not an end of the pin is found by 6 bisection steps;
a point's midband is its peak corrected for the band-pass loss, 20 log10(1 + fL/fH) for first-order
cutoffs, against the channel's own midband (the grid point with fL nearest 10 Hz).
Figures, hpf at tt (signoff sim, schematic): own midband 46.386 dB (ctrl 0.5, fL 5.06 Hz). Grid
ctrl 0 / 0.1 / 0.2: fL 729 / 616 / 412 Hz, fH 7521 / 7387 / 7109 Hz, corrected midband 47.39 /
47.26 / 47.02 dB: not counted. ctrl 0.3: 171 Hz, 46.69 dB, counted. Bisection: fl_highest_hz 304.9
at ctrl 0.2391; fl_lowest_hz 0.3426 at ctrl 1 (the pin's end), out_dc_mv 0.564.
What it shows: at high fL the channel's response is not the product of a first-order high-pass and
low-pass: its raw peak (46.59 dB at ctrl 0) already lies above the own midband, and fH moves up 10%.
The gate counts the band-pass loss that the ideal shape has, no more, so the range ends near 305 Hz
(row >= 200 Hz). The excess is the same attenuator shelf as R21 (ac peak_minus_1k_db 0.50 dB at
fL 10 Hz); it belongs to the pseudores cell's redesign, not to this bench.
