# fH on centre: the 6.85 kHz was the passband's peak, and the bias word cannot hold both R22 and R33

Seen: design review R22 gave code 8 at 6.85 kHz (tt), 5.56 (ss_cold), 8.24 (ff_hot), and asked for
code 8 within 3% of 7.5 kHz at tt and every corner's trimmed bias code in 2..13 (R33).

Cause, first part: the 6.85 kHz is the -3 dB point below the response's peak, and the passband is
not flat (R21). AC at tt, gcode 8, bcode 8, VCTRL for fL = 10 Hz (schematic, trim bench's final deck
run by hand): 1 kHz 45.88 dB, peak 46.38 dB at 69 Hz, -3 dB below the peak at 6.84 kHz; the
first-order cutoff fitted from the 1 kHz and 7.5 kHz gains is 7.61 kHz. The same deck with every
pseudores cell replaced by a linear 53 Gohm resistor (an experiment, not a design): peak 0.063 dB
over 1 kHz, -3 dB point 7.63 kHz, fitted 7.63 kHz. So gm1 over Cc already put code 8 at 7.61 kHz
(+1.4%); with the pseudores cells in, the gain falls 0.5 dB from 69 Hz to 1 kHz, and every trimmed fh_hz
reads about 10% low until R21 is fixed. Moving gm1/Cc up by the 9.5% that 6.85 kHz asks would give
8.3 kHz at code 8 and ff_hot would trim to code 0 or 1.

Cause, second part: the trim is made at 27 C and 1.2 V on each corner's process and passives, and
fH follows 1/(R C) of the bias rppd and the MIM Cc: ss_cold has both at wcs, ff_hot both at bcs.
Trim bench records (two-tone fit, gcode 8, bcode 8, Cc 57 x 57 um): tt 7601 Hz, ss_cold 6262
(0.824 x), ff_hot 9407 (1.238 x); ff over ss 1.502 (passives alone: 1.1^2/0.9^2 = 1.494). fH moves
with the bias factor (20.5 + code)/27.7 to the power 0.96 (bcode 14 to 15 at ss_cold, 2 to 3 at
ff_hot). With the procedure's nearest-code pick, ss_cold picks 13 or less only if code 8 at tt (gcode
8) sits above 7.77 kHz, and ff_hot picks 2 or more only below 7.87 kHz: +3.6% to +4.9% over 7.5
kHz. R22's 3% and R33 cannot both hold with a linear 4-bit word whose step is at most 5% (R9): the
word's centre in fH, between codes 1.5 and 13.5, is code 6.85, not 8.

Runs (trim bench, signoff sim, schematic), words picked tt / ss_cold / ff_hot:
- Cc 57 x 57 um (4.87 pF): bcode 8 / 14 / 2; code 8 at tt 7601 Hz (+1.3%). R22 met, R33 missed at
  ss_cold (needs code 14.3 of 15).
- Cc 56.2 x 56.2 um (4.74 pF): bcode 7 / 13 / 2; code 8 at tt 7822 Hz (+4.3%). R33 met; ss_cold
  needs code 13.3 and ff_hot 1.6, each about 1.6 codes from the word's ends.

Fix taken: Cc 56.2 x 56.2 um, the word centred on the corners' spread (R33) rather than code 8 on
7.5 kHz (R22's reading is +4.3%; tt trims to code 7 at 7469 Hz first-order). To have both, the plan
would ask code 7 within 3% at tt (7466 Hz here), or the bias block would need a wider word. After
the change, benches/blocks/ota_ol.sp at tt: A0 100.86 dB, loop crossing at beta 1/225 7686 Hz (was
7476), pm 87.4 deg, vni 4.09 uVrms (OTA alone), unchanged but for the crossing; stability at tt:
pm_deg 80.1 deg worst (bcode 0, ctrl 0, gcode 0; was 79.8).

Open: R21 (the pseudores cells' passband slope) fails gain_peak (46.45 to 46.52 dB) and f_upper
(6589 to 6717 Hz, -3 dB below the peak) at every corner, while gain_1k (45.97 to 45.99 dB) and the
first-order cutoff after trim (7258 to 7503 Hz) sit where they should.

## After the pseudores cell's second cut and the caparray's new counts (trim bench, schematic)
The passband shelf is gone (doc/notes/channel-passband-shelf.md), so gain_peak and f_upper are met at
every corner, but the words moved: with the cells' series capacitors in C2 and k, fH at a given code
rose about 2% (tt trims to code 6, code 8 then reads about +6.5% over 7.5 kHz). Words picked
tt / ss_cold / ff_hot, each a trim bench run per corner:
- Cc 56.2 um (kept): bcode 6 / 12 / 1; fh_hz 7425 / 7264 / 7345; gain_1k_db 45.946 / 45.945 / 45.985.
  R33 missed at ff_hot (code 1).
- Cc 57.2 um: bcode - / 14 / 2 (tt not run); fh_hz 7424 (ss_cold), 7461 (ff_hot). R33 missed at ss_cold.
- Cc 56.7 um: bcode 7 / 13 / 1; fh_hz 7561 / 7346 / 7257. R33 missed at ff_hot; code 8 at tt about
  +4.5% (R22 missed).
Every locked row (gain_1k, gain_peak, f_upper) is met in all three. The corners' spread in words is
about 12 codes (ss_cold's position minus ff_hot's), and codes 2..13 hold 11: with this bias word (step
at most 5%, R9) R33 cannot hold at both extremes, and R22 with it even less. Cc stays at 56.2 um, the
state every other bench was run in; R22 and R33 stay on signoff/pending (fh-centre-R22). A wider word
(more bits, or a larger step at the high end only) is the way out; not tried.
