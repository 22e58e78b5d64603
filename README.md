# neuramp

A hard macro for an implant SoC: one neural recording channel on IHP SG13G2, 46 dB midband gain by
indirect capacitive feedback through an attenuator, 7.5 kHz upper cutoff, trimmed at probe by a 4-bit
gain word and a 4-bit bias word. Requirements: the specification; limits: signoff/neuramp.limits.toml.

```
 INP -25k- C1p -+- XP ---------------(+)\
                RP to REFS, C2p to VREF    ota --+-- OUT (2 pF)
 INN -25k- C1n -+- XN ---------------(-)/        |
               C2n, RF1                          |
                |                                |
               TAP -- C4 + gain bank to OUT; RF2 to OUTS; C3 to VREF
 bias: beta multiplier (rppd) + start-up + 4-bit mirror -> IB -> ota
```

Cells: cells/ota.sch, caparray.sch, pseudores.sch, bias.sch (xschem), cells/neuramp.spice (top).
Benches: benches/ (plain ngspice decks); the trim procedure: trim/ (Python); tests: tests/.

## Status (this state does not work as a channel yet)
Every block exists as first-cut transistors and passes its own bench at tt (doc/notes/*.md, schematic,
signoff sim). The whole channel's operating point does not converge with the pseudores cell in, so no
channel row is met yet; every open row and every part not built is in signoff/pending.

| figure | value | run | kind |
|---|---|---|---|
| gain at 1 kHz, mid codes (stand-in pseudo-resistor) | 45.89 dB | ac, tt | schematic, not a result |
| OTA A0 / noise | 100.9 dB / 4.09 uVrms | benches/blocks/ota_ol.sp, tt | schematic |
| bias ib_ratio / code 0 / code 15 | 0.9996 / 0.740x / 1.282x | benches/blocks/bias_op.sp, tt | schematic |
| pseudores g_cm_ratio | 1.047 | benches/blocks/pseudores_dc.sp, tt | schematic |

## Setting up and running
Tools it needs: ngspice, xschem, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS is signed off.

    make         # netlists, then every bench at the typical corner with its rows
    make check   # what CI runs: netlists, pytest, signoff run signoff/neuramp.toml, the pending list
