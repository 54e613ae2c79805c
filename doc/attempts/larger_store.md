# Fire path: larger stores with I_P scaled

Rows: feedthrough_margin (at least 15 dB), switch_compression (at most 1 dB).

The stores were raised from 4 pF (cap_cmim 51.6 um square) to 6 pF (63.2 um) and 8 pF (73.0 um), with the mirror raised from 1:6 to 1:9 and 1:12 by more copies of the output device, and the precharge and away switches from 8 to 12 and 16 um. A third variant had 8 pF with a 1:11 mirror, which put V_C at 1 Gpps back at 22.5 mV (22.8 mV at 4 pF). The 112 um switch, the dump switches and their dummies kept their sizes, and the start rows stayed within 0.26 mV. Every run used the schematic core (`signoff sim`, one bench at one corner, outside CI, on a clone of commit a275ebd, the same circuit as 09559ba).

At the benches' fixed codes (code 8 in feedthrough, codes 15 and 1 in switch_drive):

| figure | corner | 4 pF | 6 pF, 1:9 | 8 pF, 1:12 | 8 pF, 1:11 |
|---|---|---|---|---|---|
| feedthrough margin | tt | 4.68 dB | 5.15 dB | 5.21 dB | 4.77 dB |
| feedthrough margin | slow | 1.86 dB | 3.04 dB | 3.97 dB | 3.64 dB |
| feedthrough margin | slow_hot | 4.50 dB | 5.47 dB | 6.10 dB | not run |
| feedthrough margin | fast | 1.89 dB | 2.54 dB | 3.46 dB | 2.60 dB |
| I_P-off peak | tt | -42.47 dBm/MHz | -42.80 dBm/MHz | -42.69 dBm/MHz | -42.69 dBm/MHz |
| compression | slow | 2.54 dB | 4.26 dB | 5.20 dB | 4.76 dB |
| compression | slow_hot | 4.43 dB | 5.39 dB | 5.63 dB | 5.32 dB |
| pulse energy at 1 Gpps | tt | 0.437 fJ | 0.483 fJ | 0.523 fJ | 0.482 fJ |
| reference start-up, code 0 | slow | 194 ns | 256 ns | 320 ns | not run |

The I_P-off peak fell by only 0.2 to 1.0 dB for twice the store, and the off runs' antenna waveforms kept the same 9 to 10 mV spikes at the DIS edges. The switch charge reaches OUT during the edges, before the channel ties OUT to the store or after it lets go, so C_S does not divide it. The margin gained only because the 1 Gpps signal grew. The code 15 pulse stayed limited by the switch (0.31 to 0.34 V of overdrive at the peak of OUT in every variant), while the code 1 pulse grew with the stiffer store, so the compression row got worse.

The stiffer store also raised the tester figure, so every die trimmed 1 to 4 codes lower. With the tx bench at tt, slow and fast and the feedthrough bench rerun at each die's code, 8 pF gave margins of 4.14, 3.97, 6.10 and 1.03 dB (tt, slow, slow_hot, fast) against 4.68, 2.53, 5.72 and 1.22 dB for 4 pF, and power at tt rose from 0.249 to 0.327 mW at 50 Mpps and from 1.705 to 1.792 mW at 1 Gpps. At the trimmed codes the tt PSD peak moved 3.72 dB from 50 Mpps to 1 Gpps, against 4.88 dB for 4 pF in the same runs.

The larger store was not kept. Its margin stayed 9 to 14 dB short of 15 dB, the compression row became worse, reference_startup missed its 300 ns at slow with the 1:12 mirror, and the 8 pF stores would make the drawn core about 36 % taller.

The 8 pF variant with the 1:12 mirror was also run through the model bench (model bench with the schematic core, `signoff sim` at tt and slow_hot, outside CI, on commit 0fcb557 with the change applied). The antenna swing per volt of V_C at 1000 Mpps over that at 50 Mpps was 2.55 dB at tt and 4.76 dB at slow_hot, against 1.66 and 3.50 dB with 4 pF, and the model's PSD peak varied by 4.19 dB from 50 Mpps to 1 Gpps at tt, against 5.80 dB, with the dies trimmed to codes 5 and 8.
