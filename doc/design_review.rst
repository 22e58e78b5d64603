Design review of the plan and of the first landed design
========================================================

The findings of the design review (R1 to R17 on the plan, R18 to R28 on the first landed design,
R29 to R33 on the plan as changed, R34 to R43 on the signed-off channel, R44 to R48 on the plan as
changed for fast settle, common mode, gain reach and CI), and the three cases of the second review of the plan ("Cases
from a second review of the plan"), each in brief, with the run that covers it and its status on the
channel as built. Every status names its run: a bench of signoff/neuramp.toml in ``make check``
(``signoff run signoff/neuramp.toml``) of ``.ci/run`` on commit 0f36d86 in a fresh clone, with the
core (ota, caparray) simulated as its extracted layout and the bias and pseudores cells as
schematics; three figures are tt / ss_cold / ff_hot. Statuses without a figure of this state are as
before (schematic). Rows not met are on signoff/pending with their figures.

Findings
--------

==== ========= ================================================ ================================== ===========================================
Ref  Severity  Failing case / fix                               Covered by                         Status (extracted core, run)
==== ========= ================================================ ================================== ===========================================
R1   blocker   RF2 rectifies the swing / a balanced cell whose  channel out_dc_mv at 0.1/0.3/0.5   met at three corners: worst 3.49 mV at 0.5 Vpp against a no-tone record (channel, tt; R34)
               drive follows its own middle node                Vpp, thd_db
R2   blocker   thin-oxide gate current on high-Z nodes /        hpf out_dc_mv at the lowest fL;    met: worst over the pin 0.14 / 0.24 / 2.61 mV, at 1.08 V 0.17 / 0.24 /
               thick oxide only on XP, XN, TAP, M               thick-oxide devices (netlists)     3.70 mV (hpf; the pseudores ring held at M, doc/notes/out-dc-rest-ff-hot.md)
R3   blocker   headroom at ss 0 C 1.08 V / NMOS followers,      function row at ss_cold            met at ss_cold 45.99 dB (channel)
               HV pair VSG budget
R4   major     VCTRL's ends / a bounded conductance range,      pseudores g_min_ns, g_max_ns;      met: fL 0.231..495, 0.103..362, 0.477..561 Hz (hpf); stability
               every VCTRL a working channel                    stability at ctrl 0 and 1; hpf     80.6..88.4 deg at all 8 ends
R5   major     gain bank outside the attenuator / moved in      ac gain_code0/7/8/15_db            at tt 46.58 / 46.22 / 46.17 / 45.83 dB, codes 0/7/8/15 (ac): +0.14 dB
                                                                                                   over the schematic (doc/notes/caparray-layout-gain-shift.md)
R6   major     trim accepts a clipped record / refusals         tests/test_trim.py                 met: 104 tests pass (pytest), every refusal by its own case
                                                                                                   (tests/test_trim.py)
R7   major     constant gm with the HV pair                     trim fh_hz at every corner         met: 7630 / 7411 / 7464 Hz (trim)
R8   major     an injector that never lets go passes /          startup inject_pct; planted fault  met: 7.2e-5 % worst (startup); fault no_startup_release caught in CI
               inject_pct and a fault without the release       no_startup_release
R9   minor     noise and bias-step budgets                      noise row; ac ib_step_max_pct      met: 6.29 uVrms worst (noise, input-referred), 4.88 % (biasword)
R10  major     model fH ignores the gain word                   model bench                        met: fh_error_pct 0.83 / 0.87 / 0.91 % (model bench); faults
                                                                                                   bias_bit2_half (6.7..7.6 %) and bias_word_reversed (24.5..24.7 %) caught
R11  major     THD budget                                       channel thd_db                     met: -66.1 dB worst (channel)
R12  major     gain window after trim / A-infinity search       trim bench; tests/test_trim.py     met: gain_1k 45.973..45.982, peak 46.034..46.045 dB (trim); fL at a
                                                                                                   held VCTRL 1.05..1.41x over 0..70 C for fL 3..120 Hz (crossings, hpf
                                                                                                   grid)
R13  major     OUT follower at the swing's bottom               channel out_dc_mv, thd_db at       met at ss_cold 3.33 mV, -66.1 dB (channel)
                                                                ss_cold
R14  blocker   PMOS pseudo-resistor cannot reach 200 Hz /       pseudores g_cm_ratio; hpf          met: g_cm_ratio 1.023..1.098 (pseudores), fl_highest 362..561 Hz (hpf)
               HV NMOS in an isolbox with a tracking drive      fl_highest_hz
R15  blocker   pair flicker noise / 800/1 um pair               noise row                          met: 5.65 / 5.59 / 6.29 uVrms (noise, input-referred, R35)
R16  blocker   fixed IB design value / ib_ratio against the     ib_ratio of every bench (rows)     met: ib_ratio 0.968..1.036 in every bench (IB read at the bias cell's
               run's own prediction                                                                output mirror)
R17  major     0.01 dB gain window / C3, C4 doubled             trim bench; ac a0_db               met (trim); a0 see R25
R18  blocker   the channel's operating point never converged:   every channel bench (op_guard,     met: true operating points at three corners and in all 30 mismatch
               the kit's MIM series resistor / 1 kOhm from a    op_final refuse a fallback)        samples, extracted core included (MIM script from the extracted
               generated script, node sets, guard                                                  netlists); gain_sigma 0.0076 dB
R19  blocker   the built cell rectifies / M follows the ends'   pseudores offset_rf2_mv,           met: 3.58..6.45 / 0.35..0.43 mV (pseudores); channel as R1
               mean through capacitors, M's own C cut           offset_rf1_mv; channel out_dc_mv
R20  major     the control acts on VDD - VCTRL / a drive from   pseudores g_held_ratio             met: 1.43 / 1.31 / 1.64 (pseudores)
               the cell's own reference against its own level
R21  major     passband shelf / a cell that is a conductance    passband peak_minus_1k_db          met: 0.060 / 0.058 / 0.063 dB at the bias word for fH nearest 7.5 kHz
               over the band                                                                       (passband)
R22  major     fH 9% low / gm1 over Cc                          trim fh_hz; code 8 at tt, 3%       open: Cc 56.2, 56.7, 57.2 um tried (pending fh-centre-R22); Cc now
                                                                                                   four 28.07 um units (same C)
R23  major     the channel bench reads half the DC shift /      channel: two windows 50 ms apart   met: every channel figure from periodic
               periodic steady state                            within 0.5 mV, else no figure       steady state (channel, three corners)
R24  major     hpf's ends decided by its grid / bisection,      hpf fl_lowest_hz, fl_highest_hz    met: as R4 (hpf)
               gate against the channel's own midband
R25  minor     a0_db was the closed-loop CMRR reading / loop    passband a0_db (row >= 96)         met: 103.6 / 104.8 / 99.3 dB at the OTA's pins in the probe run, fL 10
               gain over beta                                                                      Hz (ac; doc/notes/ota-a0-ff-hot.md, caparray-layout-a0-probe.md)
R26  major     railed for seconds after power-up / the fast-end settle t_settle_ms; the            met: 20 / 28 / 17 ms with FS (settle; R48)
               hold, a settle bench from discharged nodes       datasheet's power-up sequence
R27  major     the trim procedure refuses every real record     tests/test_trim.py; trim bench     met: noise-aware refusals, 20 ms records with seeded noise from the
                                                                                                   bench's own .noise, both tone frequencies fitted (tests/test_trim.py;
                                                                                                   trim bench)
R28  minor     configuration and status lines                   trim's cell list; this table       met: trim lists the four leaf cells and
                                                                                                   runs at tt (trim); statuses name runs
R29  major     no room in the gain stack / peak <= 0.075 dB,    passband peak_minus_1k_db, a0_db   as R21 and R25
               A0 >= 96 dB
R30  major     capacitors on RF2's M put the follower in k /    channel thd_db at ss_cold; trim    met: thd -66.1 dB at ss_cold (channel)
               under 8% of k Ctot
R31  major     ends driven in antiphase hide rectification /    pseudores offset rows              met: ends driven in phase (pseudores, three corners)
               the channel's own amplitude and phase
R32  major     mains pickup biases the gain                     tests/test_trim.py                 met: 50/60 Hz and second harmonics fitted, refused over 20 mV; worst-
                                                                                                   phase cases (tests/test_trim.py)
R33  minor     a +-3% trimmed-fH row is tighter than its parts  trim bcode at every corner 2..13   open: bcode 7 / 13 / 1 (trim); ff_hot at 1 (pending fh-centre-R22)
R34  major     OUT shift rows read a slow leftover / records    channel out_dc_mv, out_dc_0p1_mv,  met: 3.49 / 3.33 / 2.18 mV at 0.5 Vpp (channel); the leftover was the bench's pin step (doc/notes/channel-record-leftover.md)
               from the 10 Hz operating point, each set          out_dc_0p3_mv, out_notone_mv
               against a no-tone record on the same schedule
R35  major     noise read as output noise over the peak gain /  noise vni_uvrms (inoise_total)     met: 5.65 / 5.59 / 6.29 uVrms (noise, input-referred)
               the input-referred density integrated
R36  major     undrawn cells and nets carry no wire loads;      issue "bias and pseudores drawn"   open: issue 14 (the next work)
               the isolbox too small / draw them, estimates
R37  major     blind for up to 1.7 s after a 50 mV offset       offset t_recover_fs_pos_ms,        partly met: +50 mV 2.93 / 3.39 / 3.12 ms, -50 mV 4.62 / 5.01 ms at tt / ss_cold; open (pending): -50 mV 33.8 ms at ff_hot, and over 10 samples 27.9 ms in one and no time in another (OUT 22.1 mV from VREF at the 60 ms record's end) (offset; doc/notes/offset-recovery-fs.md); without FS 684..1932 ms (doc/offset-recovery.md)
               step / FS input, the cells' own fast state       t_recover_fs_neg_ms (corners and
                                                                10 samples); make offset-nofs
R38  major     the pseudores servo's stability not shown /      servo servo_pm_deg (ctrl 0/1,      met: 74.1 deg worst (servo, four ends at three corners; at ff_hot three ends have no crossing)
               loop gain by a probe at its summing node         fs 0/1)
R39  minor     CMRR 59 dB, unknown below fL / cmrr bench        cmrr cmrr_50_db (row), 30          met: 82.6 / 83.5 / 79.8 dB at 50 Hz (cmrr); 74.6..89.2 dB over 30 samples; cmrr_1_db printed
                                                                samples and cmrr_1_db printed
R40  minor     NEF out of reach at this split, not the          noise nef (stretch);               stated, attempt 4 on the split (not kept): Vni 5.18 uVrms, NEF 7.70 at tt (doc/notes/nef-stretch.md); NEF 8.39 / 8.13 / 9.42 (noise)
               architecture / stated, one attempt on the split  doc/notes/nef-stretch.md
R41  minor     the trim procedure's gaps / a case each; the     tests/test_trim.py                 met: a case each (tests/test_trim.py, 104 pass); the datasheet's commands run as written
               datasheet's commands run as written
R42  minor     a new user's make stops at the trim bench /      a fresh clone's make with an       met: make made its venv and ran to its table in a fresh clone with an empty HOME (doc/notes/setup-venv.md)
               make makes its venv                              empty HOME
R43  minor     the gain word's headroom on one side / centre    issue "bias and pseudores drawn",  open: issue 14 (gain word reach row)
               the bank                                         item 5
R44  major     the cells' fast end cannot recover in 20 ms /    pseudores g_fs_ns; stability_fs;   met: g_fs 4.77 / 3.99 / 3.96 nS (pseudores); stability with FS high 61.8 deg worst (stability_fs); recovery as R37
               FS a state of its own, thick-oxide switches      servo at fs 1; offset rows
R45  major     XP and XN loaded alike give 59.1 dB / XN about   cmrr cmrr_50_db                    met: as R39 (CXN, two 6.3 fF units on XN, doc/notes/cmrr.md)
               15 fF more to VREF (CXN)
R46  major     a reach row at mid bias code has no room /       issue "bias and pseudores drawn"   open: issue 14
               reach on A-infinity at the trimmed bias word
R47  minor     a no-FS record costs 10 CPU min a corner /       make offset-nofs                   met: make offset-nofs, 43 CPU min, recorded (doc/offset-recovery.md)
               outside CI, recorded
R48  minor     releasing FS as soon as OUT enters the band      settle t_settle_ms (FS held until  met: 20 / 28 / 17 ms (settle, FS released after 10 ms in the band)
               fails / held until 10 ms in the band             10 ms in the band); offset rows
==== ========= ================================================ ================================== ===========================================

Cases of the second review of the plan
--------------------------------------

1. RF2 rectifies a 1 kHz output signal and the benches stopped before the DC shift built up. Held
   for the plan (the first cut's cell gave 186.9 mV at 0.5 Vpp in periodic steady state). Fixed:
   R19 (the cell) and R23 (the channel bench in periodic steady state, the pseudores bench driving
   each end at the channel's amplitude and phase); rows out_dc_signal*, offset_rf2, offset_rf1.
2. The trim procedure's 1% residual limit rejects every good die. Held for the plan (R27). Fixed:
   the residual is judged against the record's noise (over about 3 mVrms refused) and structured
   lines (over 1% of a tone refused); records of 20 ms on the trim bench, with seeded noise sized
   from the bench's own .noise run; tests with seeded noisy records (tests/test_trim.py, 65 pass).
3. After power-up the channel stays railed for seconds, with no settling step. Held for the plan
   (R26; from discharged nodes OUT swings to a rail for about 80 ms at tt even at the fast end).
   Fixed: the settle bench powers up from discharged nodes, holds VCTRL at its fast end until OUT has
   stayed within 20 mV of VREF for 10 ms, then sets fL = 10 Hz; row t_settle.
