# Channel benches: three ways an ngspice 45 control script gave wrong numbers

Seen while writing channel, hpf and settle (toy decks and signoff sim at tt, schematic):
1. `v(a)[i,j]` (a slice taken straight off a node's vector) returned values that were not the node's
   (-182 V on a 1 V sine); `let va = v(a)` first and then `va[i,j]` is right.
2. `.option interp` with `stop`/`resume`: the samples after the first resume were garbage (-182 V
   again), and without a stop the option did not act (the solver's own points came out).
3. A vector made by `let` belongs to the plot that is current; the next analysis opens a new plot
   and the vector is gone (hpf's first cut: "RHS (cgood + cbad)/2 invalid"). `(1=0)` is no
   expression in `let` either; `eq` is.
Fix: slices only of `let` copies; no interp: windows are read by the trapezoid rule on the solver's
own time points, each segment weighted by its overlap with the window; state that must outlive an
analysis lives in set variables or in vectors made in the const plot (`setplot const` first, and
a later `let` of the same name updates it); `eq` in expressions.
