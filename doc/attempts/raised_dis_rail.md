# Fire path: DIS high level from a 1.3 V rail

Rows: feedthrough_margin (at least 15 dB), switch_compression (at most 1 dB).

The rail was stood in for by an ideal 1.3 V source inside the pulse driver, to find out whether a charge pump and regulator would be worth building. A cross-coupled level shifter on each store's window gate output fed the whole DIS and DIS_N chains from the rail, with DIS_N's second stage pull-up cut from 5 to 3 um to keep the two edges together. Narrower switches then traded the extra overdrive for less gate charge. In the last variant (56 um switch, 28 um dummies) a stronger shifter restored the DIS closing edge, and a smaller shifter in front of the DUMP chains gave DUMP the same delay. Every run used the schematic core (`signoff sim`, one bench at one corner, outside CI, commit 09559ba).

Only the last stages on the rail, with no shifter, moved their trip point, so DIS_N fell 56 ps after DIS rose (4 ps on VDD) and the margin at slow fell to -0.72 dB. With DIS on the rail and DIS_N on VDD, the 56 um variant's I_P-off peak was 1.7 dB higher at slow than with both on the rail, because the dummies take back charge in proportion to their own gate swing.

| figure | corner | on VDD, 112 um | rail, 112 um | rail, 56 um | rail, 42 um | rail, 56 um, DUMP shifted |
|---|---|---|---|---|---|---|
| compression | slow | 2.54 dB | 2.38 dB | 1.69 dB | 1.23 dB | 1.49 dB |
| compression | slow_hot | 4.43 dB | 2.97 dB | 2.20 dB | 1.66 dB | 2.61 dB |
| overdrive at the OUT peak | slow | 0.312 V | 0.387 V | 0.459 V | 0.488 V | 0.461 V |
| feedthrough margin | tt | 4.68 dB | 1.90 dB | 3.05 dB | 3.75 dB | 5.19 dB |
| feedthrough margin | slow | 1.86 dB | 1.95 dB | 2.60 dB | 3.17 dB | 3.89 dB |
| feedthrough margin | fast | 1.89 dB | 2.09 dB | 3.37 dB | 3.74 dB | 5.38 dB |
| I_P-off peak | tt | -42.47 dBm/MHz | -42.68 dBm/MHz | -44.45 dBm/MHz | -46.07 dBm/MHz | -46.16 dBm/MHz |
| pulse energy at 1 Gpps | tt | 0.437 fJ | 0.302 fJ | 0.221 fJ | 0.170 fJ | 0.248 fJ |
| rail current, 1 Gpps, all ones | slow | | 774 uA | 499 uA | | 809 uA |

The compression gain is mostly not the switch passing the large pulse better. From 112 to 42 um the code 15 energy at slow fell from 24.1 to 19.2 fJ, and the figure improved because the code 1 pulse lost the switch charge that rode on it. A 56 um switch on VDD had more overdrive than the 112 um one (0.361 against 0.312 V) and compressed more (3.40 dB), so the overdrive at the OUT peak does not set the compression alone. A 28 um switch on the rail reached 1.10 dB at slow and 1.30 dB at slow_hot, but its 1 Gpps pulse energy fell to 0.097 fJ.

In the last variant the window at tt met its rows (DIS 224.8 ps, DIS to DUMP 177.8 ps), but the ss die's DIS-to-DUMP delay at 27 C and 1.2 V was 209.3 ps, over the 204 ps of window_delay, and its DIS width 277.2 ps (256.7 ps on VDD with the schematic core, both over 256 ps).

The rail was not built. At best it left compression at 1.5 and 2.6 dB and the margin 10 dB short of its aim, cost 2.5 dB of the 1 Gpps pulse at tt, and needs about 0.8 mA from the rail at 1 Gpps, which a pump from VDD would at least double, against the 0.96 mA of the whole driver.

The last variant (56 um switch, DUMP shifted) was also run through the model bench (model bench with the schematic core, `signoff sim` at tt and slow_hot, outside CI, on commit 0fcb557 with the change applied). The antenna swing per volt of V_C at 1000 Mpps over that at 50 Mpps, which the row swing_per_volt_spread holds to 1.5 dB, was 0.78 dB at tt and 1.04 dB at slow_hot, against 1.66 and 3.50 dB without the rail, and the model's PSD peak varied by 4.52 dB from 50 Mpps to 1 Gpps at tt, against 5.80 dB, and by 4.00 dB at slow_hot, against 7.16 dB. The tt die trimmed to code 8 and the ss die to code 13, and the model agreed with the transistors at 200 Mpps within 0.27 and 0.37 dB. The rail is the only lever that met the swing-per-volt aim, but not the window rows at slow.
