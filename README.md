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

The figures below are from `signoff sim signoff/argpulsetrim.toml tx --corner tt` (schematic transistors with estimated wire loads, typical corner, 27 C, 1.2 V), taken after trim. The trim run found code 10. Each PSD peak is computed from the antenna voltage as described in the datasheet.

| Figure | 50 Mpps | 200 Mpps | 500 Mpps | 1000 Mpps | Limit |
|---|---|---|---|---|---|
| PSD peak in 3.1 to 10.6 GHz (dBm/MHz) | RESULT_50 | RESULT_200 | RESULT_500 | RESULT_1000 | -54 to -41.3 |
| Highest PSD in 0.96 to 1.61 GHz (dBm/MHz) | GPS_50 | GPS_200 | GPS_500 | GPS_1000 | at most -75.3 |
| Supply power (mW) | POWER_50 | POWER_200 | POWER_500 | POWER_1000 | at most 2 at 1000 Mpps |
| Symbol errors | ERR_50 | ERR_200 | ERR_500 | ERR_1000 | 0 |

The slow and fast corners, mismatch, the model and the drawn core are not closed yet. `signoff/pending` lists every row, cell and fault that is not met or not built, with its reason, and CI prints it.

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
