# argpulsetrim datasheet

argpulsetrim is an IR-UWB impulse transmitter macro for IHP SG13G2. It sends on-off keyed pulses in the 3.1 to 10.6 GHz band at 50 Mpps to 1 Gpps from one 1.2 V supply. A constant current charges a 4 pF capacitor for exactly one symbol period, so the pulse amplitude is proportional to the period and the PSD peak stays nearly flat over the pulse repetition rate without a loop. One 4-bit trim code, found on the production tester, sets the level.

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
| ANT | output | about 0.2 Vpp at 50 Mpps | to the 50 ohm antenna |

## Operation

DATA is registered on a rising CLK edge and passed to the driver by a latch that is transparent while CLK is low, so a bit is sent at the second rising edge after it is launched. At every rising edge the driver steers I_P away from the storage capacitor. For a one, the discharge switch joins the capacitor to the shaping filter for about 180 ps, and the dump switch then grounds the capacitor. For a zero, the capacitor is only dumped. About 0.4 ns after the edge (at the typical corner) the current returns to the capacitor for the next symbol.

The store is held dumped (HOLD) while EN or RESET_N is low, after a reset until the trim code has been written, and until the first rising CLK edge after that. The first symbol after HOLD ends carries no data. The driver also holds the store dumped if no CLK edge has come for about 40 ns (25 ns at the fast corner and -40 C), so a stopped clock never lets the capacitor charge to the supply. Stop the clock with EN low, and keep CLK low for 300 ns after EN rises, so that the reference has settled before the first edge.

The precharge reference forces VREF across a trim resistor through an OTA and an NMOS follower, and mirrors the follower current 1:6 to I_P (110 uA at code 8 at the typical corner). The trim resistor combines rhigh and rsil so that their temperature coefficients cancel.

## Trim procedure

1. Apply reset, then write code 8 (TRIM_WE with TRIM_D = 8). The register resets to 8, but transmission stays blocked until a write has happened.
2. At 27 C and 1.2 V, raise EN, wait 300 ns, then send all ones at 50 Mpps.
3. Measure the peak-to-peak antenna voltage over the pulses after the third (`Vpp8`).
4. Run `python3 scripts/trim.py --vpp8 VPP8 --target 0.250`. It returns the code whose designed current ratio brings `Vpp8` nearest to the 0.250 V target in dB.
5. Store the code in the host's nonvolatile memory. The host must write it after every reset, because the register returns to 8 and HOLD blocks transmission until a write.

The designed current ratios I_P(code)/I_P(8) run from 0.804 (code 0) to 1.278 (code 15), with steps of 0.22 to 0.34 dB of current (0.44 to 0.68 dB of PSD). The code is held at every supply and temperature.

## PSD measurement

The PSD is computed from the antenna voltage of a transistor-level transient, not swept. `scripts/psd.py` estimates the averaged response to a one and to a zero by least squares from the known PRBS7 bits, using 16 symbols at 50 Mpps, 32 at 200 and 500 Mpps and 64 at 1 Gpps after the reference has settled. From their spectra it forms the one-sided OOK PSD with p = 0.5, as lines at multiples of the PRR plus the continuous part, sums both into 1 MHz bins and assumes a 0 dBi antenna, so the PSD is the EIRP density. The antenna load is a 150 fF pad, the kit's ESD diodes and 50 ohm.

## Performance

Every figure is taken after trim. The source column says whether it comes from the schematic, an extracted layout or the model. None comes from an extracted layout or the model yet.

| Figure | Condition | Value | Source, run |
|---|---|---|---|
| PSD peak, 3.1 to 10.6 GHz | tt, 50 / 200 / 500 / 1000 Mpps | -48.4 / -47.2 / -46.9 / -47.5 dBm/MHz | schematic, tx bench of `signoff run` |
| PSD peak, 3.1 to 10.6 GHz | slow / fast, 1000 Mpps | -52.6 / -45.0 dBm/MHz | schematic, `signoff sim ... tx --corner slow` and `--corner fast` |
| PSD peak, 3.1 to 10.6 GHz | slow / fast, 50 Mpps | -56.5 / -46.7 dBm/MHz (slow misses -54) | schematic, the same two runs |
| Highest PSD, 0.96 to 1.61 GHz | tt, 50 / 1000 Mpps | -88.3 / -87.6 dBm/MHz | schematic, same run |
| PSD peak sigma over mismatch | tt, 200 Mpps, 10 trimmed samples | 0.23 dB | schematic, tx200 bench of the same run |
| Supply power | tt, 50 / 1000 Mpps | 0.229 / 1.35 mW | schematic, same run |
| Trim code | tt / slow / fast | 10 / 15 / 2 | schematic, tt from `signoff run`, slow and fast from the two runs above |
| Reference phase margin | tt / slow / fast, worst of codes 0, 8, 15 | 82.9 / 82.6 / 83.2 deg | schematic, reference_loop bench of the same run |
| Reference settling to 1 % | tt / slow / fast, ramp, EN and code steps | 243 / 258 / 222 ns | schematic, reference_start bench of the same run |
| First pulse after a 100 ns clock stop | tt / slow / fast, 1 Gpps, EN high | +0.09 / +0.02 / +0.02 dB | schematic, `signoff sim ... restart` |

## Limitations

The slow corner at 50 Mpps misses the -54 dBm/MHz floor, because the ss die needs more than the trim range and loses pulse energy at -40 C and 1.08 V. No figure comes from an extracted layout yet. At 1 Gpps the gate charge of the discharge switch is still comparable with the pulse (the feedthrough margin is under its 15 dB target), so the 1 Gpps PSD depends on the switch edges as well as on V_C.
