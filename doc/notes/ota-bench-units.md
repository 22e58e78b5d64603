# ota_ol bench: figures that could not be trusted

Cause: vni_uvrms echoed inoise_total (volts) instead of the microvolt vector it had computed;
pm_deg was an echo of 180 + ph_loop, a meas result that keeps its old value when the meas fails;
noise_contrib.txt mixed units: in ngspice 45 the PSP (OSDI) noise-source names are shifted (two
"_flicker" vectors, the first always 0) and the input-referred "_idid" vector holds the device's
output-referred total (4.8e-2 V among values of 1e-6 V).
Fix: vni_uvrms = 1e6 * inoise_total; pm_deg is `meas ac pm_deg find (180 + phase) when
(loop gain dB) = 0`; the table starts with inoise_total and onoise_total, and the design note reads
only the per-device input-referred totals (inoise_total_n.<device>, no suffix, V rms), whose squares
add up to inoise_total^2. The vector names end in a blank, so a deck cannot `let` them by name.
