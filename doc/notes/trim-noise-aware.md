# Trim procedure: the 1% residual rule refused every real record; 4 ms records; fixed frequencies; mains

Seen (design review R27, R32; issue 4, case 2, found by reading, nothing simulated then): a good die
leaves about 1 mVrms at OUT, 2% of the smaller tone, and the procedure refused any record whose fit
residual passed 1% of a tone; the trim bench passed only because ngspice's devices are silent in
transient. Its 4 ms records gave 3 sigma of A-infinity about 0.057 dB against 0.0375 dB left in the
gain budget; the tone frequencies were fixed (a tester clock 1% off gives fH -24% once the residual
rule is relaxed); 50 Hz over a 16 ms record leaked into the 1 kHz amplitude (0.031 dB for 10 mV at the
worst phase); the tests took the channel's constants from the code under test.

Cause: the residual rule judged noise and structure alike, and the record length was set by nothing.

Fix (trim/neuramp_trim, tests/test_trim.py, tests/cases/make_cases.py, trim/bench.py):
- The fit has offset, drift, 50, 100, 60 and 120 Hz, and both tones at fitted frequencies (a
  Hann-windowed scan within 3% of each nominal, then least squares on the whole model). Refusals, each
  by its own message: short (under 16 ms), sampled too slowly, clipped (VREF +- 0.2 V), missing tone
  (under 1 mV), tester clock off (a tone over 0.1% from nominal), mains pickup (over 20 mV of the 50 or
  60 Hz fundamental, read by whichever region's lines fit the slow part better), noise (residual over
  3 mVrms), structured line (a tone harmonic, an intermodulation product of order up to 4, or a mains
  harmonic from the third, over 1% of the smaller tone and over 5 sigma of what the record's own noise
  gives there). Gaps (a step over 1.5 times the median), undecodable bytes, a missing header or column,
  a field not a number: RecordError when the record is read.
- Records are the tester's CSV: a header naming the columns (time_s and out_v, or t/time and
  out/vout/v(out)), comma or whitespace. `python3 -m trim` runs the search from recorded files or a
  tester command, writes trim_codes.txt and trim_fit.log, and exits 2 with the record named on any
  refusal, writing nothing.
- The search walks on past the predicted code's neighbour while each next code reads nearer (at most
  four more records), so a prediction some codes off still ends on the nearest code.
- Tests: a test channel from the specification's and the architecture's numbers (gain word 46.41 to
  45.65 dB, bias current 0.74x to 1.30x in equal steps, fH 7.5 kHz at the middle and following k,
  fL 10 Hz, 1 mVrms at OUT shaped by fH), seeded; unequal drives both ways; predictions one code off
  each way (noiseless: with noise a near-tie goes either way inside the budget); each refusal by its
  own case file; mains at every phase in 15 deg steps (10 and 18 mV: G1k moves under 0.003 dB).
- The trim bench records 20 ms after 2 ms of settling; each record deck runs .noise at its own
  operating point and words first, and numpy adds seeded noise of that output density (1 Hz to the
  record's 500 kHz Nyquist frequency, made over 1 s and cut to the record, so the slow part is in it).
  The bench prints that this noise is an estimate, and rec_noise_mvrms and onoise_mvrms beside its rows.

Figures (schematic of pseudores and bias, extracted ota and caparray, as make netlists builds them):
- Trim bench at tt with 16 ms records (signoff sim, one run): .noise total at OUT 1.34..1.36 mVrms
  (1 Hz to 500 kHz; 0.77 mVrms of it below 55 Hz, 0.86 mVrms from 55 Hz to 7.5 kHz; 11.2 uV/sqrt(Hz)
  at 1 kHz), 1.01..1.11 mVrms added to each record (then without its part below 1/T); fit residuals
  0.95..1.03 mVrms, no record refused; words gcode 10, bcode 6 in 5 records (the 4 ms noiseless run
  before picked 9 and 7: A_inf read 46.0665 and 46.0169 dB at codes 9 and 10, a near-tie that the
  noise decides); gain_1k_db 45.939, gain_peak_db 46.002, fh_hz 7418.5; 5 min 31 s.
- Scatter of A-infinity at tt with the bench's own noise (a Python run over the tt record at gcode 8,
  bcode 8 of that run, 60 seeds, noise made over 1 s): 1.18 mVrms, sigma 0.0122 dB, 3 sigma 0.0366 dB
  at 16 ms against 0.0375 dB, no record refused, fH sigma 0.38%. The channel's noise density at 1 kHz
  is above R27's flat 1 mVrms, so 16 ms leaves no margin; 20 ms gives about 0.033 dB (1/sqrt(T)).
- Trim bench at tt with 20 ms records (signoff sim, one run, the state committed): 1.14..1.26 mVrms
  added (.noise totals 1.344..1.359 mVrms), residuals 0.97..1.03 mVrms, no record refused, largest
  structured line 0.31 mV (mains 300 Hz; 1% of the smaller tone is 0.49 mV); words gcode 10, bcode 6
  in 5 records, A_inf read 46.0341 dB at gcode 10 and 46.0768 at 9; gain_1k_db 45.939,
  gain_peak_db 46.002, fh_hz 7418.5, fh_first_order_hz 7406.6, fl_hz 10.011, ib_ratio 0.9996;
  6 min 10 s on one core (the 4 ms noiseless bench took 2 min 20 s).
- The same scatter over that run's 20 ms record at gcode 8, bcode 8 (60 seeds): 1.20 mVrms, sigma
  0.0110 dB, 3 sigma 0.0331 dB, no record refused, fH sigma 0.31%.
- Test channel (pytest, 40 seeds, 16 ms, flat 1 mVrms, drives 0.35 and 0.25 mV): 3 sigma 0.033 dB.

Open:
- The line rule's noise floor takes the median of the residual's Welch density within 1.5 kHz of the
  line; where the density rises toward low frequencies (mains harmonics at 150..500 Hz) it reads low.
  With tones of 50 mV the 1% bound (0.5 mV) decides there; noise-only lines reach 0.37 mV in the tt
  records. With much smaller tones it could refuse a good die; not seen.
- The fixture's 25 kOhm source resistors are noiseless (noisy=0), so the records' noise lacks theirs
  (about 3 uVrms input-referred by case 2, 0.6 mVrms at OUT, 5.8 uV/sqrt(Hz) at 1 kHz beside the
  channel's 11.2: with it 3 sigma would be about 0.037 dB at 20 ms, scaled from the 16 ms figure). At probe the tester's own source takes their place; its noise is the floor's to
  state.
