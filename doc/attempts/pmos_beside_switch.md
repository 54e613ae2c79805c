# Fire path: complementary PMOS beside the discharge switch

Rows: feedthrough_margin (at least 15 dB), switch_compression (at most 1 dB).

These runs used the short benches (`signoff sim`, one bench at one corner, outside CI) of commit 09559ba.

A PMOS on DISx_N beside each 112 um NMOS switch, with its body on VDD, was meant to conduct where the NMOS loses its overdrive at large V_C and to inject charge of the other sign. All its runs used the schematic core, the baseline too, because lmpc_core is drawn. The best balance was a 112 um PMOS with the NMOS dummies cut from 56 to 24 um on each side:

| figure | corner | baseline | 112 um PMOS, 24 um dummies |
|---|---|---|---|
| compression (code 15 against code 1) | slow | 2.54 dB | 2.37 dB |
| compression | slow_hot | 4.43 dB | 4.39 dB |
| feedthrough margin | tt | 4.68 dB | 5.06 dB |
| feedthrough margin | slow | 1.86 dB | 2.08 dB |
| feedthrough margin | fast | 1.89 dB | 3.16 dB |
| pulse energy at 1 Gpps | tt | 0.437 fJ | 0.393 fJ |

A 336 um PMOS reached 2.06 dB of compression at slow, mostly because the extra capacitance weakened the code 1 pulse. At code 15 the store is about 0.71 V, so the PMOS has little overdrive on the ss die when cold, and a wider one slows the DISx_N edge that drives it. With I_P off the stores sit at 0 V and the PMOS never conducts, so it only trades overlap charge with the dummies, and the feedthrough margin stayed between 2 and 5 dB for dummies from 0 to 56 um. The lever costs 224 um of PMOS in its own well and a redraw of the core, and 10 % of the 1 Gpps pulse at tt. It was not kept.
