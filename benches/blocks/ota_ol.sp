ota_ol: open-loop gain of the ota alone
* ota_ol: open-loop gain, unity-gain frequency, phase margin at beta = 1/225, DC state, supply
* current and input-referred noise of the ota alone. Bench elements only here are ideal:
* IB sink 1.0 uA, VREF source, 3.2 pF load, and a DC servo (1 GH from OUTS to XN, 1 F from XN
* to ground) that closes DC like the channel (XN held near OUTS, XP at REFS) and leaves AC open;
* XP gets REFS the same way, so the followers' noise stays out as it does behind RP in the channel.
.include benches/include/one_thread.ctl
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VREF vref 0 {vref}
IIB ib 0 dc 1u
XDUT vdd 0 xp xn out ib vref outs refs ota
LSP refs xpdc 1e9
CSP xpdc 0 1
VAC xp xpdc dc 0 ac 1
LSV outs xn 1e9
CSV xn 0 1
CL out 0 3.2p
.control
op
let idd = -i(vdd)*1e6
echo "out_dc_v = $&v(out)"
echo "vcm_v = $&v(xp)"
echo "xn_v = $&v(xn)"
echo "outs_v = $&v(outs)"
echo "refs_v = $&v(refs)"
echo "idd_ua = $&idd" 
print v(xdut.tail) v(xdut.fa) v(xdut.fb) v(xdut.x1) v(xdut.o1) v(xdut.vbn) v(xdut.vcn) v(xdut.vbf)
* device probes (@n.xdut.xm1...) exist only in the schematic netlist: read them with --schematic from a
* copy of this deck; the extracted netlist renumbers the devices (signoff help spec).
ac dec 20 0.1 100meg
let a = v(out)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0m find adb at=0.1
meas ac fum when adb=0 fall=1
let tdb = adb - 20*log10(225)
meas ac flm when tdb=0 fall=1
let pmv = 180 + aph
meas ac pmm find pmv when tdb=0 fall=1
echo "a0_db = $&a0m"
echo "f_unity_hz = $&fum"
echo "f_loop_hz = $&flm"
echo "pm_deg = $&pmm"
noise v(out) vac dec 20 1 7.5k 1
setplot noise2
let vni = inoise_total*1e6
echo "vni_uvrms = $&vni"
* per-device table, all input-referred or all output-referred V rms over 1 Hz..7.5 kHz; read the
* device totals (no suffix): the PSP sub-source names are shifted in ngspice 45 (two "_flicker",
* and the input-referred "_idid" holds the device's output-referred total)
print inoise_total onoise_total > noise_contrib.txt
print all >> noise_contrib.txt
.endc
.end
