# The channel's operating point did not converge (fixed)

Seen: ac, hpf and channel at tt (signoff sim) after the pseudores cell replaced a build-only stand-in
conductance: ngspice's dynamic gmin, true gmin and source stepping all failed, and ngspice then took a
10 us transient's end as its operating point ("Transient op started" in the log): OUT at 1.16 V, each
pseudo-resistor's middle node M above its gate node G, ac gain_1k_db -55.8 dB. Node sets, gmin from
1e-12 to 1e-18, itl1 2000 with more gmin and source steps, and noopiter were tried alone; none
converged.

Cause (design review R18): the kit's cap_cmim is a 55 mOhm resistor (18 S) in series with the
capacitor. 1143 units sit on XP, XN and TAP, whose only DC path is the pseudo-resistors (pS): the DC
matrix holds 1e4 S beside 1e-12 S on the same nodes and is singular in double precision, so Newton
fails even from the exact solution.

Fix (benches/include/): every MIM unit's series resistor is set to 1 kOhm (pole above 1 GHz) by
build/mim_r1.ngs, which `make netlists` generates from the netlists simulated (mim_r1.awk, one
`alter` line per cap_cmim instance, found by its subcircuit and the core's instance names); `reset`
restores 55 mOhm, so the script is sourced again after every change of params (op_find.ngs,
op_again.ngs). Node sets on every high-impedance node at the channel's common mode vcm, and G 0.22 V
above M (fixture.sp); itl1 = 1000. vcm moves with the followers' VGS over the corners, so op_find.ngs
tries 0.30, 0.25, 0.35, 0.20, 0.40, 0.275, 0.325 V in turn, starting with the last level found. A state
counts only if the log shows no transient fallback since the try began and OUT is within 50 mV of VREF
with every G above its M (op_guard.ngs); with none, the run stops with an error and prints no figure;
op_final.ngs voids a run with any later fallback (an analysis's own operating point included).

Runs (signoff sim, schematic): ac at tt gave OUT 0.49996 V, gain_1k_db 45.874, a0_db 102.4 (then the
closed-loop reading of R25); ac at ss_cold 45.832 dB and ff_hot 46.062 dB; stability at tt met at all
eight ends of the words and of VCTRL (pm_deg 79.8 to 88.5); noise at tt 5.00 uVrms; startup at tt met
(1.54 us); psrr at tt 63.3 dB. At tt some ladder tries fall back (rejected) before one converges: the
ladder, not one fixed level, is what makes the corners converge (vcm 0.30 V failed at ss_cold until
0.25 V was tried, by a plain deck).

signoff's report notes, for each bench that runs this ladder (ac, hpf, noise, channel, psrr, settle),
"an operating point converged only by ngspice's transient fallback": it reads the run's log, which
holds the rejected tries' "Transient op started" lines. Every state that a figure comes from passed
op_guard.ngs, whose count of those lines did not grow over its try, and op_final.ngs checks the
whole run after its last analysis. The startup bench, which had the same note from the operating
point at zero supply, now starts its record from discharged nodes (uic).
