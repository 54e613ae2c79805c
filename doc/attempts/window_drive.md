# Window collapse: a faster DIS drive

Rows: crossing_tx_sends, crossing_psd_peak_50 and crossing_psd_peak_1000 (`signoff/crossings/tx_crossings.toml`), and every window row of the corners of CI.

These runs used the window bench's deck as `signoff sim` writes it (schematic core, commit 1fc935c), with the changed driver, run by ngspice at each corner outside CI. The figures come from `scripts/window_post.py`, and the DIS peak is the lowest over the ones of the corner run, as a fraction of VDD.

DIS takes 157 ps from 10 to 90 % at slow_hot against 101 ps at tt, so the DIS chain needs a wider window there. Three faster chains were run:

| chain | DIS width at tt | ss die at 27 C and 1.2 V | fast drift | DIS peak, ss 1.08 V bcs, 85 C / -40 C |
|---|---|---|---|---|
| baseline | 205.7 ps | 256.7 ps | -9.84 % | 0.01 / 0.33 |
| second and third DIS and DIS_N stages 1.5 times wider | 163.3 ps | not run | -6.34 % | 0.00 / not run |
| every window gate and DIS and DIS_N stage 1.3 times wider, window clock of its own, 2.0 um line capacitor | 220.5 ps | 269.9 ps | -9.78 % | 0.72 / 0.91 |
| the same with a 1.4 um line capacitor | 197.4 ps | 237.6 ps | -10.11 % | 0.22 / 0.58 |
| rising edge of every DIS stage 1.5 times stronger | 332.1 ps | 395.3 ps | -8.95 % | 1.02 / 1.03 |

The wider last stages loaded the first stage, which then passed a shorter pulse, and slow_hot lost its ones. The whole chain 1.3 times wider needed about 245 ps of DIS at 1.08 V for 0.96 of VDD, against about 250 ps before, so it gained little. The stronger rising edges opened the crossing, but only because the falling path became slower than the rising one, which made the window a difference of gate delays. None was kept.
