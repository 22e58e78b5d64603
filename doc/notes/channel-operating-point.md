# The channel's operating point does not converge with the pseudores cell (open)

Seen: ac, hpf and channel at tt (signoff sim) after the pseudores cell replaced a build-only stand-in
conductance: ngspice's dynamic gmin, true gmin and source stepping all fail; the result left is a false
state with OUT at 1.16 V, each pseudo-resistor's middle node M above its gate node G (follower off).
Tried, each alone: node sets on OUT, XN, XP, TAP, OUTS, REFS and on each instance's M, G, N1, R;
gmin 1e-12, 1e-15, 1e-18; itl1 2000 with gminsteps and srcsteps 100; noopiter. None converged.
Cause: not found yet. The cell alone converges with node sets (pseudores-false-operating-point.md).
Next: a transient start from a known state (.ic on M and G, uic) to see whether the state is
reachable, then an operating point from it; or a start-up path in the cell that forces G above M.
