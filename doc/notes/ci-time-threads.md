# CI at twice its recorded time, and ngspice's threads (cause not found)

Seen: `.ci/run` on 810ed36 (documents changed only, against d8d59a9) in a fresh clone with an empty
HOME took 46 min 55 s and 317 CPU min (user), where 20.9 min and 132 CPU min were recorded for
d8d59a9; the trim bench at ss_cold, a chain of single-threaded runs, took 22 min of it. Every
figure was the same. The benches that signoff runs set no num_threads, and ngspice here is an OpenMP
build: a lone run used 2 threads at about 153 % CPU, against the project's rule of one thread a run
(the trim and model benches already set num_threads=1 in their .spiceinit).
Tried: benches/include/one_thread.ctl, included first in every deck (6a48d15). Scratch runs on
copies of that CI run's folders: the hpf bench at tt alone, 3 min 29 s wall and 5 min 22 s CPU with
2 threads, 4 min 07 s and 4 min 04 s with 1 (fl_highest_hz 494.636 in both); eight copies of the
noise bench at tt side by side, 178 s and 22.8 CPU min with 2 threads, 102 s and 11.8 CPU min with 1
(vni_uvrms 5.6461 in both). `.ci/run` on 6a48d15: 49 min 24 s
and 332 CPU min, rc 0, the same figures and the same verdicts as on 810ed36. So the threads were not
the cause: with one thread a run, the CPU time itself is 2.5 times that recorded.
Kept: the one-thread include (the project's rule; figures unchanged). Open: the cause of the longer
runs was not traced. `.ci/run` on 0f36d86 (the ota's layout changed, benches and schedules not) in a
fresh clone with an empty HOME took 20 min 8 s and 125.7 CPU min, within the budget of 30 min and
about 150 CPU min; what made the 810ed36 and 6a48d15 runs 2.5 times slower is still not known.
