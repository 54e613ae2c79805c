# Fire path: slow opening edge of DIS

Rows: feedthrough_margin (at least 15 dB), switch_compression (at most 1 dB).

These runs used the short benches (`signoff sim`, one bench at one corner, outside CI) of commit 09559ba.

DIS opens after DUMP has emptied the store, so its falling edge was slowed, with a long 4 um pull-down in the last DIS stage, a long 9 um pull-up in the last DIS_N stage to follow it, and a 4 um pull-up in the window NAND3 so that DIS starts to fall earlier. With the extracted core the opening edge took about 170 ps at tt, and:

| corner | margin, baseline | margin, slow opening edge |
|---|---|---|
| tt | 4.49 dB | 7.38 dB |
| slow | 1.98 dB | 7.93 dB |
| slow_hot | 4.62 dB | 1.02 dB |
| fast | 3.04 dB | 8.22 dB |

The I_P-off peak fell by 3 to 6 dB at tt, slow and fast, and a control run with the NAND3 change alone gave only 0.3 dB. But the switch then stays on while DUMP grounds the store, so the 1 Gpps signal fell by 3 to 4.6 dB at tt, the pulse bench's energy at tt fell from 0.364 to 0.158 fJ, and the I_P-off line at 2 GHz rose 19 dB at slow. At slow_hot the window collapsed (the window bench saw store A send only two ones), and gentler versions that kept slow_hot left the ss die's window at 273 to 316 ps, over the 256 ps of window_width. The long devices make the opening edge depend strongly on the corner, which is what collapses the window at slow_hot. The lever was not kept.
