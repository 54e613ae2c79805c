# Window collapse: a gate-timed floor under the window

Rows: crossing_tx_sends, crossing_psd_peak_50 and crossing_psd_peak_1000 (`signoff/crossings/tx_crossings.toml`), and every window row of the corners of CI.

These runs used the window bench's deck as `signoff sim` writes it (schematic core, commit 1fc935c), with the changed driver, run by ngspice at each corner outside CI. The figures come from `scripts/window_post.py`, and the DIS peak is the lowest over the ones of the corner run, as a fraction of VDD.

A floor was added so that the window could not end before c0 had passed two more inverters: the inverter that reads the line became a NAND2 of the line and the delayed c0. Three placements were run:

| placement | DIS width at tt | same without the floor | fast drift | DIS peak, ss 1.08 V bcs, 85 C / -40 C |
|---|---|---|---|---|
| baseline, no floor | 205.7 ps | | -9.84 % | 0.01 / 0.33 |
| line at the bottom of the NAND2 | 201.5 ps | 183.7 ps | -11.09 % | 0.96 / 0.98 |
| line at the top of the NAND2, 2.5 um line capacitor | 205.2 ps | 156.2 ps | -9.45 % | 0.97 / not run |
| floor as a fourth input of the window gates, through two slow inverters and an inverter | 307.9 ps | 230.8 ps | -6.40 % | 1.02 / not run |

Each floor that opened DIS at the crossing also set the window at tt, where the line alone gave a window 18 to 77 ps shorter, so the window was then timed by the gates and not by the bias. The floor's DIS width at tt over that at ss, 1.08 V and 85 C was 0.79 to 0.81 in these runs, while the crossing needs about 1.22 times the typical window (design notes, window collapse), so no floor delay opens the crossing and leaves tt to the line. The floor was not kept.
