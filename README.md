# argpulsetrim

argpulsetrim is an IR-UWB impulse transmitter macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It sends one on-off keyed pulse in the 3.1 to 10.6 GHz band at each rising edge of the symbol clock when the symbol is a one, at any pulse repetition rate (PRR) from 50 Mpps to 1 Gpps. One 4-bit trim code, found once on the production tester, sets the PSD peak under the -41.3 dBm/MHz EIRP limit.

The pulses come from limited monocycle precharge (LMPC). A constant current I_P charges the 4 pF storage capacitor C_S for one symbol period, so its voltage V_C is proportional to the period and each line of the OOK spectrum (at multiples of the PRR) carries a power that does not depend on the PRR. For a one, the discharge switch joins C_S to the shaping filter for about 180 ps, and the dump switch then returns C_S to ground. For a zero, C_S is only dumped. Every precharge starts from 0 V.

```
VREF ──► precharge_reference ──I_P──► energy_store ──OUT──► shaping_filter ──► ANT (50 ohm)
           ▲ TRIM[3:0], REF_EN          ▲ PRE, DIS, DUMP (and complements)
           │                            │
TRIM_WE, TRIM_D ─► tx_control ─SEND, HOLD─► pulse_driver ◄── CLK
CLK, DATA, EN, RESET_N ─┘
                  lmpc_core = energy_store + precharge_reference
```

## Results

The figures below are from the tx bench of a whole `signoff run signoff/argpulsetrim.toml` on a clean clone (the slow and fast figures from `signoff sim ... tx --corner slow` and `--corner fast` after the trim-temperature fix) (schematic transistors with estimated wire loads, typical corner, 27 C, 1.2 V), taken after trim. The trim run found code 10. Each PSD peak is computed from the antenna voltage as described in the datasheet.

| Figure | 50 Mpps | 200 Mpps | 500 Mpps | 1000 Mpps | Limit |
|---|---|---|---|---|---|
| PSD peak in 3.1 to 10.6 GHz (dBm/MHz) | -48.4 | -47.2 | -48.40 | -47.5 | -54 to -41.3 |
| Highest PSD in 0.96 to 1.61 GHz (dBm/MHz) | -88.3 | -86.4 | -88.30 | -87.6 | at most -75.3 |
| Supply power (mW) | 0.229 | 0.399 | 0.2290 | 1.35 | at most 2 at 1000 Mpps |
| Symbol errors | 0 | 0 | 00 | 0 | 0 |

The same run holds the PSD peak at 1000 Mpps between -52.6 and -45.0 dBm/MHz over the slow and fast corners, and the sigma of the 200 Mpps peak over 10 trimmed mismatch samples at 0.23 dB. At the slow corner the 50 Mpps peak is -56.5 dBm/MHz, under the -54 dBm/MHz floor, because the trim code saturates. The slow corner at 50 Mpps, the switch feedthrough at 1 Gpps, the model, the logic flow and the drawn core are still open. `signoff/pending` lists every row, cell and fault that is not met or not built, with its reason, and CI prints it.

## Set-up and use

The machine needs the tools of the `chip` image (ngspice with its shared library, Yosys, Icarus Verilog, the IHP SG13G2 PDK under `PDK_ROOT`) and `signoff`, the sign-off command that judges the project. Python packages are in `requirements.txt` and are installed by make.

```
make          # build the logic, run the macro at tt and print its PSD peaks
make test     # unit tests of the measurement code and the logic testbench
```

`make signoff` runs `signoff run signoff/argpulsetrim.toml`, which is what CI runs. Only `SIGNOFF PASS`, the last line of a `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file, and the macro |
| `rtl/tx_control.sv` | control logic, synthesised by `scripts/synth_logic.sh` into `build/` |
| `benches/` | ngspice testbenches |
| `scripts/` | the tx bench, PSD measurement, trim and post-processing |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the logic testbench, test inputs (`tests/cases/`) and planted faults |
| `doc/` | datasheet, design review and design notes |
