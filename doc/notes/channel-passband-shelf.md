# The passband had a shelf: the pseudo-resistors were no plain conductance (fixed)

Seen: ac at tt (signoff sim, schematic, fL = 9.2 Hz) with the pseudores cell's first cut: the gain's
peak 46.384 dB against 45.884 dB at 1 kHz, peak_minus_1k_db 0.4998 (row <= 0.075); hpf found no
counted point above 305 Hz, the midband 0.6 to 1.0 dB over the channel's own; the trim bench read
gain_peak_db 46.49 and fh_hz 6717 at tt, both outside their rows, with gain_1k_db inside.
Cause (design review R21): the first cut's middle and gate nodes moved with time constants of their
own between 20 and 400 Hz, so the cell's admittance was not a conductance there: a doublet in the
attenuator (TAP/OUT 0.1977 at 20 Hz, 0.2005 at 1 kHz). With linear resistors in its place the
response had the ideal first-order shape (review's run, 0.068 dB).
Fix: the second cut (doc/notes/pseudores.md): M follows the ends' mean through capacitors, G follows
M, and the gate drive comes from a mirror, so the conductance is flat (19.3 pS from 1 to 100 Hz, 1.5%
higher at 250 Hz, in an AC run of the cell alone).
After (schematic, tt): ac peak_minus_1k_db 0.0506; trim gain_1k_db 45.946, gain_peak_db 46.008,
fh_hz 7425 (codes 7 and 6); hpf fl_highest_hz 502.9.
