* neuramp: one neural recording channel on IHP SG13G2 (hand-written top level).
* Indirect capacitive feedback: OUT - VREF = A (INP - INN), A = (C1/C2)/k, k = C4eff/Ctot set by the
* gain word GT3..GT0; the upper cutoff follows the bias current IB, set by the bias word BT3..BT0.
* Blocks (architecture, "Cells and ports"): ota, caparray, bias (xschem leaf cells) and three
* pseudores instances: RF1 (TAP to XN), RF2 (OUTS to TAP), RP (XP to REFS). FS (fast settle, a static
* pin at 0 or VDD, R37, R44): high, every pseudores cell goes to its own fast state.
* No ideal source, switch or amplifier stands in or between the blocks.

* neuramp_core keeps the OTA's inverting input (XNO) apart from the feedback network's node (XN), so
* that the stability bench can break the loop there with a zero-valued probe (Tian's method): every
* loop of the channel, the capacitive one and the pseudo-resistors' DC one, closes through that pin.
.subckt neuramp_core VDD VSS INP INN VREF VCTRL FS GT0 GT1 GT2 GT3 BT0 BT1 BT2 BT3 OUT XNO XN
xbias VDD VSS BT0 BT1 BT2 BT3 IB bias
xota  VDD VSS XP XNO OUT IB VREF OUTS REFS ota
xcap  INP INN XP XN TAP OUT VREF GT0 GT1 GT2 GT3 VDD VSS caparray
* RF1 and RF2 close the unity-gain DC loop OUT -> OUTS -> TAP -> XN; RP holds XP at REFS.
xrf1  TAP XN VCTRL FS VDD VSS pseudores
xrf2  OUTS TAP VCTRL FS VDD VSS pseudores
xrp   XP REFS VCTRL FS VDD VSS pseudores
.ends neuramp_core

* The channel as the SoC sees it: the OTA's input pin and the network's node are one net.
.subckt neuramp VDD VSS INP INN VREF VCTRL FS GT0 GT1 GT2 GT3 BT0 BT1 BT2 BT3 OUT
xc VDD VSS INP INN VREF VCTRL FS GT0 GT1 GT2 GT3 BT0 BT1 BT2 BT3 OUT XN XN neuramp_core
.ends neuramp
