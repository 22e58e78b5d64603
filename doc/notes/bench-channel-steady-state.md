# channel bench: the steady state under signal is a long way from rest (R19 still open)

Seen: channel at tt (signoff sim, schematic, mid codes, fL 10 Hz at ctrl 0.477 found by the AC
search, pin held at its fast end ctrl 0 for 20 ms first). OUT's mean over the last 10 ms minus its
mean 50 ms earlier, every 20 ms from 91 ms:
- 0.1 Vpp: 12.1, 5.5, 3.0, 1.96 mV: read at 151 ms, OUT's mean 15.3 mV above rest.
- 0.3 Vpp: 55.5 mV at 91 ms, read at 311 ms (1.80 mV), 95.5 mV above rest.
- 0.5 Vpp: 100.7 mV at 91 ms, read at 371 ms (1.72 mV), 186.9 mV above rest; the approach's time
  constant about 85 ms, about 2.2 mV still to come.
The three records took 3 min 10 s in all (one thread, 2 us step, 5 us largest).
Cause: the pseudores cell rectifies (design review R19): the shifts follow UT ln I0(a/UT) for RF2's
swing a = 0.86 x the OUT amplitude, 15 / 86 / 164 mV at 0.1 / 0.3 / 0.5 Vpp, plus RF1's share. The
fast end does not help: the shift builds at the 10 Hz point with the loop's own time constant.
A first cut with at most 12 checks (to 311 ms) gave no figure at 0.5 Vpp (3.5 mV still moving).
Fix (bench): up to 30 checks (672 ms). Fix (design): the pseudores cell's redesign (R19), after
which the shift and the settling time should both fall; out_dc_mv <= 20 stays binding.
