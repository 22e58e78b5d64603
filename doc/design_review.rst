Design review of the plan
=========================

The findings R1 to R17 of the plan's design review (design review of the architecture plan), each
with its fix and the bench, row or test that covers it, and its status in this state of the project.
"Open" means the covering run exists but has not yet given a result on the whole channel.

==== ========= ============================================== ===================================== ==========
Ref  Severity  Failing case / fix                             Covered by                            Status
==== ========= ============================================== ===================================== ==========
R1   blocker   RF2 rectifies the swing / balanced pseudores   channel out_dc_mv at 0.1/0.3/0.5 Vpp  open
R2   blocker   thin-oxide gate current on high-Z nodes /      hpf out_dc_mv; cells use sg13_hv_*    open
               thick-oxide only on XP, XN, TAP, inner nodes   on those nodes (netlists)
R3   blocker   headroom at ss 0 C / NMOS follower shift       function row at ss_cold; ota_ol       ota alone met
R4   major     VCTRL ends / bounded conductance range         pseudores_dc g_min_ns, g_max_ns;      cell met
                                                              stability at ctrl 0 and 1; hpf
R5   major     gain bank outside the attenuator / moved in    ac gain_code0/7/8/15_db               met (ac, tt)
R6   major     trim accepts a clipped record / refusals       tests/test_trim.py                    met
R7   major     constant gm / gm device of the pair's kind     trim fh_hz at ss_cold, ff_hot         open
R8   major     injector that never lets go / inject_pct       startup inject_pct; bias fault        open
R9   minor     noise and bias-step budgets                    noise row; ac ib_step_max_pct         step 4.88%
R10  major     model fH ignores the gain word                 model bench                           not built
R11  major     THD budget                                     channel thd_db                        open
R12  major     gain window after trim / A_inf search          trim bench; tests/test_trim.py        tests met
R13  major     OUT follower at the swing's bottom             channel out_dc_mv, thd_db at ss_cold  open
R14  blocker   PMOS pseudores cannot reach 200 Hz / HV NMOS   pseudores_dc g_cm_ratio (1.047 tt)    cell met
               in an isolbox with a tracking drive
R15  blocker   pair flicker noise / 800/1 um pair             noise row; ota_ol contributions       ota alone met
R16  blocker   fixed IB design value / ib_ratio prediction    ib_ratio of every bench               met (ac, tt)
R17  major     0.01 dB gain window / C3, C4 doubled           trim bench; ac a0_db (103 dB tt)      open
==== ========= ============================================== ===================================== ==========
