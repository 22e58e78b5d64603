# pseudores: balanced tunable pseudo-resistor (first cut)

`.subckt pseudores A B VCTRL VDD VSS` (cells/pseudores.sch). A, B: the two ends, both near VCM
(0.25..0.35 V); VCTRL: 0..VDD, high conductance at VCTRL = 0; VDD, VSS: supply. No bias port.

## Topology and sizes
- M1 (A-M), M2 (M-B): sg13_hv_nmos 0.3/4 um, bodies on the middle node M, in a 10 x 10 um isolbox
  (isosub at M, n-ring at VDD, sub at VSS). Gates on G = V(M) + VSG(MF): body and gate follow M, so G
  does not follow the signal (R1, R14). L 4 um cuts G 9x so the top end needs only 17 nA.
- MF: sg13_hv_pmos 20/0.45 um (4 fingers) follower, gate at M (thick oxide only on M), source and
  well at G, drain at VSS. Its current sets VSG, hence G.
- Top end: MC 0.3/50 um (gate VCTRL) in series with ML 0.3/50 um (gate VSS) from VDD to G: the
  100 um channel caps the current near 17 nA at VCTRL = 0, in strong inversion (1.21..1.38 nS over
  corners); the long MC spreads the control over VCTRL 0..0.7 V.
- Floor: MRS 0.3/100 um NMOS (gate VDD, about 40 nA) into diode MRD 20/0.45 um; MFL 0.3/10 um takes
  1/1000 of it (about 40 pA) into G: the bottom end is a ratio of a strong-inversion current.
- Junction areas given on each MOS (0.3 um fingers x 0.4 um diffusion).

## Figures (bench pseudores_dc, schematic)
| corner  | g_cm_ratio | g_min_ns | g_max_ns | g_mid_ps | idd_na | VCTRL 1.9 pS | VCTRL 19 pS |
| tt      | 1.047      | 0.00061  | 1.376    | 9.0      | 60.0   | 0.684 V      | 0.568 V     |
| ss_cold | 1.051      | 0.00073  | 1.292    | 1.09     | 27.2   | 0.499 V      | 0.398 V     |
| ff_hot  | 1.045      | 0.00056  | 1.214    | 59.2     | 104.9  | 0.887 V      | 0.746 V     |
fL = G/(2 pi 0.3 pF): 0.30..0.39 Hz at VCTRL = VDD, 640..730 Hz at VCTRL = 0, all three corners.
G against VCTRL at tt (Vc 0.3 V): 0 V 1375 pS, 0.2 V 914, 0.4 V 206, 0.6 V 9.0, 0.8 V 0.67,
1.0 V 0.61, 1.2 V 0.61 pS. V(M) within 0.5 mV of the middle of A and B (3.4 mV at ff_hot, VCTRL VDD).

## Not met / open
- At a held VCTRL the conductance moves far more than 3x over corners (g_mid 1.1 to 59 pS; R12): the
  mid-range is set by MC in subthreshold. Only the ends are held.
- idd 105 nA at ff_hot (budget 100 nA is at tt); the 40 nA reference could be shared or cut.
- The map is steep between 0.4 and 0.8 V (about 3 decades in 0.4 V) and flat outside.
- Benches that contain this cell need `.option gmin=1e-18` and the nodesets (doc/notes/).
- No mismatch, no transient (R1 rectification with 0.2 V across RF2), no noise run yet.
