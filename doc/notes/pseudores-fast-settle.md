# pseudores: fast settle (FS), design review R37, R44, R48

`.subckt pseudores A B VCTRL FS VDD VSS` (cells/pseudores.sch). FS is a static digital pin (0 or VDD,
like the trim pins). FS high puts the cell in a state of its own, beyond VCTRL's bound and whatever
VCTRL is, so that XP, XN and TAP recover from an electrode offset step or a stimulation artefact:
R44 asks at least about 3.2 nS a cell at ss_cold (0.6 pC of C1's charge in 4 ms at 2 G UT).

## How it works
- PFS (HV PMOS 0.3/3 um, source VDD, gate FSB) adds its current to ICTL at D, the servo's summing
  node. The servo then holds the replica MR at that current, so M1 and M2 get the VGS at which MR
  passes it: the same mechanism as VCTRL, 20 to 100 times further up. FS is reached on the control
  side only: no new device on A, B or M, and the one new device on a servo node (D) is thick-oxide
  (a thin-oxide switch leaks about 0.19 nA/um off; the floor current at D is a few pA).
- PI, NI (LV 0.3/1 um) invert FS into FSB; they sit on low-impedance nodes only. FS low: FSB at VDD,
  PFS at VSG = 0.
- PFS is long and in strong inversion (VSG = VDD): it passes 0.25 / 0.50 / 0.68 uA at ss_cold / tt /
  ff_hot (operating point, VCTRL at the 10 Hz point), and the cell then draws 0.52 / 1.53 / 3.0 uA in
  all (the servo's mirror branches at the higher IF). At ff_hot the servo runs out of range (D at
  1.03 V, PFS near triode, MX in triode, loop gain under 1) and G is set by PF's headroom: the
  conductance spreads 2.7x over the corners.
- At VCTRL = 0 the cell conducts about 3% less in FS than at VCTRL = VDD: D sits above T in FS (0.772
  against 0.761 V at ss_cold, PFS 0.3/4 um), so PO and PLIM return part of PFS's current from D to T. The bench's
  g_fs_ns is the smallest of VCTRL = VDD, 0 and the 10 Hz point.
- Release: PFS turns off, MR discharges D, and G - M falls to within 0.1 V of its 10 Hz level 10 /
  13 / 28 us after the edge starts and within 10 mV after 55 / 79 / 147 us (ss_cold / tt / ff_hot, a
  scratch transient of the cell alone, ends at 0.3 V): far faster than an end can drain through
  nS. G's step couples to M and the
  ends through the gate capacitances of M1, M2 and of the follower MF (gate M, well G); the cell is
  balanced, so A and B get the same charge (equal in the bench to the last digit, no mismatch).

## Sizes and why
| device | size | reason |
|---|---|---|
| PFS | HV PMOS 0.3/3 um, gate FSB | 6.4 nS at ss_cold (twice the row); 0.3/4 um gave 4.9 nS, 0.3/2 um 9.4 nS at 0.64 uA |
| PI, NI | LV 0.3/1 um | an inverter on static, low-impedance nodes; long enough for a small off leak |
| MF, MFR, MW | HV PMOS 2.5/1 um units (were 5/2 um) | same W/L (same VSG at IF), a quarter of the gate area: the release charge 14.7 -> 8.5 fC an end at tt (PFS 0.3/4 um) |
| PD | 8 units (were 4) | the servo's margin (doc/notes/pseudores-servo.md) |

## Figures (bench pseudores, `signoff sim signoff/neuramp.toml pseudores --corner C --samples 0`, schematic, cell at c78b00c)
| figure | ss_cold | tt | ff_hot | ff_hot 1.08 V |
|---|---|---|---|---|
| g_fs_ns (row >= 3.2), smallest over VCTRL | 6.45 | 12.67 | 17.59 | 10.07 |
| g_fs at VCTRL = VDD / 0 / 10 Hz point, nS | 6.63 / 6.45 / 6.58 | 12.85 / 12.67 / 12.67 | 17.67 / 17.59 / 17.59 | 10.23 / 10.07 / 10.07 |
| G - M in FS, V | 0.636 | 0.600 | 0.530 | 0.488 |
| i_fs_50mv_pa (50 mV across, FS) | 287 | 590 | 835 | 469 |
| idd_fs_na (supply in FS, a cell) | 525 | 1534 | 3000 | 1464 |
| q_release_a_fc = q_release_b_fc | -6.48 | -9.22 | -12.10 | -9.92 |
| g_min_ns (row <= 0.00095), FS low | 0.000198 | 0.000409 | 0.000791 | 0.000671 |
| g_max_ns (row >= 0.57) | 0.937 | 1.181 | 0.978 | 0.823 |
| g_cm_ratio (row <= 1.2) | 1.023 | 1.034 | 1.098 | 1.098 |
| offset_rf2_mv / offset_rf1_mv (rows <= 10 / 5) | 3.57 / 0.43 | 3.69 / 0.36 | 6.45 / 0.35 | 6.45 / 0.35 |
| g_held_ratio (row <= 3) | 1.31 | 1.43 | 1.64 | 1.64 |
| idd_na at the 10 Hz point, FS low | 10.2 | 19.8 | 76.5 | 70.9 |

q_release: the charge that the cell delivers to each end when FS falls (10 us edge at 1 ms, VCTRL at
the 10 Hz point, ends held at 0.3 V), integrated from 0.9 ms to 25 ms; at 3 ms it reads 99% of that.
Negative: the ends lose charge (each would step down 0.5 to 1 mV on 12 pF). After 25 ms M sits 0.3
to 0.4 mV under the ends and G - M is back at its 10 Hz value (0.433 / 0.339 / 0.208 V).

On paper, in the channel: TAP gets two ends (RF1's A, RF2's B), XN and XP one each. With XN and XP
loaded alike their steps cancel and TAP stays put, so OUT takes the whole of TAP's charge through C4:
dOUT = 2.02 q / C4eff, about 1.7 mV per fC with C4eff = 1.2 pF: -11 / -16 / -20 mV at ss_cold / tt /
ff_hot, decaying with the DC loop's time constant (16 ms at fL = 10 Hz). Against R48's 20 mV band
this is the part of the release that the channel must hold; the offset bench (the integrator's) is
the judge. Levers left: the gate area of M1 and M2 (0.3/40 um: now the larger share, 11 fF each at
the 10 Hz point and 22 fF in FS), the spread of g_fs (the step is n UT ln(g_fs / g), 0.05 V less at
ff_hot if g_fs were 5 nS there), or releasing RF2 after RF1 and RP, so that TAP's charge from RF1
drains through RF2 while it still conducts (channel level).

Channel with FS low (bench ac at tt, `signoff sim signoff/neuramp.toml ac --corner tt --samples 0`,
extracted core, bias and pseudores as schematics, c78b00c): gain_1k_db 46.167, peak_minus_1k_db
0.0600, a0_db 103.61, out_dc_mv 0.17, ib_ratio 0.9996 (the cell as landed: 46.211, 0.0463, 103.61,
0.11); at ss_cold 46.103, 0.0576, 104.76; at ff_hot 46.191, 0.0631, 99.30. Input noise (bench
noise) 5.27 uVrms at tt, 5.81 at ff_hot. The settle bench at ss_cold read 91 ms (82 ms as landed) and at the crossing
x_ss_passives_bcs 79 ms (71 ms), both with PFS 0.3/4 um and FS low (PFS off).

## Failures met, with cause and fix
1. **A pwl on FS moved the offset rows.** The first bench gave VFS a pwl for the release run; with it
   offset_rf2 read 6.70 mV at ss_cold against 6.30 mV without (same netlist). Cause: the pwl's
   breakpoints enter every transient's time steps, and the offset runs' mean currents (fA out of a
   16 nA sine's displacement-free mean) move with the time steps. Fix: VFS is plain DC; the release
   run gives it its edge by `alter @vfs[pwl]`.
2. **A series element on the ends moved the offsets too.** Ends held through 1 Ohm (to switch in
   12 pF for the release): offset_rf2 6.3 -> 6.8 mV. Cause: the current read through the source then
   comes from a difference of two node voltages near 0.3 V, and a fA is below their last digits.
   Fix: the ends stay on the sources; the release charge is the integral of the source's current
   (12 pF would have moved the ends by under 1 mV, which changes nothing in the cell).
3. **g_min at ff_hot read 0.80 to 0.93 pS with the same node voltages.** Adding devices to the cell
   (PFS, then PD at 8 units) moved g_min at ff_hot from 0.85 to 0.81 and then 0.93 pS (row 0.95);
   a fresh operating point and the end of the DC sweep agreed on D to six digits but not on the
   current. Cause: each of the four end MIM units hangs R1 = 55 mOhm (18 S) on A or B towards a
   plate node that is open at DC; 18 S times a rounding error of 0.3 V's last digit is about 1 fA,
   against the 8 fA that the floor passes at 10 mV. Fix: the channel's recipe (R18) in the cell bench:
   every MIM unit's R1 at 1 kOhm after each reset (build/mim_r1_pseudores.ngs, generated by
   benches/include/mim_r1_cell.awk); the op and the sweep then agree to 0.01%: 0.802 pS (PD 8 units),
   0.819 pS (PD 4 units), 0.816 pS (the cell as landed, a scratch deck).
4. **The release charge: 14.7 fC an end at tt.** With MF, MFR, MW at 5/2 um and PFS 0.3/4 um:
   -10.4 / -14.7 / -20.1 fC at ss_cold / tt / ff_hot, about 24 mV at OUT at tt on paper. Cause: G
   falls 0.25 V at release, and MF's gate (M) to well (G) capacitance is 61 fF (operating point of
   the kit's PSP model; M1 and M2 add 11 fF each, 22 fF in FS). Fix: MF, MFR and MW at 2.5/1 um, a
   quarter of the area at the same W/L: -6.0 / -8.5 / -11.5 fC (same PFS). A 3.5/1.4 um unit gave
   -10.6 fC at tt. M1 and M2 at 0.15/20 um (same W/L) cut it to -3.5 fC but broke g_max (0.39 nS) and
   g_held_ratio (3.02): narrow-width threshold. Costs of the 2.5/1 um units, measured: peak_minus_1k
   at the ac bench 0.0463 -> 0.0600 dB at tt (0.0549 with 3.5/1.4 um), 0.0576 at ss_cold, 0.0631
   at ff_hot, 0.0620 at x_ff_passives_wcs and 0.0645 at x_ss_70c_108 (row 0.075; with PFS 0.3/4 um);
   gain_1k at mid codes 0.044 dB lower (the cell's series capacitance grows as M's own capacitance
   shrinks); the ring's forward bias at power-up (startup bench, tt, 1 us ramp) 199 -> 246 mV, also
   with FS high during the ramp (MF's capacitance had lifted G with M's kick). Gains: offset_rf2 5.27
   -> 3.69 mV at tt, input noise 5.52 -> 5.27 uVrms at tt and 6.01 -> 5.81 at ff_hot (noise bench).
5. **g_fs at ss_cold 4.9 nS with PFS 0.3/4 um**, under the 5 nS aimed at: PFS at 0.3/3 um (6.45 nS),
   at 2.9 uA a cell in FS at ff_hot (three cells 9 uA during a settle).

## Not done / open
- Channel level (the integrator's): the offset bench with FS (over mismatch), the settle bench with
  FS in the power-up sequence, the channel's stability with FS high. With FS high fL sits at 3.4 /
  6.7 / 9.3 kHz (G / 2 pi 0.3 pF) at ss_cold / tt / ff_hot, above R44's 2 kHz.
- The release charge on paper reaches the 20 mV band at ff_hot (above); not simulated in the channel.
- The ring's forward bias at power-up (246 mV at tt) has no row yet (R36).
- No mismatch run of the cell.
