# Gate stress: OUT-side dummies replaced by capacitors

Row: switch_gate_stress (at most 1.32 V gate to channel on the store switches and their dummies).

After each 50 Mpps pulse OUT rings below ground, to -0.43 V at tt and -0.45 V at fast at code 15, because the input coil L1 still carries the current of the positive lobe when the switch opens. The negative lobe is part of the in-band pulse. Hand copies of the switch_drive bench with an ideal clamp at OUT cut the code 15 energy at tt from 58.0 to 16.9 fJ with OUT held at or above -0.12 V, and at fast from 79.4 to 32.7 fJ with OUT held at or above 0 V. At the trimmed codes the OUT-side dummies still saw 1.48 V at tt (code 9) and 1.62 V at fast (code 6), so the lv gate has to come off OUT. Every run below used the schematic core (`signoff sim`, one bench at one corner, outside CI, on a clone of commit a275ebd with the dummy stress figure added to the switch_drive bench).

| variant | feedthrough margin, tt / slow / fast | compression, slow / slow_hot | pulse energy at 1 Gpps, tt | OUT-side stress, fast |
|---|---|---|---|---|
| 56 um lv dummies on each side | 4.68 / 1.86 / 1.89 dB | 2.54 / 4.43 dB | 0.437 fJ | 1.68 V |
| store-side dummy only, 112 um | 0.00 / 0.34 / 1.68 dB | 1.79 / 4.14 dB | 0.504 fJ | none |
| sg13_hv_nmos dummy on OUT, 56 / 0.45 um | 3.48 / 1.83 / 0.69 dB | 2.74 / 4.44 dB | 0.551 fJ | thick oxide |
| DIS_N pulled up through an NMOS | not run / 3.41 / not run dB | | | 1.60 V |
| cap_cmim 5 x 7 um from DIS_N to OUT, 56 um store dummy | 5.31 / 2.33 / 4.84 dB | 2.36 / 4.40 dB | 0.404 fJ | none |
| cap_cmim 5 x 7 um from DIS_N to OUT, 50 um store dummy | 5.02 / 2.31 / 4.64 dB | 2.40 / 4.43 dB | 0.437 fJ | none |

A capacitor of about 54 fF from DIS_N to OUT returns the charge that the switch's edges put on OUT as the lv dummy did, but linearly, and it has no gate. The thick-oxide dummy took nearly the charge of the lv one at tt (85.3 against 87.2 fC) but 0.85 of it at slow and 1.08 at fast, and took it later in the edge. With the NMOS pull-up DIS_N stood about a threshold under VDD at slow, so the dummies took back less, and the stress at fast was still 1.60 V. The capacitor sizes were swept at tt: 4, 5, 6, 7, 8 and 9 um wide gave margins of 5.08, 5.31, 5.24, 4.38, 3.41 and 2.47 dB.

With the capacitors and 50 um store-side dummies, the I_P-off peak was -42.48, -45.70 and -40.35 dBm/MHz at tt, slow and fast (-42.47, -44.47 and -40.92 with the lv dummies), and the start rows stayed within 0.25 mV. At fast the store-side dummies still saw 1.35 to 1.37 V and the dump switches 1.35 V (1.39 to 1.40 V and 1.35 V with the lv dummies), because DIS_N and DUMP overshoot the 1.32 V supply when the switches' gates are kicked, so the row would stay missed at fast by about 0.05 V.

The change was not drawn. It removes XMDISAO and XMDISBO from the drawn core, adds two cap_cmim of 5 x 7 um with the top plate on OUT (the bottom plate's parasitic then loads DIS_N and shows only in the extracted core), and narrows XMDISAC and XMDISBC from 56 to 50 um.

The capacitors with 50 um store-side dummies were also run through the model bench (model bench with the schematic core, `signoff sim` at tt and slow_hot, outside CI, on commit 0fcb557 with the change applied). The antenna swing per volt of V_C at 1000 Mpps over that at 50 Mpps was 1.30 dB at tt and 3.71 dB at slow_hot, against 1.66 and 3.50 dB with the lv dummies, and the model's PSD peak varied by 5.82 dB from 50 Mpps to 1 Gpps at tt, against 5.80 dB.
