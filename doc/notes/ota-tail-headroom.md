# ota: tail close to its edge at ss_cold

Cause: the IB diode MIB was 2/4 um and the tail MT 8.4/4 ng=4: moderate inversion, vdsat 0.195 V
at ss_cold against the 0.227 V that VDD - VCM - VSG(pair) leaves at 1.08 V (32 mV). The 2 um wide
diode also mirrored about 5% low (narrow-width effect): pair 2.08 uA a side instead of 2.1.
Fix: MIB 4/4, MT 16.8/4 ng=8 (MPB1 2/4, MPB2 4/20 kept in ratio): tail vdsat 0.159 V, 67 mV
margin; pair 2.19 uA a side at tt, gm1 54.5 uS, so CC grew from 56x56 to 57x57 um (4.9 pF) to keep
the loop crossing at 7.5 kHz.
