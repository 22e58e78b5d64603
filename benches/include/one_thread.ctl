* One thread an ngspice run: ngspice's OpenMP build loads its devices on 2 threads unless told
* otherwise, and signoff runs one bench a core, so two threads a run only contend. Included first in
* every deck, so that this control block runs before any analysis sets the circuit up (measured:
* eight noise runs at tt side by side, 178 s and 22.8 CPU min with 2 threads, 102 s and 11.8 CPU min
* with 1, the same vni_uvrms).
.control
set num_threads=1
.endc
