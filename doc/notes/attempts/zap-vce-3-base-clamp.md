# Vce in a zap: base-emitter clamp of the drivers

Row `zap_hbt_vce`.

An npn13G2 Nx=4 was drawn across each half's drivers in lna_cascode, in reverse to their base-emitter junction. It closed the reverse Vbe and collector-base rows. The worst Vce was 3.17 V at tt, 3.30 V at ss_cold, 3.50 V at ss_hot and 2.95 V at ff_cold, because the worst Vce comes while the rail clamp and the ground pair carry the pulse, away from the driver bases. The clamp was kept for its own rows. Design note "HBM zaps on the whole amplifier", base-emitter clamp.
