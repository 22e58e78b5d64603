# Trim procedure: limits that no test held, a message against its verdict, tracebacks, VREF fixed

Seen (design review R41): three mutants of the procedure passed every test: the tone floor lowered
from 1 mV to 0.1 mV, the line limit taken over the larger tone instead of the smaller, and the trim
bench recording at the corner's own supply and temperature instead of 27 C and 1.2 V. A record with
both tones exactly 0.1% off was refused with the message "+0.100% ... (at most 0.1%)". `python3 -m
trim --out FILE` ended in a traceback after the whole search, and a `--driver` whose program does not
exist in a traceback at the first record. The trim bench read records around a constant VREF of
0.5 V, not the corner's.

Cause: no case had a tone between the floor and a tenth of it, or a line between 1% of the smaller
tone and 1% of the larger; the tester's header was built inside main(), where no test could reach
it. The clock rule compared the fitted error at full precision with 0.1%, and the message printed it
to three decimals, so a record 0.1% off was judged on the fit's last digits. The command line checked
neither --out nor the driver before the search.

Fix (trim/, tests/):
- The clock error is judged as the message prints it, in percent to three decimals: 0.100% off is
  accepted, 0.101% refused (0.1% is "at most"), fast and slow, both tones or one.
- `python3 -m trim` checks before any record: --out (or the nearest of its folders that exists) must
  be a folder, and the driver command must parse, hold {gcode}, {bcode} and {out} and no other
  field, and name a program that exists. Each failure is a message on stderr and exit status 2.
- trim/bench.py: tester_header() gives the tester's header (the corner's model lines kept, .temp 27
  and vdd 1.2); VREF is SIGNOFF_VREF, the corner's parameter; a missing or garbled SIGNOFF_* stops
  the bench with its name.
- Cases (tests/cases/make_cases.py): small_tone_1k.csv, small_tone_7k5.csv (0.5 mV tones),
  line_small_7k5.csv and line_small_1k.csv (tones of 70 and 20 mV in each order, a harmonic or an
  intermodulation line at 1.2% of the 20 mV tone, 0.34% of the 70 mV one), clock_at_limit.csv
  (+0.100%) and clock_past_limit.csv (+0.101%).

Mutants run (each on a scratch copy of trim/, tests/ and benches/, never committed; pytest on the
copy, whose unchanged baseline passes 104 of 104), each failed by the tests named:
- tone floor 0.1 mV: test_tone_under_the_floor_refused_as_missing (both files),
  test_tone_just_under_the_floor_refused (0.9 mV at either tone).
- line limit over the larger tone: test_line_over_one_percent_of_the_smaller_tone_refused (both).
- tester at the corner's own conditions, in tester_header or in main(); temperature and supply
  swapped; the model lines dropped from the header: test_tester_header_of_a_made_up_corner and
  test_bench_records_at_the_tester_conditions (main() with its simulations replaced).
- the old clock rule (full precision): test_clock_at_the_limit_accepted, test_clock_limit_both_ways
  (slow), test_clock_verdict_agrees_with_its_message; the limit made exclusive and the best tone
  judged instead of the worst: the same tests, test_clock_off_at_one_tone_alone_refused.
- no --out check, no driver check: the CLI tests of each (tracebacks again).
- VREF held at 0.5 V: test_corner_vref, test_bench_records_at_the_tester_conditions (records around
  0.62 V read as clipped), test_bench_without_vref_fails_before_any_record.

The trim bench at tt after the change (`signoff sim signoff/neuramp.toml trim --corner tt --samples 0`,
extracted ota and caparray, bias and pseudores as schematics, VREF 0.5 V from the corner): gcode 10,
bcode 6, gain_1k_db 45.948, gain_peak_db 46.003, fh_hz 7445.7, as in the CI run on b48ad4c; 383 s.
