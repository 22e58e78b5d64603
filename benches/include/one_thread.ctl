* One thread an ngspice run (the project's rule for its benches): ngspice's OpenMP build here loads
* its devices on 2 threads unless num_threads is set. Included first in every deck, so that this
* control block runs before any analysis sets the circuit up. The figures do not depend on it
* (doc/notes/ci-time-threads.md).
.control
set num_threads=1
.endc
