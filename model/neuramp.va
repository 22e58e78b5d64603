// neuramp: behavioural model of the recording channel (architecture, "Model"; design review R10).
// Continuous time only, for OpenVAF (no cross, timer, transition, idtmod or absdelay).
//
//   vin       = V(INP) - V(INN) + vn,   vn: input-referred noise, density sn_white + sn_kf/f + sn_k2/f^2
//                                          (white and 1/f of the OTA, 1/f^2 of the pseudo-resistors)
//   H(s)      = A(GT) (s/wL)/(1 + s/wL) / (1 + s/wH)
//   A(GT)     = A_mid k(mid)/k(GT),           k(GT) = C4 + GT Cu         (gain bank in the attenuator)
//   wH(GT,BT) = wH_mid [k(GT)/k(mid)] [IB(BT)/IB(mid)]^ib_exp,  IB(BT) = bias_fix + BT   (R10)
//   wL        = 2 pi fl_ref exp(-(V(VCTRL) - vctrl_ref)/vctrl_e)          (pseudo-resistors),
//               2 pi fl_fs with FS high (fast settle: every pseudo-resistor in its fast state, R37)
//   OUT       = VREF + H vin, limited softly to out_lo..out_hi
//   I(VDD)    = idd_mid IB(BT)/IB(mid)
// Trim words and FS are static pins: bit i is 1 when its pin is above VDD/2 (bit 0 the LSB).
// Default values are the tt figures of the model bench (model/bench.py) or the architecture's
// budgets; the model bench sets every fitted parameter from the transistors at each corner.
`include "disciplines.vams"
`include "constants.vams"

module neuramp_va(VDD, VSS, INP, INN, VREF, VCTRL, FS, GT0, GT1, GT2, GT3, BT0, BT1, BT2, BT3, OUT);
    inout VDD, VSS, OUT;
    input INP, INN, VREF, VCTRL, FS, GT0, GT1, GT2, GT3, BT0, BT1, BT2, BT3;
    electrical VDD, VSS, INP, INN, VREF, VCTRL, FS, GT0, GT1, GT2, GT3, BT0, BT1, BT2, BT3, OUT;
    electrical x, lo, h;   // x: input with its noise, lo: x low-passed at wL, h: output less VREF

    // Midband gain at gcode 8 (V/V): model bench, A-infinity of the transistors at mid codes.
    parameter real a_mid = 202.25 from (0:inf);
    // Upper cutoff at gcode 8, bcode 8 (Hz): model bench, the transistors' -3 dB point above the peak.
    parameter real fh_mid = 7870.0 from (0:inf);
    // The bank's fixed part C4 over its unit Cu: 1147.5 fF / 7 fF (architecture, Budgets; cells/caparray.sch).
    parameter real c4_units = 163.93 from (0:inf);
    // The bias word's fixed part: IB factor (20.5 + BT)/27.7 (cells/bias.sch, benches/include/ibpred.sp).
    parameter real bias_fix = 20.5 from (0:inf);
    // fH against IB: 1 for gm1 in weak inversion (architecture, Budgets, bias trim; R10).
    parameter real ib_exp = 1.0 from (0:2];
    // Lower cutoff fl_ref (Hz) at VCTRL = vctrl_ref (V), and its exponential slope vctrl_e (V, signed):
    // model bench, the transistors' fL at two VCTRL points at mid codes.
    parameter real fl_ref = 10.0 from (0:inf);
    parameter real vctrl_ref = 0.4125;
    parameter real vctrl_e = 0.0418 exclude 0;
    // Lower cutoff with FS high (Hz): the pseudores cell's conductance in its fast state over C2,
    // G_fs/(2 pi 0.3 pF), with G_fs 4.77 nS at tt (pseudores bench, g_fs_ns, schematic; 3.99 nS at
    // ss_cold, 3.96 nS at ff_hot). Not fitted by the model bench: the model's rows are at FS low.
    parameter real fl_fs = 2530.0 from (0:inf);
    // Input-referred noise density sn_white + sn_kf/f + sn_k2/f^2 (V^2/Hz, V^2, V^2 Hz): model bench,
    // the transistors' .noise referred to the input by their gain, fitted over 2 Hz..5 kHz; the 1/f^2
    // term is the pseudo-resistors' (RP's tail in band, architecture, Budgets, noise).
    parameter real sn_white = 1.7e-15 from [0:inf);
    parameter real sn_kf = 1.3e-12 from [0:inf);
    parameter real sn_k2 = 1.0e-10 from [0:inf);
    // Output swing (V) and its soft knee: architecture, Budgets, output swing 0.25..0.75 V.
    parameter real out_lo = 0.25;
    parameter real out_hi = 0.75;
    parameter real knee = 0.005 from (0:inf);
    // Supply current at bcode 8 (A): model bench, the transistors' operating point.
    parameter real idd_mid = 11.15e-6 from [0:inf);
    // Output resistance of the closed loop (Ohm): low against the 2 pF load.
    parameter real rout = 100.0 from (0:inf);

    real vdd, gt, bt, fs, kratio, iratio, a, wh, wl, v, vo;

    analog function real bit;      // 1 when the pin is above half the supply, smooth over 20 mV
        input vp, vs;
        real vp, vs;
        bit = 0.5 * (1.0 + tanh((vp - 0.5 * vs) / 0.01));
    endfunction

    analog function real softplus; // knee ln(1 + exp(u/knee)), without overflow
        input u, kn;
        real u, kn;
        softplus = (u > 40.0 * kn) ? u : kn * ln(1.0 + exp(u / kn));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        gt = bit(V(GT0, VSS), vdd) + 2 * bit(V(GT1, VSS), vdd) + 4 * bit(V(GT2, VSS), vdd)
             + 8 * bit(V(GT3, VSS), vdd);
        bt = bit(V(BT0, VSS), vdd) + 2 * bit(V(BT1, VSS), vdd) + 4 * bit(V(BT2, VSS), vdd)
             + 8 * bit(V(BT3, VSS), vdd);
        kratio = (c4_units + gt) / (c4_units + 8.0);           // k(GT)/k(mid)
        iratio = (bias_fix + bt) / (bias_fix + 8.0);           // IB(BT)/IB(mid)
        a = a_mid / kratio;
        wh = `M_TWO_PI * fh_mid * kratio * pow(iratio, ib_exp);
        fs = bit(V(FS, VSS), vdd);
        wl = `M_TWO_PI * ((1.0 - fs) * fl_ref * limexp(-(V(VCTRL, VSS) - vctrl_ref) / vctrl_e) + fs * fl_fs);

        // x = vin + vn (a 1 S node: a current noise of S A^2/Hz is S V^2/Hz there)
        I(x) <+ V(x) - V(INP, INN);
        I(x) <+ white_noise(sn_white, "white");
        I(x) <+ flicker_noise(sn_kf, 1.0, "flicker");
        I(x) <+ flicker_noise(sn_k2, 2.0, "pseudores");
        // lo = x / (1 + s/wL), so x - lo = x (s/wL)/(1 + s/wL)
        I(lo) <+ V(lo) - V(x) + ddt(V(lo)) / wl;
        // h = A (x - lo) / (1 + s/wH)
        I(h) <+ V(h) - a * (V(x) - V(lo)) + ddt(V(h)) / wh;

        // Output: VREF + h, limited softly to out_lo..out_hi
        v = V(VREF, VSS) + V(h);
        vo = v - softplus(v - out_hi, knee) + softplus(out_lo - v, knee);
        I(OUT, VSS) <+ (V(OUT, VSS) - vo) / rout;
        // Supply current, following the bias word
        I(VDD, VSS) <+ idd_mid * iratio;
    end
endmodule
