# Recovery from an electrode offset step without fast settle (make offset-nofs, outside CI)

Design review R37, R47. The offset bench (benches/offset.sp) with FS left low (`--at nofs=1`) and a
2.5 s record (`--at trec=2.5`), at the corner's trimmed words (found by AC in the same run) and fL =
10 Hz: a +50 mV and a -50 mV differential step (10 us edge) through the 25 kOhm sources. The time is
from the step to the last moment OUT is more than 20 mV from VREF, with OUT moving on towards its
rest at the record's end. Run `make offset-nofs` on commit 22afb6a's netlists (extracted ota and
caparray, bias and pseudores as schematics; pseudores second FS cut, 4457239), 2026-12-23, three
runs at once on one core each: 15.0 min wall, 43.0 CPU minutes. The runs print no FS rows, so signoff
sim exits 1 on each (expected); the figures are the runs' own lines.

| corner | trimmed words g / b | +50 mV, ms | -50 mV, ms |
|---|---|---|---|
| tt | 9 / 6 | 684 | 1932 |
| ss_cold | 9 / 13 | 562 | 1162 |
| ff_hot | 9 / 1 | 366 | 1282 |

The signed-off channel before FS read 687 and 1670 ms at tt (design review R37, a record of its own).
With FS held 5 ms the same steps recover in 3 to 5 ms at tt and ss_cold, and the +50 mV step in
3.1 ms at ff_hot; the -50 mV step at ff_hot and over three of ten mismatch samples at tt does not
meet 20 ms (signoff/pending; doc/notes/offset-recovery-fs.md).
