# ota_ol bench: followers' noise read as input noise

Cause: the first bench put the AC source straight from REFS to XP, so the REFS follower and its
sink added their noise to the input (23.7 uVrms at tt). In the channel RP filters REFS.
Fix: XP takes REFS through the bench's 1 GH / 1 F servo, like XN from OUTS: 5.7 uVrms.
