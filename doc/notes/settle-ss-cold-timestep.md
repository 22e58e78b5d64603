# settle at ss_cold: the power-up record stopped in an isolbox diode

Seen (settle bench, schematic, signoff sim, ss_cold): the transient from discharged nodes (uic) stopped
with "Timestep too small": at 62 us in RF1's isolbox diode (x1.xc.xrf1.xd1) in the previous session,
and at 1.1 ms in RF2's (x1.xc.xrf2.xd1.xdpwdnw, the p-well to deep n-well diode's inner edge) after
the OTA's MCD and the cells' PFL changes. tt and ff_hot went through.
Attempts (the first 20 ms of the same record, build-only copies of the bench, ss_cold):
1. A slower supply ramp (tramp 1 ms against 100 us): stopped at 0.58 ms in RF1's isolbox.
2. Maximum step 5 us against 50 us: went through 20 ms.
3. Gear integration limited to order 2 (.option maxord=2), steps as before: went through 20 ms.
Fix: maxord=2 in the settle bench (the cheaper of the two that passed). Whole bench at ss_cold:
t_fast_ms 109, t_settle_ms 110 (row: at most 200 ms).

## With FS (the power-up sequence of design review R48)
Seen (.ci/run in a fresh clone, commit 4288e12): the settle bench, with FS following the supply from
t = 0 as a logic pin of the SoC, stopped at 10 ns at every corner ("Timestep too small ... trouble
with x1.xc.xrf1.xd1.xdpwdnw:dinner", the isolbox's p-well diode of RF1), both records; the same bench
had run at tt with the first FS cut. With the second cut (PB, PSM, MS2, PFX, PSG switched by FSB) the
cells' switches are driven from a few hundred microvolts of supply, and neither gmin 1e-15 nor a 1 us
first step helped (scratch copies at tt). Fix (bench): FS rises over 10 us once the supply has
ramped, as the SoC's logic does after its power-on reset: the record runs at tt (t_settle_ms 20).
The bench also stops with an error, not a garbled figure, when a transient gives no record at all.
