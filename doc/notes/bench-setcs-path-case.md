# Benches: a project folder whose path has capitals names no include file (ngspice's set lowercases)

Seen: `make` in a fresh clone made by `d=$(mktemp -d) && git clone ... $d/n` (empty HOME, commit
8c840be) stopped at its first bench after 22 s: the ac bench's log reads "Command 'source' failed:
/tmp/tmp.lf7kq8ad30/n/benches/include/op_find.ngs: No such file or directory"; the clone was in
/tmp/tmp.Lf7kq8ad30.

Cause: benches/include/op_check.ctl sets `set root = "$ROOT"` and `set mimscript =
"$ROOT/build/mim_r1.ngs"`, and ngspice's set lowercases its value, quoted or not (a two-line deck:
`set root = "/tmp/CaseTest"` echoes /tmp/casetest; `setcs` keeps /tmp/CaseTest). Every later
`source $root/...` and `source $mimscript` then names a folder that does not exist. A path in
lowercase (such as /work/...) hides it. The trim bench and the model bench wrote the same set lines
into their decks (trim/bench.py, op_check()).

Fix: in trim/bench.py, op_check() writes `setcs root`, `setcs oplog` and `setcs mimscript` (and
accepts either form in op_check.ctl); tests/test_trim.py holds it (test_op_check_keeps_the_paths_case
fails on a scratch copy whose op_check() writes set again). The trim bench then ran in a clone
under /tmp/tmp.eZ9Lh1225R (`signoff sim signoff/neuramp.toml trim --corner tt --samples 0`, commit
0b064c8). Then benches/include/op_check.ctl (every deck bench) and the pseudores bench's MIM script line took
`setcs` as well, so a clone may sit in any path.
