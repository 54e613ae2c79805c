# Fire path: switch and dummies from one final stage

Rows: feedthrough_margin (at least 15 dB), switch_compression (at most 1 dB).

These runs used the short benches (`signoff sim`, one bench at one corner, outside CI) of commit 09559ba.

The DIS and DIS_N final inverters were made equal and skewed high (6 um NMOS, 20 um PMOS), with a small cross-coupled pair between the two predriver outputs, so that on each edge the device that turns on leads the one that turns off and takes the charge that the other releases. Edges that cross exactly at mid-supply (an ideal mirror of DIS standing in for DIS_N) only lowered the I_P-off peak from -42.6 to -47.8 dBm/MHz at tt, because each edge still left spikes of about 8 mV at OUT. The skewed pair crossed at 0.68 to 0.74 V and gave, with the extracted core:

| corner | I_P-off peak, baseline | I_P-off peak, skewed pair | margin, baseline | margin, skewed pair |
|---|---|---|---|---|
| tt | -42.63 dBm/MHz | -55.61 dBm/MHz | 4.49 dB | 8.54 dB |
| slow | -45.44 dBm/MHz | -52.98 dBm/MHz | 1.98 dB | 0.04 dB |
| slow_hot | -45.43 dBm/MHz | -48.55 dBm/MHz | 4.62 dB | 5.62 dB |
| fast | -42.67 dBm/MHz | -48.64 dBm/MHz | 3.04 dB | 9.37 dB |

The feedthrough peak fell by 3 to 13 dB, but the margin moved much less, because the feedthrough bench's signal figure with I_P on also contains the switch charge, which adds in phase. With the off run taken out, the signal that I_P itself carries at 1 Gpps is about -45.7 dBm/MHz at tt and -51.9 dBm/MHz at slow, so a 15 dB margin needs the switch charge near -61 and -67 dBm/MHz. The weak pull-down also slowed DIS's falling edge by 14 to 20 ps, and the ss die's window at 27 C and 1.2 V grew to 269 ps, over the 256 ps of window_width. With the DIS final NMOS back at 8 um the window held (249 ps) but the tt peak came back to -48.2 dBm/MHz. The lever was not kept. Its runs show that the switch charge is a timing problem between DIS and DIS_N at the switch, and that the margin is bounded by how small the 1 Gpps store voltage is.
