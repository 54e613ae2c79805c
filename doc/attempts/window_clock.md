# Window collapse: a window clock of its own and faster window gates

Rows: crossing_tx_sends, crossing_psd_peak_50 and crossing_psd_peak_1000 (`signoff/crossings/tx_crossings.toml`), and every window row of the corners of CI.

These runs used the window bench's deck as `signoff sim` writes it (schematic core, commit 1fc935c), with the changed driver, run by ngspice at each corner outside CI. The figures come from `scripts/window_post.py`, and the DIS peak is the lowest over the ones of the corner run, as a fraction of VDD.

The window opens one gate after the line starts, so the window is the ramp less that gate's delay. The window gates were given their own 4 um clock inverter from ck_b (c0 keeps the dump gates and taps), the window NAND3 went from 3 to 6 um and the first DIS stage from 1.2 to 2.4 um, so that the window opens sooner and the first stages pass a shorter pulse. The line stayed timed by the bias, with its capacitor, the number of starved sources and the line reader retuned:

| line | DIS width at tt | ss die at 27 C and 1.2 V | fast drift | DIS peak, ss 1.08 V bcs, 85 C / -40 C |
|---|---|---|---|---|
| baseline | 205.7 ps | 256.7 ps | -9.84 % | 0.01 / 0.33 |
| 1.0 um capacitor, 16 sources, 2 um reader | 229.4 ps | 273.2 ps | -10.41 % | 0.79 / 0.94 |
| 1.0 um capacitor, 20 sources, 1 um reader | 223.5 ps | 268.3 ps | -10.59 % | 0.90 / 0.94 |
| 1.0 um capacitor, 20 sources, 2 um reader (one symbol each, not the lowest) | 173.2 ps | not run | not run | 0.69 / 0.86 |

The crossing's window became longer than the typical one, but DIS reached 0.9 of VDD there only where the typical window was 18 ps or more above its present value, and then the ss die's window at 27 C and 1.2 V passed the 256 ps of window_width and the fast die's window moved more than the 10 % of window_drift. The change was not kept.
