Design review of the plan and of the first landed design
========================================================

The findings of the design review (R1 to R17 on the plan, R18 to R28 on the first landed design,
R29 to R33 on the plan as changed), and the three cases of the second review of the plan ("Cases
from a second review of the plan"), each in brief, with the run that covers it and its status on the
channel as built. Every status names its run: a bench of signoff/neuramp.toml run by
``signoff sim signoff/neuramp.toml BENCH --corner C --samples 0`` on the schematic (transistors,
estimated wire loads), at the corner named. "tt" alone means that the other corners were not run for
that row in this state; rows not met are on signoff/pending with their figures.

Findings
--------

==== ========= ================================================ ================================== ===========================================
Ref  Severity  Failing case / fix                               Covered by                         Status (schematic, run)
==== ========= ================================================ ================================== ===========================================
R1   blocker   RF2 rectifies the swing / a balanced cell whose  channel out_dc_mv at 0.1/0.3/0.5   met at tt: 10.1 / 10.8 / 12.7 mV (channel);
               drive follows its own middle node                Vpp, thd_db                        see R19
R2   blocker   thin-oxide gate current on high-Z nodes /        hpf out_dc_mv at the lowest fL;    met at tt 0.24 mV, ff_hot 19.8 mV (hpf)
               thick oxide only on XP, XN, TAP, M               thick-oxide devices (netlists)
R3   blocker   headroom at ss 0 C 1.08 V / NMOS followers,      function row at ss_cold            met at ss_cold 45.87 dB (channel)
               HV pair VSG budget
R4   major     VCTRL's ends / a bounded conductance range,      pseudores g_min_ns, g_max_ns;      met at tt (pseudores: 0.21 to 531 Hz;
               every VCTRL a working channel                    stability at ctrl 0 and 1; hpf     stability 82.1 to 88.5 deg at all 8 ends)
R5   major     gain bank outside the attenuator / moved in      ac gain_code0/7/8/15_db            at tt 46.48 / 46.12 / 46.07 / 45.73 dB (ac)
R6   major     trim accepts a clipped record / refusals         tests/test_trim.py                 19 tests pass (pytest); R27 repairs: issue 8
R7   major     constant gm with the HV pair                     trim fh_hz at every corner         met: 7425 / 7264 / 7345 Hz tt / ss_cold / ff_hot (trim)
R8   major     an injector that never lets go passes /          startup inject_pct; planted fault  met at tt 1.0e-6 % (startup); fault in
               inject_pct and a fault without the release       no_startup_release                 neuramp.toml, run in CI
R9   minor     noise and bias-step budgets                      noise row; ac ib_step_max_pct      met at tt 6.22 uVrms (noise), 4.88 % (ac)
R10  major     model fH ignores the gain word                   model bench                        not built (issue on the model)
R11  major     THD budget                                       channel thd_db                     met at tt -66.7 dB (channel)
R12  major     gain window after trim / A-infinity search       trim bench; tests/test_trim.py     met at three corners: gain_1k 45.945..45.985, peak 46.007..46.050 dB (trim)
R13  major     OUT follower at the swing's bottom               channel out_dc_mv, thd_db at       met at ss_cold 9.7 mV, -66.4 dB (channel)
                                                                ss_cold
R14  blocker   PMOS pseudo-resistor cannot reach 200 Hz /       pseudores g_cm_ratio; hpf          met at tt: 1.024 (pseudores), fl_highest
               HV NMOS in an isolbox with a tracking drive      fl_highest_hz                      502.9 Hz (hpf)
R15  blocker   pair flicker noise / 800/1 um pair               noise row                          met at tt 6.22, ff_hot 6.96 uVrms (noise)
R16  blocker   fixed IB design value / ib_ratio against the     ib_ratio of every bench (rows)     met at tt in every bench (0.9995)
               run's own prediction
R17  major     0.01 dB gain window / C3, C4 doubled             trim bench; ac a0_db               met at tt (trim); a0 see R25
R18  blocker   the channel's operating point never converged:   every channel bench (op_guard,     met: true operating points at tt, ss_cold,
               the kit's MIM series resistor / 1 kOhm from a    op_final refuse a fallback)        ff_hot and in all 30 mismatch samples (gain_sigma 0.0089 dB); some ss_cold points: pending
               generated script, node sets, guard
R19  blocker   the built cell rectifies / M follows the ends'   pseudores offset_rf2_mv,           met at tt 3.97 / 0.43 mV (pseudores);
               mean through capacitors, M's own C cut           offset_rf1_mv; channel out_dc_mv   channel as R1
R20  major     the control acts on VDD - VCTRL / a drive from   pseudores g_held_ratio             met at tt 1.42 (pseudores)
               the cell's own reference against its own level
R21  major     passband shelf / a cell that is a conductance    ac peak_minus_1k_db                met at tt 0.051 dB (ac); ss_cold 0.083 at bcode 8 (pending)
               over the band
R22  major     fH 9% low / gm1 over Cc                          trim fh_hz; code 8 at tt, 3%       open: code 8 reads about +6.5% at tt with Cc
                                                                                                   56.2 um; Cc 56.7 and 57.2 um tried (pending)
R23  major     the channel bench reads half the DC shift /      channel: two windows 50 ms apart   met: every channel figure from periodic
               periodic steady state                            within 2 mV, else no figure        steady state (channel, tt)
R24  major     hpf's ends decided by its grid / bisection,      hpf fl_lowest_hz, fl_highest_hz    met: 0.177 / 502.9, 0.079 / 369.0, 0.490 / 452.4 Hz (hpf, tt / ss_cold / ff_hot)
               gate against the channel's own midband
R25  minor     a0_db was the closed-loop CMRR reading / loop    ac a0_db (row >= 96)               met at tt 96.96 dB; ff_hot 93.9 dB
               gain over beta                                                                      (pending)
R26  major     railed for seconds after power-up / the fast-end settle t_settle_ms; the            met at tt 79, ff_hot 64 ms (settle); ss_cold: the record stops (pending); the hold needs
               hold, a settle bench from discharged nodes       datasheet's power-up sequence      10 ms in the band (notes)
R27  major     the trim procedure refuses every real record     tests/test_trim.py; trim bench     not built: the trim repairs are the issue
                                                                                                   on the model and trim (pending)
R28  minor     configuration and status lines                   trim's cell list; this table       met: trim lists the four leaf cells and
                                                                                                   runs at tt (trim); statuses name runs
R29  major     no room in the gain stack / peak <= 0.075 dB,    ac peak_minus_1k_db, a0_db         as R21 and R25
               A0 >= 96 dB
R30  major     capacitors on RF2's M put the follower in k /    channel thd_db at ss_cold; trim    met: 74 fF between the ends (5.6% of C4eff); thd -66.4 dB at ss_cold
               under 8% of k Ctot
R31  major     ends driven in antiphase hide rectification /    pseudores offset rows              met: ends driven in phase (pseudores, tt)
               the channel's own amplitude and phase
R32  major     mains pickup biases the gain                     tests/test_trim.py                 not built (issue on the model and trim)
R33  minor     a +-3% trimmed-fH row is tighter than its parts  trim bcode at every corner 2..13   open: bcode 6 / 12 / 1 (trim); ff_hot at 1 (pending)
==== ========= ================================================ ================================== ===========================================

Cases of the second review of the plan
--------------------------------------

1. RF2 rectifies a 1 kHz output signal and the benches stopped before the DC shift built up. Held
   for the plan (the first cut's cell gave 186.9 mV at 0.5 Vpp in periodic steady state). Fixed:
   R19 (the cell) and R23 (the channel bench in periodic steady state, the pseudores bench driving
   each end at the channel's amplitude and phase); rows out_dc_signal*, offset_rf2, offset_rf1.
2. The trim procedure's 1% residual limit rejects every good die. Held for the plan (R27). Not built
   yet: the trim procedure's repairs belong to the issue on the model, trim procedure and datasheet;
   listed in signoff/pending (trim-noise-aware).
3. After power-up the channel stays railed for seconds, with no settling step. Held for the plan
   (R26; from discharged nodes OUT swings to a rail for about 80 ms at tt even at the fast end).
   Fixed: the settle bench powers up from discharged nodes, holds VCTRL at its fast end until OUT has
   stayed within 20 mV of VREF for 10 ms, then sets fL = 10 Hz; row t_settle.
