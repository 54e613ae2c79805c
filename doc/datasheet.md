# argpulsetrim datasheet

argpulsetrim is an IR-UWB impulse transmitter macro for IHP SG13G2. It sends on-off keyed pulses in the 3.1 to 10.6 GHz band at 50 Mpps to 1 Gpps from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C, except as noted under Limitations for dies with ss transistors and fast passives at a low supply). A constant current I_P charges one of two 4 pF storage capacitors, C_A or C_B, from one rising clock edge to the next, so the store voltage V_C grows with the symbol period, and each line of the OOK spectrum carries nearly the same power at every pulse repetition rate (PRR). No loop is needed. One 4-bit trim code, found once on your production tester, sets the level for the life of the die.

The macro contains the control logic (tx_control), the pulse driver, the drawn core (lmpc_core: the energy store and its precharge reference) and a fifth-order LC high-pass ladder with a trap under the GPS band. You connect ANT to a 50 ohm antenna through the pad.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | single supply |
| VREF | input | 0.200 V | reference from your bandgap, source impedance up to 10 kohm |
| CLK | input | CMOS | symbol clock at the PRR, 50 MHz to 1 GHz, duty cycle 40 to 60 % |
| DATA | input | CMOS | OOK bit, launched after a rising CLK edge and registered on the next one |
| EN | input | CMOS | enables the reference and the pulses |
| RESET_N | input | CMOS | asynchronous reset, trim register to 8 |
| TRIM_WE | input | CMOS | trim write strobe, loads TRIM_D on its rising edge |
| TRIM_D[3:0] | input | CMOS | trim code |
| ANT | output | about 0.3 Vpp at 50 Mpps | to the 50 ohm antenna |

## Operation

tx_control registers DATA on a rising CLK edge as SEND, and the driver holds SEND in a latch that is transparent while CLK is low. The driver therefore reads the bit at the next rising edge, so a bit that you launch after edge k leaves the antenna at edge k + 2. DATA must settle within the symbol in which you launch it. SEND must reach the driver 281 ps before the rising edge and hold for 27 ps after it (send_setup bench at the slow corner, run outside CI), and the flow checks tx_control against that. The stores take turns. At every rising edge the driver moves I_P to the store that was emptied during the symbol just ended, and the other store fires. For a one, its discharge switch joins it to the ladder for about 200 ps, and its dump switch then grounds it while the discharge switch is still closed, which shapes the pulse into a doublet. For a zero, the store is only dumped. The fired store stays dumped until shortly after the falling edge.

The window is timed by a bias current, not by gate delays. The window bias forces VDD/4 across an untrimmed rppd resistor, and 16 copies of its current charge a small capacitor from each rising edge. The dump switch closes where this ramp crosses the dump gate's threshold, and the discharge switch opens one inverter later, so both delays follow the resistor and the capacitor. A 0.6 pF capacitor holds the bias node while the line's stages switch, so the window does not depend on how many pulses came just before. The bias is enabled with the reference and settles within 160 ns, and it does not depend on the trim code. The transmitter benches run CLK with a 50 % duty cycle. The window bench runs 1 Gpps with CLK high for 40 % of the period, where the discharge switch must open before the dump switch lets go of the store, and the 60 % end of the duty-cycle range was not simulated. Each store takes 0.96 to 0.99 of I_P T_b in one precharge at 1 Gpps, so V_C is close to I_P T_b / C_S at every PRR, and the two stores' voltages agree within 2 % (pulse bench in the CI run named under Results, schematic driver with the extracted core).

The store is held dumped (HOLD) while EN or RESET_N is low, after a reset until you have written the trim code, and until the first rising CLK edge after that. The first symbol after HOLD ends carries no data. The driver also holds the store dumped when no CLK edge has come for about 40 ns, so that a stopped clock does not leave a charged store to fire at the next edge. The store charges for the whole time before the guard trips. You should stop the clock only with EN low, and keep CLK low (or DATA zero) for 300 ns after EN rises, so that the reference has settled before the first pulse. In a run of the `running_enable` bench at tt (`signoff sim signoff/argpulsetrim.toml running_enable --corner tt`, 200 Mpps, all ones, code 8, outside CI), a clock that ran through the EN rise sent its first pulse 10 ns after EN at -11.4 dB against the settled pulses, and the pulses came within 1 dB after 140 ns.

The precharge reference forces VREF across a trim resistor through an OTA and an NMOS follower, and mirrors the follower current 1:6 to I_P. The trim resistor combines rhigh and rsil in every segment, so that their temperature coefficients cancel. The reference settles from any code within 300 ns. Its overshoot is under 1 % on the schematic, but on the drawn core it exceeds 1 % at code 0 at the slow and fast corners (13.5 % and 1.8 % in a run outside CI of a copy of the core start-up deck, enabled at code 0 after 1 us off, with OUT at 0 V).

## Trim procedure

1. Apply reset, then write code 8 (TRIM_WE with TRIM_D = 8). The register resets to 8, but transmission stays blocked until a write has happened.
2. At 27 C and 1.2 V, raise EN, wait 300 ns, then send all ones at 50 Mpps.
3. Measure the peak-to-peak antenna voltage over the pulses after the third (`Vpp8`).
4. Run `python3 scripts/trim.py --vpp8 VPP8 --target 0.21`. It returns the code whose designed current ratio brings `Vpp8` nearest to the 0.21 V target in dB. If even code 0 or code 15 leaves the die more than one step from the target, it prints the reason and exits with status 2, and you must reject the die.
5. Store the code in your nonvolatile memory, and write it after every reset, because the register returns to 8 and HOLD blocks transmission until a write.

The designed ratios I_P(code)/I_P(8) run from 0.640 (code 0) to 1.832 (code 15), a span of 9.1 dB of I_P squared, with steps of 0.33 to 0.93 dB of I_P squared. They come from the reference's code sweep at the typical corner (`make trim-table`). The PSD moves less than I_P squared, because the discharge switch compresses the large pulses and adds its own charge to the small ones (Limitations). The code is held at every supply and temperature. In the CI run named under Results, the 0.21 V target put the typical die on code 9, the slow and slow_hot dies on code 13 and the fast die on code 6, so no corner die sits on an end code.

![I_P against trim code](trim_current.png)

## PSD method

Every PSD figure is computed from the antenna voltage of a transistor-level transient, not swept. `scripts/psd.py` estimates the averaged response to a one and to a zero by least squares from the known PRBS7 bits, using 16 symbols at 50 Mpps, 32 at 200 and 500 Mpps and 64 at 1 Gpps after the reference has settled. The symbols sent before the fitted window enter the fit as known history, because the trap rings for longer than a symbol at high rates. From the spectra of the two responses it forms the one-sided OOK PSD with p = 0.5, as lines at multiples of the PRR plus the continuous part, and sums both into 1 MHz bins. The antenna is taken as 0 dBi, so the PSD is the EIRP density. The antenna load is a 150 fF pad, the kit's ESD diodes and 50 ohm. The transmitter runs use ngspice's gear method at reltol 5e-4, chosen to keep the sign-off under 25 minutes. In tx runs outside CI with the core extracted (a 1 Gpps run of the typical die at code 9 and a 50 Mpps run of the ss die at 85 C at code 13), against reltol 1e-4 it moved the PSD peak by +0.03 dB at tt and 1 Gpps and by -0.48 dB at slow_hot and 50 Mpps, and the GPS-band figure by +1.0 dB at tt and 1 Gpps.

## Model

`model/argpulsetrim_model.sv` is a real-number SystemVerilog model of the macro. It maps the PRR and the trim code to V_C = I_P(code) (T_b - t_l) / C_S, where t_l is the precharge time lost to the steering at each edge, and to the pulse spectra G1 = V_C H(f; V_C) + F1 for a one and G0 = F0 for a zero. F1 and F0 are the fixed pulses that the switches add with I_P off. H is taken at the store voltages of 50, 500 and 1000 Mpps and interpolated piecewise linearly in V_C, because the antenna swing per volt of V_C is not monotonic: the discharge switch compresses the large pulses of low PRRs, and at the smallest store voltages the switch charge takes part of the pulse. H, V_C and the fixed pulses are each the mean of the two stores. The model forms the PSD peak in 1 MHz bins exactly as `scripts/psd.py` does. Its clocked port turns SEND, HOLD, REF_EN and TRIM into one pulse energy per symbol, with the reference's settling and the stopped-clock guard, and the logic testbench runs tx_control's RTL against it. The model does not limit V_C at the mirror's compliance, so it holds only for clock stops shorter than the guard.

The `model` bench takes the parameters at each corner from block runs: the reference's code sweep (I_P for every code, schematic), single pulses of the driver, the extracted core and the ladder at 50, 500 and 1000 Mpps with I_P on and off, one from each store, and the trim run. It then runs the trimmed macro at 200 Mpps, runs the model in Icarus over 24 PRRs from 50 Mpps to 1 Gpps, and compares the two at 200 Mpps. From the single pulses it also gives the antenna swing per volt of V_C at 1000 Mpps over that at 50 Mpps, which the switch's compression of the large pulses and its own charge on the small ones both raise.

![PSD peak against PRR from the model](psd_prr.png)

## Results

Every figure below is taken after trim unless the table says otherwise. The transmitter benches simulate lmpc_core from its extracted layout, with the driver, the ladder and the logic as schematics. The reference benches simulate the reference's schematic. Each table names its run.

<!-- results transmitter begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | tt | slow | slow_hot | fast | Unit | Source |
|---|---|---|---|---|---|---|---|
| PSD peak in 3.1 to 10.6 GHz, 200 Mpps (typical corner only) | -54 to -41.3 dBm/MHz | -47.33 | n/a | n/a | n/a | dBm/MHz | schematic, core extracted |
| PSD peak in 3.1 to 10.6 GHz, 500 Mpps (typical corner only) | -54 to -41.3 dBm/MHz | -46.39 | n/a | n/a | n/a | dBm/MHz | schematic, core extracted |
| PSD peak in 3.1 to 10.6 GHz, 50 Mpps | -54 to -41.3 dBm/MHz | -47.95 | -50.14 | -50.62 | -47.29 | dBm/MHz | schematic, core extracted |
| PSD peak in 3.1 to 10.6 GHz, 1000 Mpps | -54 to -41.3 dBm/MHz | -43.73 | -48.97 | -45.55 | -46.82 | dBm/MHz | schematic, core extracted |
| Highest PSD in 0.96 to 1.61 GHz, 50 Mpps | at most -75.3 dBm/MHz | -86.69 | -84.97 | -86.96 | -87.78 | dBm/MHz | schematic, core extracted |
| Highest PSD in 0.96 to 1.61 GHz, 1000 Mpps | at most -75.3 dBm/MHz | -82.2 | -84.01 | -84.2 | -82.33 | dBm/MHz | schematic, core extracted |
| Symbol errors | 0 | 0 | 0 | 0 | 0 | symbols | schematic, core extracted |
| Supply power, 1000 Mpps | at most 2 mW | 1.717 | n/a | n/a | n/a | mW | schematic, core extracted |
| Supply power, 50 Mpps (stretch) | at most 0.3 mW | 0.256 | n/a | n/a | n/a | mW | schematic, core extracted |
| PSD peak sigma over 10 trimmed mismatch samples, 200 Mpps | at most 0.5 dB | 0.2686 | n/a | n/a | n/a | dB | schematic, core extracted |
| Reference loop phase margin | at least 45 deg | 81.27 | 81.31 | 82.1 | 81.06 | deg | schematic |
| Reference settling to 1 % | at most 300 ns | 196.9 | 193.8 | 264.3 | 151.2 | ns | schematic |
| Trim span | at least 9 dB | 9.119 | 9.083 | 9.008 | 9.046 | dB | schematic |
| Largest trim step | at most 1 dB | 0.9227 | 0.9316 | 0.9202 | 0.9245 | dB | schematic |
| Precharge of a store over I_P T_b, 1000 Mpps | at least 0.9 | 0.9696 | 0.9501 | 0.9694 | 0.9923 | T_b | schematic, core extracted |
| V_C of C_A over C_B, 1000 Mpps | 0.98 to 1.02 | 0.99 | 1.003 | 1.006 | 0.9873 |  | schematic, core extracted |
| Discharge switch V_GS - V_th at the OUT peak, code 15, 50 Mpps | at least 0.3 V | n/a | 0.3157 | n/a | n/a | V | schematic, core extracted |
| Energy per V_C^2, code 1 over code 15, 50 Mpps | at most 1 dB | n/a | 2.806 | 4.558 | n/a | dB | schematic, core extracted |
| Signal over switch charge alone, 1000 Mpps | at least 15 dB | 4.493 | 1.976 | 4.616 | 3.046 | dB | schematic, core extracted |
| Gate to channel of the store switches and dummies, codes 15 and 1, 50 Mpps | at most 1.32 V | 1.543 | 1.312 | 1.277 | 1.692 | V | schematic, core extracted |
| Pulse energy of store A against store B, 50 Mpps | at most 0.3 dB | 0.0168 | 0.0014 | 0.0762 | 0.0957 | dB | schematic, core extracted |
| DIS width at 27 C and 1.2 V, 1 Gpps | 154 to 256 ps | 202.1 | 251.7 | 251.7 | 159.9 | ps | schematic, core extracted |
| DIS to DUMP at 27 C and 1.2 V, 1 Gpps | 122 to 204 ps | 150 | 175.4 | 175.4 | 128.8 | ps | schematic, core extracted |
| Window move against the same die at 27 C and 1.2 V | at most 10 % | 0 | 16.2 | 14 | 9.719 | % | schematic, core extracted |
| DIS and DUMP both closed, 1 Gpps | at least 15 ps | 78.65 | 100.4 | 62.1 | 50.96 | ps | schematic, core extracted |
| DIS open before DUMP lets go, 1 Gpps, 40 % duty | at least 20 ps | 236.6 | 122.1 | 174.2 | 276.4 | ps | schematic, core extracted |
| Window bias loop phase margin | at least 45 deg | 82.57 | 82.11 | 86.04 | 82.97 | deg | schematic |
| Window bias settling to 1 % | at most 300 ns | 111.9 | 148 | 156.2 | 85.14 | ns | schematic |
| Window bias current over VDD against 27 C and 1.2 V | -3 to 3 % | 0 | -0.5195 | -1.772 | 0.3161 | % | schematic |

Run: signoff run signoff/argpulsetrim.toml in .ci/run on a clean clone of commit 0fcb557 with an empty HOME, 2026-12-24. PSD, power and symbol figures are taken after trim, the others at fixed trim codes. n/a marks a row that is taken at fewer corners (the specification sets it at the typical corner only, or the row is set at the ss corners only).
<!-- results transmitter end -->

![PSD at 50 and 1000 Mpps against the FCC indoor mask](psd_mask.png)

The model against the transistors:

<!-- results model begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | tt | slow | slow_hot | fast | Unit | Source |
|---|---|---|---|---|---|---|---|
| Model against transistors, PSD peak at 200 Mpps | at most 1.5 dB | 0.231 | 0.4068 | 0.0613 | 0.0959 | dB | model against schematic with extracted core |
| PSD peak variation, 50 Mpps to 1 Gpps (stretch, typical corner only) | at most 3 dB | 5.457 | n/a | n/a | n/a | dB | model |
| Antenna swing per volt of V_C, 1000 over 50 Mpps, single pulses | at most 1.5 dB | 1.839 | 2.038 | 4.701 | 1.807 | dB | schematic, core extracted |

Run: signoff run signoff/argpulsetrim.toml in .ci/run on a clean clone of commit 0fcb557 with an empty HOME, 2026-12-24. All are taken after trim, with the model's parameters from block runs at the same corner.
<!-- results model end -->

The control logic, in Icarus and through the kit's OpenROAD flow:

<!-- results logic begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | tt | Unit | Source |
|---|---|---|---|---|
| Failed checks of the testbench around the model | 0 | 0 | checks | RTL and model in Icarus |
| Outputs unknown after reset | 0 | 0 | outputs | RTL and gate netlist in Icarus |
| Routing violations | 0 | 0 | violations | OpenROAD flow |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.061 | ns | OpenROAD flow |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.072 | ns | OpenROAD flow |

Run: signoff run signoff/argpulsetrim.toml in .ci/run on a clean clone of commit 0fcb557 with an empty HOME, 2026-12-24. The logic runs once, without a process corner, and the flow times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners.
<!-- results logic end -->

The drawn core alone, from its extracted netlist:

<!-- results core begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | tt | slow | slow_hot | fast | Unit | Source |
|---|---|---|---|---|---|---|---|
| Core start-up to 1 %, extracted | at most 300 ns | 185.6 | 197.5 | 258 | 197.8 | ns | extracted layout |

Run: signoff run signoff/lmpc_core.toml in .ci/run on a clean clone of commit 0fcb557 with an empty HOME, 2026-12-24. The core runs at fixed trim codes 8, 0 and 15.
<!-- results core end -->

![lmpc_core layout](lmpc_core.png)

### Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the pulse-to-pulse noise is an estimate from a `.noise` run of the reference at code 8 (the `reference_noise` bench). Its output noise, integrated over one symbol with the symbol's sinc window, gives the charge noise on a store. In the CI run named in the tables, at tt and code 8 (I_P = 112 uA), the I_P noise integrated from 1 kHz to 10 GHz is 513 nA rms, and the charge of one symbol varies by 856 ppm rms at 50 Mpps and 1301 ppm rms at 1 Gpps (1337 ppm at slow, 1469 ppm at slow_hot, 1251 ppm at fast, row `pulse_noise`). That is about 0.01 dB of pulse amplitude, far under the 1 dB trim step, and the continuous spectrum that it adds lies more than 80 dB under the lines in a 1 MHz bin. A hand run of the same deck that listed each device's share put most of it at 1 Gpps in the mirror outputs and the OTA, and at 50 Mpps in the OTA and the 1/f noise of the trim resistors. The estimate loads the reference with the store's away switch, which is counted, while the discharge and dump switches and the driver are not.

## Limitations

The figures below come from the CI run named under Results (core extracted) unless a sentence names other runs.

At 1 Gpps the store holds only about 25 mV, and the gate charge of the discharge switches reaches OUT at the DIS edges, so the signal stands only 2.0 to 4.6 dB above the PSD with I_P off (feedthrough bench), against 15 dB. The 1 Gpps PSD therefore depends on the switch edges as well as on V_C. At 50 Mpps the switch compresses the large pulses: the in-band energy per V_C^2 at code 15 lies 2.8 dB (slow) and 4.6 dB (slow_hot) under that at code 1, against 1 dB, and the antenna swing per volt of V_C from single pulses is 1.8 to 4.7 dB larger at 1000 Mpps than at 50 Mpps (model bench), against 1.5 dB. The PSD peak after trim at tt rises from -47.95 dBm/MHz at 50 Mpps to -43.73 dBm/MHz at 1 Gpps, and the model's sweep varies by 5.5 dB, against the 3 dB stretch goal. Seven changes of the fire path were compared on the short benches outside CI (`doc/design_notes.md` and the records in `doc/attempts/`), and none reached 15 dB or 1 dB without breaking another row, so the feedthrough row is recorded as out of reach. An ideal 1.3 V rail for the DIS drive with a 56 um switch brought the swing per volt within 1.5 dB at tt and slow_hot on the schematic core, but lengthened the ss die's window beyond its rows.

After each 50 Mpps pulse OUT rings below ground while the OUT-side dummies of the discharge switches hold VDD on their gates, so their gate-to-channel voltage reaches 1.54 V at tt and 1.69 V at fast (switch_drive bench), over the 1.32 V rating of the sg13_lv devices. A first cut with capacitors in place of those dummies is recorded, but it is not in the drawn core.

Ten trimmed mismatch samples at tt and 1 Gpps (`make mismatch`, run once outside CI on commit a275ebd) gave PSD peaks from -44.34 to -43.40 dBm/MHz, a sigma of 0.30 dB, and the two stores' pulse energies differed by 0.17 to 1.40 dB, against 0.05 dB without mismatch.

The window is timed by the bias current, but its DIS-to-DUMP delay still moves 16.2 % at slow, and its DIS width 14.0 % at slow_hot, against the same die at 27 C and 1.2 V (window bench), against 10 %, mostly with the supply. With ss transistors and passives at bcs, at the low end of the supply range, the window closes before the discharge switch has opened, so the macro loses its pulses. At 1.08 V, in `make tx-crossings` (core extracted, run outside CI, each die trimmed at 27 C and 1.2 V), every one was lost at 50 Mpps at -40 C and 85 C, and at 1000 Mpps at 85 C, with PSD peaks of -80.26 and -85.00 dBm/MHz at 50 Mpps and -70.68 dBm/MHz at 1000 Mpps and 85 C. A run at 27 C and 1.08 V lost every one at both rates. Only at -40 C and 1000 Mpps were the ones sent, at -47.13 dBm/MHz. The loss is not confined to 1.08 V: a run of the whole macro at code 8 (tx_control as its gate netlist, core extracted, 50 Mpps), which is not one of the project's configurations, also lost every one at 85 C and 1.14 V, and sent the ones at 27 C and 1.14 V and at 85 C and 1.2 V. No other supply between 1.08 and 1.2 V was run on this die. Three changes of the window were tried and none met these rows (design notes, window collapse). At the slow_hot crossing with a schematic core the two stores' voltages at 1 Gpps differ by 2.1 %, against 2 %. `signoff/pending` lists what is still open, with its figures.

