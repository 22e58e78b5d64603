* ota_ol: open-loop gain, unity-gain frequency, phase margin at beta = 1/225, DC state, supply
* current and input-referred noise of the ota alone. Bench elements only here are ideal:
* IB sink 1.0 uA, VREF source, 3.2 pF load, and a DC servo (1 GH from OUTS to XN, 1 F from XN
* to ground) that closes DC like the channel (XN held near OUTS, XP at REFS) and leaves AC open;
* XP gets REFS the same way, so the followers' noise stays out as it does behind RP in the channel.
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
let idd = -i(vdd)
echo "out_dc_v = $&v(out)"
echo "vcm_v = $&v(xp)"
echo "xn_v = $&v(xn)"
echo "outs_v = $&v(outs)"
echo "refs_v = $&v(refs)"
echo "idd_ua = $&idd" 
print v(xdut.tail) v(xdut.fa) v(xdut.fb) v(xdut.x1) v(xdut.o1) v(xdut.vbn) v(xdut.vcn) v(xdut.vbf)
print @n.xdut.xm1.nsg13_hv_pmos[ids] @n.xdut.xm2.nsg13_hv_pmos[ids] @n.xdut.xm1.nsg13_hv_pmos[gm] @n.xdut.xm1.nsg13_hv_pmos[cgg]
print @n.xdut.xmp2.nsg13_lv_pmos[ids] @n.xdut.xmfo.nsg13_lv_nmos[ids] @n.xdut.xmib.nsg13_lv_pmos[ids] @n.xdut.xmca.nsg13_lv_nmos[ids]
print @n.xdut.xmsa.nsg13_lv_nmos[vds] @n.xdut.xmca.nsg13_lv_nmos[vds] @n.xdut.xmn2.nsg13_lv_nmos[vds] @n.xdut.xmt.nsg13_lv_pmos[vds]
let gm1v = @n.xdut.xm1.nsg13_hv_pmos[gm]
let cggv = @n.xdut.xm1.nsg13_hv_pmos[cgg]
echo "gm1_us = $&gm1v"
echo "cgg1_f = $&cggv"
ac dec 20 0.1 100meg
let a = v(out)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=0.1
meas ac f_unity_hz when adb=0 fall=1
let tdb = adb - 20*log10(225)
meas ac f_loop_hz when tdb=0 fall=1
let pmv = 180 + aph
meas ac pm_deg find pmv when tdb=0 fall=1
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
