# argpulsetrim datasheet

argpulsetrim is an IR-UWB impulse transmitter macro for IHP SG13G2. It sends on-off keyed pulses in the 3.1 to 10.6 GHz band at 50 Mpps to 1 Gpps from one 1.2 V supply. A constant current I_P charges a 4 pF capacitor for one symbol period, so the pulse amplitude is proportional to the period and the PSD peak stays nearly flat over the pulse repetition rate without a loop. One 4-bit trim code, found on the production tester, sets the level.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | single supply |
| VREF | input | 0.200 V | reference from the bandgap, source impedance up to 10 kohm |
| CLK | input | CMOS | symbol clock at the PRR, 50 MHz to 1 GHz |
| DATA | input | CMOS | OOK bit, launched after a rising CLK edge and registered on the next one |
| EN | input | CMOS | enables the reference and the pulses |
| RESET_N | input | CMOS | asynchronous reset, trim register to 8 |
| TRIM_WE | input | CMOS | trim write strobe, loads TRIM_D on its rising edge |
| TRIM_D[3:0] | input | CMOS | trim code |
| ANT | output | about 0.3 Vpp at 50 Mpps | to the 50 ohm antenna |

## Operation

DATA is registered on a rising CLK edge and passed to the driver by a latch that is transparent while CLK is low, so a bit is sent at the second rising edge after it is launched. At every rising edge the driver steers I_P away from the storage capacitor. For a one, the discharge switch joins the capacitor to the shaping ladder for about 180 ps, and the dump switch then grounds the capacitor while the discharge switch is still closed, which shapes the pulse into a doublet. For a zero, the capacitor is only dumped. About 0.4 ns after the edge (at the typical corner) the current returns to the capacitor for the next symbol.

The store is held dumped (HOLD) while EN or RESET_N is low, after a reset until the trim code has been written, and until the first rising CLK edge after that. The first symbol after HOLD ends carries no data. The driver also holds the store dumped if no CLK edge has come for about 40 ns (25 ns at the fast corner and -40 C), so a stopped clock never lets the capacitor charge to the supply. You must stop the clock with EN low, and keep CLK low (or DATA zero) for 300 ns after EN rises, so that the reference has settled before the first pulse. The `running_enable` bench shows what a clock that runs through the EN rise sends meanwhile. In its run at tt (`signoff sim signoff/argpulsetrim.toml running_enable --corner tt`, 200 Mpps, all ones, code 8), the first pulse left 10 ns after EN at -14 dB against the settled pulses, and the pulses came within 1 dB after 140 ns.

The precharge reference forces VREF across a trim resistor through an OTA and an NMOS follower, and mirrors the follower current 1:6 to I_P (112 uA at code 8 at the typical corner, schematic, reference_codes bench of `make trim-table`). The trim resistor combines rhigh and rsil in every segment, so that their temperature coefficients cancel. A hand run of the reference schematic at tt process and 1.2 V moved I_P by at most -0.86 % from 27 C to -40 C and 85 C at codes 0, 8 and 15. The reference starts from any code within 300 ns, with an overshoot under 1 % (reference_start bench, results below).

The energy store and the reference form lmpc_core, which is drawn (113 x 160 um, `make layout`) and simulated from its extracted netlist. The driver, the ladder and the logic are simulated as schematics.

## Trim procedure

1. Apply reset, then write code 8 (TRIM_WE with TRIM_D = 8). The register resets to 8, but transmission stays blocked until a write has happened.
2. At 27 C and 1.2 V, raise EN, wait 300 ns, then send all ones at 50 Mpps.
3. Measure the peak-to-peak antenna voltage over the pulses after the third (`Vpp8`).
4. Run `python3 scripts/trim.py --vpp8 VPP8 --target 0.280`. It returns the code whose designed current ratio brings `Vpp8` nearest to the 0.280 V target in dB. If even code 0 or code 15 leaves the die more than one step from the target, it prints the reason and exits with status 2, and you must reject the die.
5. Store the code in the host's nonvolatile memory. The host must write it after every reset, because the register returns to 8 and HOLD blocks transmission until a write.

The designed ratios I_P(code)/I_P(8) run from 0.640 (code 0) to 1.832 (code 15), a span of 9.1 dB of PSD, with steps of 0.33 to 0.93 dB of PSD. They come from the reference's code sweep at the typical corner (`make trim-table`). The code is held at every supply and temperature. The 0.280 V target puts the typical die near code 11 and the slow die on code 15.

## PSD measurement

The PSD is computed from the antenna voltage of a transistor-level transient, not swept. `scripts/psd.py` estimates the averaged response to a one and to a zero by least squares from the known PRBS7 bits, using 16 symbols at 50 Mpps, 32 at 200 and 500 Mpps and 64 at 1 Gpps after the reference has settled. The symbols sent before the fitted window enter the fit as known history, because the trap rings for longer than a symbol at high rates. From the spectra of the responses it forms the one-sided OOK PSD with p = 0.5, as lines at multiples of the PRR plus the continuous part, sums both into 1 MHz bins and assumes a 0 dBi antenna, so the PSD is the EIRP density. The same code can fit one response pair for each of several stores fired in turn and then forms the PSD over their common frame. The antenna load is a 150 fF pad, the kit's ESD diodes and 50 ohm.

## Performance

Every figure is taken after trim. The Source column says whether a figure comes from the schematic or from the extracted layout of lmpc_core, and each table names its run.

<!-- results transmitter begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| PSD peak in 3.1 to 10.6 GHz, 200 Mpps (typical corner only) | -54 to -41.3 dBm/MHz | -46.18 | n/a | n/a | dBm/MHz | schematic |
| PSD peak in 3.1 to 10.6 GHz, 500 Mpps (typical corner only) | -54 to -41.3 dBm/MHz | -46.05 | n/a | n/a | dBm/MHz | schematic |
| PSD peak in 3.1 to 10.6 GHz, 50 Mpps | -54 to -41.3 dBm/MHz | -47.78 | -54.19 | -46.09 | dBm/MHz | schematic |
| PSD peak in 3.1 to 10.6 GHz, 1000 Mpps | -54 to -41.3 dBm/MHz | -47.36 | -51.48 | -44.1 | dBm/MHz | schematic |
| Highest PSD in 0.96 to 1.61 GHz, 50 Mpps | at most -75.3 dBm/MHz | -87.72 | -83.85 | -88.94 | dBm/MHz | schematic |
| Highest PSD in 0.96 to 1.61 GHz, 1000 Mpps | at most -75.3 dBm/MHz | -87.93 | -85.49 | -87.74 | dBm/MHz | schematic |
| Symbol errors | 0 | 0 | 5 | 0 | symbols | schematic |
| Supply power, 1000 Mpps | at most 2 mW | 1.4 | n/a | n/a | mW | schematic |
| Supply power, 50 Mpps (stretch) | at most 0.3 mW | 0.2508 | n/a | n/a | mW | schematic |
| PSD peak sigma over 10 trimmed mismatch samples, 200 Mpps | at most 0.5 dB | 0.318 | n/a | n/a | dB | schematic |
| Reference loop phase margin | at least 45 deg | 81.27 | 81.31 | 81.06 | deg | schematic |
| Reference settling to 1 % | at most 300 ns | 196.9 | 193.8 | 151.2 | ns | schematic |
| Trim span | at least 9 dB | 9.119 | 9.083 | 9.046 | dB | schematic |
| Largest trim step | at most 1 dB | 0.9227 | 0.9316 | 0.9245 | dB | schematic |
| Signal over switch charge alone, 1000 Mpps | at least 15 dB | 4.363 | 1.699 | 7.795 | dB | schematic |

Run: signoff run signoff/argpulsetrim.toml in .ci/run on a clean clone of commit dee2b91, 2026-12-23. PSD, power and symbol figures are taken after trim, the others at fixed trim codes. n/a marks a row that the specification sets at the typical corner only.
<!-- results transmitter end -->

The drawn core alone, from its extracted netlist:

<!-- results core begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| Core start-up to 1 %, extracted | at most 300 ns | 185.6 | 197.4 | 197.8 | ns | extracted layout |

Run: signoff run signoff/lmpc_core.toml in the same .ci/run. The core runs at fixed trim codes 8, 0 and 15.
<!-- results core end -->

## Limitations

The slow corner at 50 Mpps sits at the -54 dBm/MHz floor. The ss die needs the top trim code, and its pulse still loses about 6 dB from 27 C and 1.2 V to -40 C and 1.08 V, because the driver's window timing and the switch's overdrive shape the pulse. At 1 Gpps the gate charge of the discharge switch is comparable with the pulse, so the feedthrough margin stays under its 15 dB target and the 1 Gpps PSD depends on the switch edges as well as on V_C. `signoff/pending` lists these with their figures.
