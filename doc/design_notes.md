# Design notes

Each entry is a failure met while the design was built, with its cause and the fix. The figures come from ngspice runs at tt (27 C, 1.2 V) unless the entry names another corner. Scratch runs that are not benches of the project are called hand runs.

## Ladder tuned for a stiff source drained C_S

The first ladder was optimised with an ideal voltage source behind 12 ohm. Its input shunt coil of 0.39 nH presented a few ohm at 4 GHz, so the 4 pF store emptied through the discharge switch in less than the pulse width, and most of its energy was lost in the switch. A hand run with the real store gave -52.5 dBm/MHz at 50 Mpps against about -47 dBm/MHz predicted.

The ladder was optimised again with the store, the switch resistance and the dump in the loop (an ideal-switch transient per trial). The input coil is now 1.51 nH and the second series capacitor 2.88 pF. The same hand run gave -48.1 dBm/MHz at V_C = 0.47 V.

## Precharge current too low for a 4 pF store

The reference was first sized for 75 uA. With 4 pF, that gives V_C of only 0.37 V at 50 Mpps, and the PSD peak falls about 3 dB under the target. A 2.7 pF store at the same current was 1 dB worse than 4 pF at the same V_C, because the smaller store droops more during the pulse. The mirror ratio was raised from 1:4 to 1:6 (110 uA at code 8), which keeps V_C near 0.54 V at 50 Mpps.

## Driver window spread over half a 1 GHz period

The first delay line used 0.3/0.6 um inverters with 2 fF of wire each. They took 35 to 50 ps a stage, so a nine-stage tap arrived after the next clock phase had begun, and DIS and DUMP became copies of the clock delayed by 300 ps instead of short pulses. The line was rebuilt with five fast 1/2 um stages for the DIS width and four slower ones for the DUMP end, and every window gate and tap was checked in a hand run of the driver with the store as its load.

## Driver power over budget

With final inverters at a fanout of about 1.5 the driver drew 1.7 mA at 1 Gpps, 2.0 mW on its own. The buffers now taper by about 3.5 and DUMP was reduced from 96 to 64 um. The tx bench reports the whole macro's power.

## Stopped-clock guard tripped inside a 50 Mpps symbol

The guard timer first tripped after 19 ns at tt and 11 ns at ff and -40 C, so at 50 Mpps the driver held the store dumped and no pulse left the antenna. The timer capacitor was enlarged 2.2 times. Scaled from the measured 11.2 to 35.5 ns, the trip should now lie near 25 ns (ff, 1.32 V, -40 C) and 78 ns (ss, 1.08 V, 85 C). These are estimates, and the trip times were not simulated after the change. The spread is wide because the timer current comes from a long PMOS. A timer current taken from the precharge reference would hold it within about 25 %.

## Steering pair let the mirror output float up

Both steering switches were partly off at the same moment at the end of the window, so IP rose from 0.68 to 0.80 V and then poured about 20 fC onto C_S after DUMP had opened. The pulse bench saw start voltages of +2.8 mV after a one and +4.6 mV after a zero. The PRE and PRE_B buffers now fall fast and rise slowly, so one switch is always on.

## Zero symbols left charge on C_S

For a zero, DUMP was at full drive for only about 100 ps, 2.5 time constants of 10 ohm with 4 pF, and C_S kept 2.5 mV. The dump window now opens at the clock edge for a zero.

## Pulse energy depends on the DIS and DUMP timing

With the store and the input coil of the ladder, C_S and the coil form a tank of about 2 GHz, so the energy that reaches the antenna depends on when DIS opens and DUMP closes, not only on V_C. Hand runs at 50 Mpps, code 8, gave a PSD peak between -53.2 dBm/MHz (DIS 268 ps wide, DUMP 180 ps after DIS with 88 ps of overlap) and -48.8 dBm/MHz (DIS 180 ps wide, DUMP 104 ps after DIS). A run in which DUMP never fired for a one reached -47.9 dBm/MHz only because the charge left on C_S added to the next precharge. The driver keeps the -48.8 dBm/MHz timing, with DUMP ending about 410 ps after DIS rises at tt.

## Dump dummy sized by simulation

With the half-size dummy (32 um) on C_S the pedestal was +1.2 mV, and with 24 um it was -1.0 mV. With the final driver timing the dummy was 28.1 um. The pulse bench then gave -0.45 mV at tt, -0.65 mV at slow and +0.79 mV at fast (worst of after a one and after a zero), but +1.16 mV at the hot_low crossing (ff, 1.08 V, 85 C, fast passives). The dummy was first moved to 27.2 um, which gave -0.69, -0.61 and +0.49 mV at tt, slow and fast and +0.93 mV at hot_low. Doubling the discharge switch (below) then raised the pedestal after a one by up to 1.2 mV over the one after a zero at the crossings, to +1.26 mV at slow_fast_passives. The dummy is now 25.6 um, and the pulse bench on the drawn core gave -0.80 to +0.91 mV over the three corners and the four crossings. The margin to +-1 mV is thin, because the pedestals after a one and after a zero differ by up to 1.2 mV, which the dummy cannot remove.

## Switch charge at 1 Gpps (open)

At 1 Gpps V_C is only about 17 mV, while each DIS edge couples about 20 fC of gate charge into OUT and C_S. Without a dummy on the C_S side the feedthrough PSD came within 4.6 dB of the signal. With half-size dummies on both sides and the DIS_B edges aligned to 1.5 ps (rising) and 10.5 ps (falling), the margin is 4.7 dB against the 15 dB of the design review. Cross-coupled inverters between DIS and DIS_B aligned the edges further but added 0.2 mA at 1 Gpps, so they were not kept. The remaining cure is the one the plan holds in reserve: two stores charged in turns, each for a whole symbol period, which removes the reset-window loss and lets the switches be smaller and slower.

## GPS rejection at the slow corner

With the trap at 1.48 GHz, 10 % larger MIM capacitors moved it to 1.41 GHz, and the rejection at 1.61 GHz fell to 30.7 dB at the slow corner (filter_ac). The trap then resonated at 1.56 GHz, which gave 39.1, 33.9 and 42.4 dB at tt, slow and fast. When the discharge switch was doubled, its lower on-resistance damped the ladder less, and the rejection fell to 31.9 dB at slow and 31.6 dB at the fast_slow_passives crossing. The trap now resonates at 1.63 GHz (2.3 nH), which gave 39.3, 35.8 and 37.7 dB at tt, slow and fast.

## Slow corner at 50 Mpps in the first cut

The ss die gives only 156 mVpp at code 8 in the trim run at 27 C and 1.2 V (235 mVpp at tt, 298 mVpp for the ff die), so trim stops at code 15. At -40 C and 1.08 V the pulse then loses about 6 dB more, and the PSD peak at 50 Mpps is -56.5 dBm/MHz against the -54 dBm/MHz floor, with 4 symbols below the decision threshold. At 1 Gpps the same die reaches -52.5 dBm/MHz. The pulse energy at low supply and temperature, and the trim range, are the next things to mend.

## Mismatch draw across trim and measurement

The trim run and the measurement run of one mismatch sample share one ngspice session (alterparam and reset). In the ten tx200 samples of the clean-clone CI run, I_P at the trimmed code matched the trim run's code-8 current times the designed ratio within 0.43 %, while I_P itself spread from 110 to 131 uA, so the draw is kept.

## Run time

With the extracted core and the history-aware fit, one tx run at 1 Gpps (92 clocked symbols after a 450 ns start-up) took 195 s of CPU time at tt (19,301 time points) and 259 s at slow, and a whole tx bench at tt (trim run and four rates) about 11 minutes. The first cut's 1 Gpps run had taken 213 s with 77 symbols. The whole `.ci/run` on a clean clone with an empty HOME took 14.6 minutes of wall time on 8 cores (95 CPU-minutes). With the model, logic and flow benches added, one tx run at 1 Gpps took 202 s of CPU time at tt (19,486 time points), and the whole `.ci/run` on a clean clone of commit 0ab64a1 with an empty HOME took 22.8 minutes of wall time on 8 cores (130 CPU-minutes), and the run of the next commit, 4355915, took 20.9 minutes (122 CPU-minutes) with the same figures. The model bench takes 8 to 11 minutes a corner, and the tx bench at tt 16.5 minutes, the longest single run. The send_setup and running_enable benches carry no row, so `signoff run` leaves them out, and their figures come from runs outside CI.

## Tool traps

In a shared-library ngspice session, `option temp` set before `reset` is lost, because reset reloads the deck's `.temp`. The first slow and fast tx runs therefore trimmed at the corner's temperature instead of 27 C. The tx bench now sets the temperature after reset and fails unless ngspice reports the wanted temperature.

A `save` of device quantities (`@n...[ids]`) does not survive `reset` in a shared-library ngspice session, so the tx bench issues `save` again after every reset.

# Two stores in turns

The entries below were met while the design moved to two stores fired in turns, the wider trim and the drawn core.

## Trim steps of a linear array

A 4-bit array whose resistance (or conductance) is linear in the code has its largest relative step at one end, 1 + (r - 1)/15, which is 1.121 for the 2.82 span that 9 dB of PSD needs. That leaves no room under the 1 dB step limit. The segments now carry weights of about 1 : 2.11 : 4.45 : 9.40 (segments of 6.21, 2.92, 1.374 and 0.649 kohm over a fixed 5.44 kohm), so the carry steps are larger where the resistance is larger. The first weights gave a 0.924 dB step in the schematic because the bypass switches add their own resistance. A numerical search over the lengths found no choice under a ratio of about 1.108 for this array, and the design keeps 1.112 (0.93 dB at the worst corner) with a span of 9.05 to 9.12 dB.

## Start-up overshoot of the reference

I_P reached 3.1 to 4.4 times its final value during start-up, because the kick current flows for as long as the OTA output needs to slew its 0.65 pF load, and the 6.5 pF mirror gate then recovers in about 37 ns. A longer kick device alone still overshot by 100 to 240 %, and at L = 3 to 4 um the slow corner missed 300 ns. A wider tail broke regulation at fast and code 15, and gating the sense device from the OTA's internal nodes stopped the kick from firing. The kick now also lifts the OTA output through a small NMOS (xmkickota), pulls the mirror gate weakly, and its sense device is weaker. Overshoot is under 1 % at every corner on the schematic. The drawn core overshoots more at code 0 (Operation in the datasheet).

## Reference start-up from code 0

Enabled at code 0, the reference took 326 ns at tt and 318 ns at fast, because the mirror gate (about 6.2 pF against 141 uS at code 0) made a 44 ns pole outside the loop. Faster loops (a wider follower, a smaller Cc, a wider tail) gave 316 to 346 ns. The mirror devices were shortened from 3 um to 2.2 um at the same W/L, which halves that pole. The shorter mirror then overshot by 113 to 174 % at slow, so the kick device went from 1.2 um to 5 um long. At ss, 1.08 V and 85 C the weaker kick took 340 ns, and xmkickp went from 30 um to 15 um long. The start-up bench now starts from codes 0, 8 and 15 and after a ramp at code 0, and settles within 152 to 199 ns. I_P now droops by up to 3.2 % from IP = 0.2 V to 0.75 V at slow, code 0, 1.08 V (2.6 % with 3 um).

## Steering switch let IP float in the two-store driver

With asymmetric edges alone, a steering switch turned off once its gate had risen only about 0.25 V, before the next switch was on, and IP rose to 0.81 V. The first two-store driver fixed it with level-sensing interlocks on the gates, which cost so many gate delays that the steering moved about 170 ps after the discharge switch closed at tt and past the next edge at slow.

## Unequal stores

The precharge requests of stores A and B first came from the toggle and its complement, whose rising and falling edges differ, so V_C of the two stores differed by 12 %. A matched pass-gate and inverter split and clock-timed requests brought it to 1.4 %.

## Operating point at slow

At ss and -40 C the operating point of the pulse chain did not converge with the ESD diodes on ANT. `.nodeset v(ant)=0 v(out)=0` in the pulse, feedthrough and restart decks fixed it.

## Drawing the core

The kit's PCells (library SG13_dev) load only under `klayout -zz -r`, not in the plain klayout Python module. The MOS PCells draw no gate contacts, so the script adds poly and a via_stack on GatPoly. ntap1 also draws nBuLay, so the n+ well strips are drawn by hand. Magic left each cap_cmim top plate unconnected while the TopMetal1 tab touched only the plate's 0.04 um overhang, and a 2 um overlap fixed it. KLayout's deck flags features off the 5 nm grid, so every coordinate is snapped. Single-via landing pads broke the 0.144 um^2 minimum metal area on Metal2 to Metal4 and got patches. An rhigh body under an rsil body needs 1.6 um between them (EXTB.b and EXTB.c). Every extra rsil piece adds end resistance in the extracted netlist, and with 25 um pieces code 15 at slow fell out of the start-up bench's 25 % window, so the pieces are at most 50 um long. The LVS check refuses the schematic's estimated wire-load capacitors as ideal elements, so the drawn blocks lost them.

## Two stores in turns: the step pulse is too weak (open)

The plan fired each store by closing its discharge switch at the rising edge and holding it closed until the falling edge, so that the pulse is a voltage step of V_C into the ladder rather than the return-to-zero doublet of the single store. Two drivers were built for it, and the ladder was retuned for the step (passband moved down to about 3.3 GHz, trap at 1.52 GHz). The tx bench was then run at the three corners with the retuned ladder and the second driver (extracted core, 56 um discharge switch). Trimmed with the single store's tester target, the PSD peaks were:

| corner | trim code | 50 Mpps | 200 Mpps | 1000 Mpps |
|---|---|---|---|---|
| tt | 13 | -53.2 dBm/MHz | -48.6 dBm/MHz | not run |
| slow | 15 | -60.3 dBm/MHz | | -55.7 dBm/MHz |
| fast | 11 | -50.2 dBm/MHz | | -45.8 dBm/MHz |

The step carries less in-band energy than the doublet at the same V_C, because its spectrum falls as 1/f and the closing edge of the switch (49 ps 10 to 90 % at tt, 63 ps at slow) costs another 3 to 6 dB between 3 and 10 GHz. A linear model of store, switch and ladder gives at most -51 dBm/MHz at V_C = 0.55 V with the 56 um switch and -48.8 dBm/MHz with 112 um, for an ideal step. At 50 Mpps the pulse is a further 4.6 dB weaker than at 200 Mpps for the same code, because V_C of 0.83 V leaves the unbootstrapped switch too little overdrive. The slow die is 7 dB under the typical one at the same I_P. The drivers also missed their own rows: the first drew 2.3 mW at 1 Gpps and its timing did not fit at slow; the second drew 1.6 mW (1.2 to 2.2 mW over corners), its stores started their precharge up to +2.7 mV (slow, after a zero) and -1.8 mV (fast) off zero, and their precharge lasted 0.93 to 0.99 of the symbol, because the steering moved about 300 ps after the store had already fired.

Because these figures missed rows that the single store met (psd_peak_1000 at slow, the start rows, and power at 1 Gpps within 2 mW with little margin), the step was set aside. The second build of the two stores (below) fires each store through the single store's window instead.

## Planted store fault after the core was drawn

The first planted fault removed the dump dummy from the store's schematic. Once lmpc_core was simulated from its layout, that patch no longer changed the simulated circuit, and the pulse bench's probe of the store node failed under it, so CI reported the fault as not caught. The fault now sits in the driver, whose last DUMP_B stage takes its input one inverter early, so the dummy switches in phase with the dump switch. The pulse bench then reads -13.5 mV (tt), -8.1 mV (slow) and -18.3 mV (fast) at the start of a precharge, and the fault is caught by the row start_after_zero.

## Crossings of the ranges

Each block's shortest bench was run once outside CI at four crossings of the supply, temperature and passive ranges (`make crossings`, configuration `signoff/crossings/crossings.toml`): hot_low (ff, 1.08 V, 85 C, passives bcs), slow_hot (ss, 1.08 V, 85 C, passives wcs), slow_fast_passives (ss, 1.08 V, -40 C, passives bcs) and fast_slow_passives (ff, 1.32 V, 85 C, passives wcs). The table is generated from those runs' spec/values.csv. The first run missed one case: at hot_low the store started its precharge about 1.1 mV above zero, against the +-1 mV of the pulse rows, because the dump dummy was centred for the three main corners. The dummy was then resized (dump dummy entry above), and every case is met in the table, which comes from the runs of the final design. An earlier run of the reference at ss, 1.08 V and 85 C took 340 ns to start, and the kick was strengthened for it (reference start-up from code 0, above).

The run of the two-store design (below) met every start and precharge case at the crossings, but the two stores' voltages differed by 2.2 % at slow_hot and 2.9 % at slow_fast_passives, against the 2 % of store_balance. The two stores are driven through paths that differ by one gate in the toggle and in the dump selection. A master latch with a 2 um output stage, as strong as the inverter that drives the other slave, moved the ratio to 0.983 (slow), 0.991 (slow_hot) and 0.995 (slow_fast_passives), but the store after a zero then started at -1.03 and -1.07 mV at slow and slow_hot, outside the +-1 mV of the start rows, so it was not kept. This case is listed in `signoff/pending` and is not mended.

The table comes from the run of the design with the line at the bottom of the window gates and VBP held (commit 09559ba). It moved three cases. The two stores' voltages at slow_hot now differ by 2.1 % (2.9 % before), still over the 2 % of store_balance. The window moves 11.5 % at hot_low and 12.8 % at slow_hot against the same die at 27 C and 1.2 V, against 9.3 % and 10.9 % before, because VBP is no longer kicked by the ramps (first pulses after a clock stop, below). The first pulse after a clock stop, which the weak first windows had kept small, now reads 0.62 dB at hot_low and 0.95 dB at slow_hot, within the 1 dB. The slow MOS and fast passive crossing still loses its windows (window collapse, below). These three open cases are listed in `signoff/pending`.

<!-- results crossings begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | hot_low | slow_hot | slow_fast_passives | fast_slow_passives | Unit | Source |
|---|---|---|---|---|---|---|---|
| Store start after a one, 1 Gpps | -1 to 1 mV | 0.1863 | -0.6141 | failed | 0.3233 | mV | schematic |
| Store start after a zero, 1 Gpps | -1 to 1 mV | 0.2236 | -0.6056 | failed | 0.2957 | mV | schematic |
| Precharge of a store over I_P T_b, 1 Gpps | at least 0.9 | 0.986 | 0.9709 | failed | 0.9891 | T_b | schematic |
| V_C of C_A over C_B, 1 Gpps | 0.98 to 1.02 | 1.01 | 1.021 | failed | 1.004 |  | schematic |
| Window move against the same die at 27 C and 1.2 V | at most 10 % | 11.46 | 12.79 | failed | 9.286 | % | schematic |
| DIS and DUMP both closed, 1 Gpps | at least 15 ps | 29.53 | 66.65 | failed | 68.19 | ps | schematic |
| DIS open before DUMP lets go, 40 % duty | at least 20 ps | 278.7 | 174.5 | failed | 224 | ps | schematic |
| Window bias current over VDD against 27 C and 1.2 V | -3 to 3 % | -1.477 | -1.772 | -0.6193 | 0.228 | % | schematic |
| Window bias settling | at most 300 ns | 101.3 | 156.2 | 109.3 | 112.7 | ns | schematic |
| Window bias phase margin | at least 45 deg | 85.6 | 86.04 | 83.16 | 81.7 | deg | schematic |
| Ladder rejection at 1.61 GHz | at least 33 dB | 38.06 | 35.94 | 37.95 | 35.37 | dB | schematic |
| Reference phase margin | at least 45 deg | 81.6 | 82.1 | 81.06 | 81.41 | deg | schematic |
| OTA output margin | at least 50 mV | 86.63 | 102.2 | 100 | 137.2 | mV | schematic |
| Reference settling | at most 300 ns | 200.2 | 264.3 | 176.9 | 168.7 | ns | schematic |
| Reference overshoot | at most 20 % | 0.2349 | 0.0837 | 0.06965 | 0.8501 | % | schematic |
| First pulse after a clock stop | at most 1 dB | 0.6246 | 0.9485 | -2.595 | -0.02546 | dB | schematic |

Run: make crossings (signoff sim of signoff/crossings/crossings.toml, one run per bench and crossing). The block benches run at fixed trim codes (code 8, and also 0 and 15 in the reference benches), without a trim run. A cell marked failed is one whose run gave no value, and its log in build/crossings says why.
<!-- results crossings end -->

# Model, logic and flow

The entries below were met while the model, the logic testbench around it and the OpenROAD flow were built, and while the last corner rows were closed.

## Slow corner at 50 Mpps: discharge switch without overdrive

After the trim was widened, the ss die still reached only -54.2 dBm/MHz at 50 Mpps, with 5 symbols under the decision threshold, because it needs the top code and its V_C of about 0.68 V. At the peak of OUT the discharge switch's gate sits at 1.08 V while its source has risen by about 0.4 V, which at -40 C leaves it almost no overdrive. The model bench shows the compression: the antenna swing per volt of V_C was 0.25 V at 50 Mpps against 0.62 V at 1 Gpps at slow, and 0.41 V against 0.62 V at tt. A wider switch conducts more at the same small overdrive. Hand runs of the tx bench at 50 Mpps with the core's schematic gave -54.3 dBm/MHz at slow with the 56 um switch, -52.9 with 84 um and -51.7 with 112 um, each with its half-size dummies, and the two wider switches sent every symbol. The switch is now 112 um with 56 um dummies on each side. Its gate charge doubles, so the feedthrough margin at 1 Gpps fell from 4.4, 1.7 and 7.8 dB to 2.1, 1.2 and 3.9 dB (tt, slow, fast; feedthrough bench on the drawn core), and power at 1 Gpps rose from 1.40 to 1.49 mW at tt. A bootstrapped gate, as the plan has it, would keep the charge and add the overdrive, but its first attempt gained nothing.

## Model with one pulse response

The model takes the pulse response H(f) from single pulses of the driver, the extracted core and the ladder. Taken at one store voltage, H would have missed the switch compression that the previous entry describes: at slow, the swing per volt of V_C was 0.25 V at 50 Mpps against 0.62 V at 1 Gpps. The model therefore takes H at the store voltages of 50 Mpps and 1 Gpps and interpolates linearly in V_C between them. In the model bench at tt, slow and fast it then agreed with the transistors at 200 Mpps within 0.77, 0.64 and 0.15 dB (runs of the model bench before the discharge switch was doubled).

## SEND's path through the flow

With the latch that passed SEND while CLK was low in tx_control, the flow missed setup on SEND by 0.487 ns at its slow corner (1.08 V, 125 C). The latch opened at the falling edge, and the clock tree (0.24 ns), the latch (0.36 ns) and an output buffer (0.14 ns) left SEND 0.24 ns after the next rising edge. Without the tree and the buffer it still missed by 0.158 ns, because the kit's only low-enable latch with reset (sg13g2_dllrq_1) takes 0.41 ns there. The send_setup bench also showed that the driver read SEND until its window closed, 510 ps after the edge at slow, so SEND had no room to move at 1 Gpps. The driver now holds SEND in its own latch, transparent while CLK is low, and tx_control registers SEND on the rising edge. The driver then needs SEND 281 ps before the edge and for 27 ps after it (slow), and the flow met setup with 0.061 ns and hold with 0.072 ns to spare.

# Two stores, second build

The entries below were met while two stores in turns were built again, this time with the window of the single store in each symbol, and while the corners were closed with them.

## Two stores fired through a window

The plan's step, with the switch held closed until the falling edge, had come out 5 to 7 dB too weak (two stores in turns, above). This build keeps C_A and C_B charged in turns for a whole symbol each, but fires each store as the single store fired: DIS rises about 320 ps after the rising CLK edge and stays high for about 200 ps, and the fired store's DUMP rises about 180 ps after DIS and stays high until the falling edge (tt). A toggle names the store that precharges, and its master latch, which holds the old state through the high phase, names the store that fires. In the pulse bench of the clean-clone CI run of f758c6d (core extracted) a store takes 0.96 to 0.99 of I_P T_b in one precharge at 1 Gpps at tt, slow and fast, where the single store's reset window left 45 to 69 %.

## Driver node named like a port

The first netlist named the output of store A's window gate disa_n. SPICE names are not case-sensitive, so that node was the port DISA_N, and the dummies' gate drove the switch's buffer. No store fired. The window gates' outputs are now dis_a_x and dis_b_x.

## Dump timed by the toggle

The first dump logic took the fired store from the toggle's output and held its dump until the next rising edge. The dump's gate and buffers took 170 to 330 ps, so at tt the store that was about to precharge was still dumped 90 ps after its steering switch had turned on, and the slave latch's slow rising edge kept store B from being dumped at all, so that B started its precharge 26 to 53 mV above zero after a zero. The dump now takes the fired store from the master latch, which is stable around the rising edge, starts from a clock delayed by two gates, and ends when c0 falls, about 370 ps after the falling edge at tt and well before the store's next precharge. The master's outputs pass two more gates before the dump gates, so c0 ends the dump before the master names the next store.

## Precharge time read too early

The pulse bench first read a store's charge after a zero 0.15 T_b after the next edge, and gave a precharge of 0.62 T_b at slow, because the slow steering moves 350 to 550 ps after the edge and the store was still charging. The bench now takes the store's highest voltage before its dump, which gave 0.96 to 0.99 T_b.

## Dump dummy for two stores

With the single store's 25.6 um dump dummy, each store started its precharge 1.5 mV (tt) to 1.6 mV (slow, after a zero) below zero. Slowing the dump switch's pull-down from 12 to 6 um moved this by less than 0.1 mV. A 28.8 um dummy gave -0.5 mV at tt, and the dummy is now 29.6 um, which gave -0.06 to -0.09 mV at tt in the pulse bench, and -0.82 to +0.40 mV at the four crossings.

## Driver power with two stores

The first two-store driver drew 1.61 mW at 1 Gpps in the pulse bench, and the transmitter drew 1.90 mW at 1 Gpps in the tx bench, close to the 2 mW limit. The clock buffer, the dump buffers and the dump and steering gates were made smaller, which brought the driver to 1.41 mW and moved the pulse energy by less than 0.1 dB.

## Pulse energy of the two-store chain

At the same code the two-store pulse is weaker than the single store's, with 174 to 191 mVpp at code 8 at tt against 235 mVpp, because the second switch and its dummies add about 70 fF to OUT. Hand runs of the pulse bench at tt gave the in-band energy of a one at 1 Gpps against the built driver:

| change | energy |
|---|---|
| dump started from c0, with no delay | -0.85 dB |
| dump started four gates later | +0.46 dB |
| DIS window two gates longer | +0.42 dB |
| faster dump buffers | +0.07 dB |
| L1 1.51 to 1.35 nH | +0.22 dB |
| C2 0.49 to 0.55 pF | +0.23 dB |

The later dump and the longer window do not fit in the high phase of a 1 Gpps clock at slow, where DIS already rises 500 ps after the edge, so they were not kept. A 140 um discharge switch with the same buffer gave 0.5 dB less at slow, 50 Mpps and code 15 (switch_drive bench), because its gate edge is slower. The ladder now has L1 = 1.35 nH and C2 = 0.55 pF, which gave +0.23 dB at slow and kept the GPS rejection at 39.2, 35.6 and 37.8 dB (tt, slow, fast).

## Trim target with two stores

With the single store's target of 0.280 V, trim.py rejected the ss die, whose code 15 gave 0.233 V, more than a step below the target. At 0.220 V the ss die trimmed to code 14 and gave -54.1 dBm/MHz at 50 Mpps at -40 C and 1.08 V, under the -54 dBm/MHz floor. The target is now 0.235 V, where the ss die (128 mVpp at code 8) trims to code 15 and the typical die (185 mVpp) to code 11. The symbol decision takes half of the typical die's pulse energy at code 8, 26 fJ at 50 Mpps, scaled from its 39 fJ at code 11 in the tx run at tt.

## Symbol decisions with two stores

At 1 Gpps the tx bench found one symbol error at every corner: a zero after the pattern 1, 1 read as a one. Its window held 6.5 aJ of antenna energy, against 430 to 500 aJ for a one, but 60 aJ remained after the fitted tails of the earlier symbols were taken away. The two-store fit is not unique per store away from the line frequencies, so its responses of the single stores do not predict the tails of a given pattern, although the lines that it gives are right. The decision now takes one response for both stores, whose pulses differ by 1 to 2 % in V_C, and the same records gave no error at 50 and 1000 Mpps at tt, slow and fast. The PSD keeps the two-store fit.

## Bootstrapped discharge gate, second attempt

The pull-up of DIS was split from its pull-down and driven by a pulse, so that the gate would float once it had risen and its channel capacitance would carry it up with OUT. DIS takes 80 to 100 ps to rise at tt, longer than OUT takes to reach its peak (about 60 ps), so the pull-up cannot let go before the peak. With a 50 ps pulse the gate reached only 0.57 V, and with a 200 ps pulse it floated only after the peak. The gate is not bootstrapped. The switch_drive bench gave 0.31 V of V_GS - V_th at the peak of OUT at slow and code 15, because the dump ends the pulse while OUT is at about 0.21 V, and the in-band energy per V_C^2 at code 15 was 1.0 to 1.1 dB under that at code 1.

## Switch charge at 1 Gpps with two stores (open)

With a whole symbol of precharge, V_C at 1 Gpps rose from about 15 to 21 mV at code 8, and the feedthrough margin rose from 2.1 to 4.1 dB at tt against the 15 dB of the design review. Every switch and dummy still has its own buffer, so the edges of a switch and its dummies are not aligned within 2 ps.

## Run time with two stores

In the clean-clone run of commit f758c6d with an empty HOME, one tx run at 1 Gpps took 262 s of CPU time at tt (19558 time points) and 294 s at slow, and the whole `.ci/run` took 28.4 minutes of wall time on 8 cores (179 CPU-minutes), close to the 30 minutes that CI aims at. The run of commit 72d89e1, which changed only comments and the context of a fault patch, took 28.5 minutes (181 CPU-minutes) and gave the same values. The switch_drive rows run at slow only.

# Window timed by the bias current

The entries below were met while the DIS and DUMP window was moved from gate delays to a line timed by a bias current, and while the slow_hot corner (ss, 1.08 V, 85 C, passives wcs) was closed. Unless an entry says otherwise, its figures come from `signoff sim` runs of one bench at one corner, outside CI, with the core extracted.

## Window bias resistor

The window bias (`cells/window_bias.spice`) forces VDD/4 across an untrimmed resistor through a five-transistor OTA and an NMOS follower, so that its current, about 10 uA, is a fixed fraction of VDD over R. The plan named rhigh and rsil in series with cancelled temperature coefficients. At 10 uA and VDD/4 that needs about 13 kohm of rsil, over 900 um of 0.5 um strip. rppd has a temperature coefficient of +170 ppm/K of its own and a corner spread of about 10 % against 20 % for the rhigh and rsil mix, so the resistor is 57 um of rppd. The window_bias bench gave a current over VDD within -1.8 % to +0.3 % of the same die at 27 C and 1.2 V at slow, slow_hot and fast, 81 to 85 degrees of phase margin and a start-up within 86 ns. The planted fault that draws the resistor in rhigh moves the current by -15 % at slow and +16 % at fast.

## Starved stage that starved itself

The first starved stage had its switch between the rail and the current source. At 1.08 V the switch's source then sat at the line voltage plus its own drop, so near the top of the ramp it had almost no gate drive and the line never reached the dump gate's threshold at the slow corner. The source now sits on the rail like the bias diode, and a 10 um switch between it and the line keeps the drop small at 1.08 V.

## Window against the same die at 27 C and 1.2 V (open)

The line charges a 20 fF cap_cmim (with about 15 fF of gates and junctions) at 16 times the bias current from ck_b, a gate ahead of c0. The dump gate reads the ramp, and an inverter one gate later ends DIS. The window bench (1 Gpps, CLK high for 40 % of the period) compares each corner with the same die at 27 C and 1.2 V:

| | gate-timed line | line timed by the bias | bottom of the window gates, VBP held |
|---|---|---|---|
| DIS width, tt | 203 ps | 205 ps | 202 ps |
| DIS to DUMP, tt | 136 ps | 163 ps | 150 ps |
| DIS to DUMP move, slow | +45 % | +22 % | +16.2 % |
| DIS to DUMP move, slow_hot | +46 % | +11 % | +1.3 % |
| DIS width move, slow | +16 % | +11 % | +10.0 % |
| DIS width move, slow_hot | not run | 0 % | -14.0 % |
| DIS width move, fast | not run | -9 % | -9.7 % |
| DIS open before DUMP lets go, slow_hot | 55 ps | 102 ps | 174 ps |

The last column comes from the window bench after the line was moved to the bottom of the window gates' stacks and VBP was held by a capacitor, with a 2.65 um line capacitor (unequal stores at 50 Mpps and first pulses after a clock stop, below). The window follows the bias resistor far better than the gate-timed line, but the DIS-to-DUMP delay still moves 16.2 % at slow and the DIS width 14.0 % at slow_hot against the row's 10 %. The figures below were taken with the second column's design. Driver-alone runs at ss with the passives at wcs show where it comes from: from 1.2 V to 1.08 V at 27 C the delay grows 17 %, and from 27 C to -40 C at 1.2 V only 3 %. The dump gate reads the ramp with a stack of three NMOS, whose trip point is set by the threshold voltage rather than by VDD, and the DIS and DUMP buffer chains (200 to 290 ps from the window gates to the switch gates) do not cancel at 1.08 V. Three other lines were built and measured, and none was kept. Each has its record in doc/attempts: two starved lines with comparators (`window_two_lines.md`, 20 % at slow), a falling line started by c0 (`window_falling_line.md`, 18 % at slow and 21 % at slow_hot) and a rising line started after c0 (`window_rising_line.md`, 21 % at slow, 16 % at slow_hot and 18 % at fast, and the slow die's stores starting their precharge 4.4 to 4.6 mV below zero).

The row window_drift stays pending with these records, which it names as out of reach. The move comes mostly from the supply (17 % from 1.2 to 1.08 V at 27 C in the driver-alone runs above), through the dump gate's trip point and the unstarved buffer chains, which the bias current does not set, so another line alone is not expected to meet the row. A trip point that follows VDD, or buffers on a regulated rail, would be needed.

## Window collapse at the slow MOS and fast passive crossing (open)

With ss transistors, bcs passives and a 1.08 V supply, the macro sends next to nothing. The rows of `signoff/crossings/tx_crossings.toml` (`make tx-crossings`, outside CI) trim each die at 27 C and 1.2 V, as the tester would, and then run it at -40 C and 85 C. The table is generated from that run's spec/values.csv. The ss die with fast passives trimmed to code 10. At 50 Mpps every one was lost at both temperatures (5 of 5 in the decided symbols), and at 1000 Mpps every one was lost at 85 C (39 of 39). At -40 C and 1000 Mpps every one was sent, with the PSD peak inside the limits. In the window bench at 1 Gpps (schematic core) DIS still rose to 0.3 to 0.5 of VDD at -40 C, against 0.01 at 85 C. A `signoff sim` of the tx bench on the same die at 27 C and 1.08 V (outside CI) lost every one at both rates, with PSD peaks of -85.13 and -57.49 dBm/MHz.

<!-- results tx_crossings begin: generated by scripts/results_table.py, do not edit -->
| Figure | Limit | slow_fast_passives | slow_hot_fast_passives | Unit | Source |
|---|---|---|---|---|---|
| Symbol errors, 50 and 1000 Mpps | 0 | 5 | 44 | symbols | schematic, core extracted |
| PSD peak in 3.1 to 10.6 GHz, 50 Mpps | -54 to -41.3 dBm/MHz | -80.26 | -85 | dBm/MHz | schematic, core extracted |
| PSD peak in 3.1 to 10.6 GHz, 1000 Mpps | -54 to -41.3 dBm/MHz | -47.13 | -70.68 | dBm/MHz | schematic, core extracted |

Run: make tx-crossings (signoff run of signoff/crossings/tx_crossings.toml) on the circuits of commit 1fc935c, 2026-12-24. Each die is trimmed at 27 C and 1.2 V, and the core is extracted.
<!-- results tx_crossings end -->

DIS is the NAND3 of c0, FIRE and the line's reader. The line starts from ck_b, a gate ahead of c0, so the window at the window gates is the ramp less that gate's delay. The fast passives shorten the ramp, since rppd and cap_cmim are both 10 % low, and the slow gates at 1.08 V delay c0 and slow the DIS chain. In the window bench at ss, 1.08 V and 85 C (schematic core, the deck run by ngspice outside CI with the driver's nodes saved), the window gate's output of the firing store was under half the supply for 173 ps but fell only to 0.22 V, and the three DIS stages swallowed it, so DIS peaked at 0.03 V. With wcs passives (slow_hot) the same output was low for 231 ps and DIS reached 0.92 of VDD. At -40 C the fast passives gave 195 ps against 257 ps.

The DIS chain sets how wide the window must be. DIS rises from 10 to 90 % in 157 ps at slow_hot against 101 ps at tt. On the ss die at 1.08 V, DIS reached 0.90, 0.96 and 1.00 of VDD with DIS widths of 224, 254 and 283 ps (slow_hot, the floor below at the crossing, and slow), so the crossing needs about 250 ps, 1.22 times the typical window of 205 ps. A window timed by the bias follows the resistor and capacitor, which the fast passives shorten by about a quarter against the slow ones, and it does not lengthen from 1.2 V to 1.08 V (the DIS width moved -12.8 % at slow_hot in the window bench on the schematic core). window_width holds the ss die with slow passives to 256 ps at 27 C and 1.2 V, so the same die with fast passives gets at most about 200 ps from such a window. A window of 250 ps there must grow with the gate delay, which the ss die at 1.08 V has at about 1.5 times that of tt. Three changes were run on the window bench (records in doc/attempts):

| change | record | what it did |
|---|---|---|
| a floor, c0 through two more inverters, that the window cannot end before | `window_floor.md` | opened the crossing (0.96 to 1.02 of VDD) but also set the typical window, which the line alone made 18 to 77 ps shorter |
| a window clock of its own and faster window gates, the line retuned | `window_clock.md` | 0.90 of VDD at best, with the ss die's window at 27 C and 1.2 V at 268 ps, over window_width, and the fast die's window moving 10.6 % |
| faster DIS and DIS_N chains | `window_drive.md` | the whole chain 1.3 times wider still needed about 245 ps, and a stronger rising edge opened the crossing only by making the window a difference of gate delays |

The crossing rows are recorded as out of reach with these three records and stay in `signoff/pending`. Meeting them needs DIS edges on the ss die at 1.08 V nearly as fast as those of the typical die, or a window that grows with the gate delay, which the window rows and the bias timing rule out.

## Unequal stores at 50 Mpps

The two stores' pulse energies differed by 0.64 dB at tt and 1.28 dB at slow_hot with the gate-timed window. Hand runs of both stores' gate waveforms (50 Mpps, all ones, code 15) found the cause in the window gates. Their NAND3 stacks had c0 at the top and FIRE at the bottom. In the gate of the store that did not fire, a race at the falling edge between FIRE falling and the DIS-end tap rising left 0.29 V on one stack node of store B's gate and 0 V on store A's, and the charge on the shared tap made store B's DIS 12 to 15 ps wider and its pulse 0.7 dB weaker at slow_hot. V_C, I_P and the switches agree within 0.55 %. The line timed by the bias brought the difference to 0.31 dB at tt, 0.19 dB at slow_hot and 0.38 dB at fast (tx runs after trim), against the 0.3 dB of the row store_energy_balance. Moving FIRE next to the output equalises the two windows within 2 ps, but it also delays DIS by 20 to 30 ps and so narrows every window. With the line capacitor raised to keep the tt window, the slow die lost its dump at 1 Gpps, and without it the slow MOS and fast passive crossing lost its windows, so the reorder was not kept.

The same gates make the stores unequal at 200 Mpps, where it weighs more. A tx run at slow and 200 Mpps (code 13, outside CI, store voltages saved) gave 63.5 mVpp for every pulse of one store and 52.4 mVpp for the other's, with V_C at 123.0 and 123.3 mV at the firing edges. The driver alone at slow (all ones at 200 Mpps, the core's gates as capacitors) gave a DIS 250 ps wide for store A and 273 ps for store B, and DUMP rising at the same time for both, so store B's discharge switch is still on for 23 ps more while its store is being dumped. At the rising edge the idle window gate's two stack nodes sat at -0.07 V in store A's gate and at 0.31 V in store B's: which of FIRE and the line's reset moves first after the falling edge still differs between the two gates, because FIRE of one store is taken from M and of the other from M through one more inverter. The shared c0 and line taps then load differently in the two kinds of symbol. A second attempt added a 0.3 um PMOS keeper to each window gate, from VDD to the bottom stack node and gated by FIRE, so that the idle gate's stack starts every symbol high. In the driver alone the two DIS widths then agreed within 0 to 3 ps (244 and 244 ps at slow and 200 Mpps, 214 and 214 ps at slow_hot and 200 Mpps, 141 and 141 ps at fast and 1 Gpps, 205 and 208 ps at tt and 1 Gpps), and every window became 6 to 11 ps narrower. With the line capacitor raised from 3.6 to 3.7 um to restore the typical window, the window bench (signoff sim, one corner each, outside CI) lost the dump at slow at the 40 % duty cycle, and at slow_hot the two stores' DIS widths still differed by 25 ps there, so the keeper was not kept. The pulse bench with it met its rows at all four corners.

A third attempt took FIRE of store B from M through a transmission gate, so that both FIRE signals leave the toggle through the same number of stages. In the driver alone the two DIS widths then agreed within 2 ps at slow and slow_hot, at 50 and 200 Mpps, but the tx bench at tt still gave 0.33 dB at reltol 5e-4 and 0.31 dB at reltol 1e-4 (0.32 dB without the gate), and with the line capacitor cut to 3.5 um it lost four ones at slow_hot, so it was not kept.

The tx bench fits one response for each store, so anything that depends on the bits before a one shows as a store difference under PRBS7. A hand run of the macro at slow_hot and 50 Mpps (code 13, a chosen bit pattern, reltol 5e-4) showed the cause: every one that followed a zero had a window 30 to 55 ps shorter, a DIS that peaked at 0.85 to 0.92 V instead of 1.02 V, and 125 to 129 mVpp at the antenna against 146 mVpp. The first pulse after HOLD was weak in the same way. The line output sat in the middle of both window gates' NMOS stacks, so the idle gate loads it in every symbol. The idle gate belongs to the store that fired in the symbol before. If that store had sent a zero, the node under the line's transistor had been charged through c0 during that symbol and kept its charge, so the transistor did not turn on, the line output saw less load and DIS ended early. If it had sent a one, the node was at ground. The line output now sits at the bottom of both stacks, with FIRE in the middle and c0 still at the top, so its load no longer depends on the bits sent, and every pulse of the same hand run gave 145 to 146 mVpp. The windows became about 18 ps wider. With the line capacitor cut from 3.6 to 3.22 um, the window bench (signoff sim, one corner each, outside CI) gave a DIS width of 200.4 ps at tt, 251.2 ps for the ss die and 157.9 ps for the ff die at 27 C and 1.2 V, stores within 2.6 ps of each other, and the tx bench a store imbalance at 50 Mpps of 0.009 dB at tt, 0.058 dB at slow, 0.21 dB at slow_hot and 0.098 dB at fast. In the clean-clone CI of commit a4162f1, with VBP held and the 0.21 V target, store_energy_balance read 0.017 dB at tt, 0.001 dB at slow, 0.076 dB at slow_hot and 0.096 dB at fast.

## First pulses after a clock stop

With the window gates mended, the restart bench at slow_hot gave 1.96 dB against the 1 dB of restart_first_pulse, which had read 0.61 dB. A hand run with the driver's switch signals saved showed why. After the 100 ns stop the first windows were 20 to 34 ps shorter than the steady 1 Gpps window (697 ps against 731 ps from the edge to the end of DIS), and at 1 Gpps a shorter window gives a larger pulse, so the first pulses were 16.5 and 15.5 mVpp against 13.0 mVpp. Each ramp of the line pulls the bias node VBP through the gate overlap of the starved source, 16 times the bias diode, and the diode recovers in about a period, so the window depended on how many ramps came just before. Before the mend, the first ones after the stop also had the short window of a one after a zero, so their pulses were weaker and hid this. A 0.6 pF capacitor from VBP to VDD in the window bias now holds the node. In the same hand run the windows after the stop then agreed with the steady ones within 8 ps, and the restart bench gave 0.94 dB at slow_hot and -0.07 dB at tt. The window at 1 Gpps became about 50 ps wider, because the steady ramps no longer speed the line, and the line capacitor went to 2.65 um, so that the window bench gave 202.1 ps at tt, 251.7 ps for the ss die and 159.9 ps for the ff die at 27 C and 1.2 V (signoff sim, outside CI). The window bias start-up stayed under 150 ns at slow and fast. The window now moves 16.2 % at slow and 14.0 % at slow_hot against the same die at 27 C and 1.2 V, against 14.5 % and 7.6 % without the capacitor, because the kick on VBP had partly made up for the slower gates at 1.08 V.

## Model with one store at each rate

With the window bias kept on in the runs without I_P, the model bench read 1.73 dB at slow against the transistors at 200 Mpps in a full sign-off run (model_agreement, at most 1.5 dB). Two causes were found. The single pulses at 50 and 1000 Mpps fired after 3 and 4 zeros, so they came from different stores, and the stores differ at slow (above). And the antenna swing per volt of V_C is not monotonic in V_C: at slow it was 0.30 V per volt at 50 Mpps (V_C 541 mV), 0.41 at 500 Mpps (50 mV) and 0.37 at 1 Gpps (27 mV), so no straight line between the two ends reaches the middle. Taking both stores at the two old rates alone made the figure worse (2.88 dB at slow). The model bench now fires one pulse from each store at 50, 500 and 1000 Mpps, the second an odd number of symbols after the first and at least the 20 ns response window later, and the model interpolates H piecewise linearly in V_C through the three. H, V_C and the fixed pulses are each the mean of the two stores, which is what the lines at multiples of the PRR see. 200 Mpps, where the row compares, is not one of the three. With single pulses at 200 Mpps as the middle point instead, the same PSD computed by hand from the block runs at slow lay 1.5 dB above the transistors, so the agreement does not come from sampling H at the compared rate. At slow with reltol 1e-4, the model with the three rates read 0.33 dB. With the three rates, the model bench (signoff sim at reltol 3e-4, each corner alone) gave 0.48 dB at tt, 0.09 at slow, 0.47 at slow_hot and 0.33 at fast, and the model's PRR sweep varied by 4.07 dB at tt.

## Switch compression exposed by the shorter window

With the gate-timed window the switch_drive bench at slow gave 16.3 fJ of in-band energy at code 15 and 2.7 fJ at code 1, 1.0 dB of compression. With the line timed by the bias it gave 22.9 fJ and 6.8 fJ: the large pulse gained 1.5 dB and the small one 4.0 dB, so the compression that the longer window had hidden now reads 3.5 dB. The row switch_compression was already pending, and its figure is updated there.

## Trim target with the window timed by the bias

With the line timed by the bias, the tester figure at code 8 rose from 185 to 206 mVpp for the typical die and from 128 to 158 mVpp for the ss die, so the ss die left its top code. At the 0.235 V target the corner dies trimmed to codes 10 (tt), 13 (slow and slow_hot) and 7 (fast), and the PSD peak after trim ranged from -50.95 dBm/MHz (slow_hot, 50 Mpps) to -43.15 dBm/MHz (tt, 1 Gpps), a centre of -47.05 dBm/MHz. The target is now 0.225 V, which moves the typical die to code 9 (0.64 dB of PSD lower) and leaves the others on their codes, so the spread is centred near -47.4 dBm/MHz. With the line at the bottom of the window gates and VBP held, the clean-clone CI of commit 09559ba trimmed the dies to codes 10, 14, 14 and 7 at that target, and the PSD peak after trim ranged from -50.44 dBm/MHz (slow_hot, 50 Mpps) to -43.44 dBm/MHz (tt, 1 Gpps), a centre of -46.94 dBm/MHz. The target is now 0.21 V, whose codes (9, 13, 13 and 6 from the same tester figures) lower the typical die by 0.64 dB, the ss die by 0.91 dB and the ff die by 0.45 dB, so the spread is centred near -47.7 dBm/MHz. In the clean-clone CI of commit a4162f1 the dies trimmed to codes 9, 13, 13 and 6, and the PSD peak after trim ranged from -50.62 dBm/MHz (slow_hot, 50 Mpps) to -43.73 dBm/MHz (tt, 1 Gpps), a centre of -47.2 dBm/MHz, because the 1 Gpps peaks follow the trim code less than the tester figure does, the switch charge taking a larger share there.

## I_P off also turned the window off

The model and feedthrough benches switched I_P off by holding REF_EN low. Once the window bias shared that enable, the line never ramped in those runs, so the switch-charge pulses of the model were wrong and model_agreement read 3.7 dB at tt in a full sign-off run. The driver now takes its own enable in both benches, and the model bench at tt then gave 1.12 dB, and the feedthrough bench 3.6 dB at tt and 1.6 dB at slow_hot.

## Run time with four corners

A full `.ci/run` on a clone of the project with an empty HOME, while other runs shared the machine, took 2910 s: 2532 s for the transmitter's rows and 344 s for its faults. The model bench started only after twelve minutes and was the last to end. The tx bench at tt now measures its rates in two processes (about 9 to 10 minutes of wall time instead of 17), and a 250 ps cap on the time step cut the tx, model and tx200 benches by 11 to 25 % of CPU with the PSD peaks within 0.01 dB.

The CI of commit 64df698 took 2436 s. signoff starts the benches in the order of the rows, the locked ones first, so the model bench could not be moved ahead of the ten mismatch samples. The CPU was then cut in four places:

- The deck benches (pulse, feedthrough, restart, switch_drive) capped their time step at 10 or 20 ps through the 300 ns in which the reference settles. At 250 ps, like the transmitter benches, their rows' figures moved by at most 0.005 mV, 0.001 in the ratios, 0.0002 V and 0.006 dB (signoff sim at tt and slow, and switch_drive at slow, against a full run of 64df698), and in the CI run of f8d3b0b they took 1.0 to 4.8 minutes a corner, against 3.4 to 11.8 in that full run, which shared the machine with other runs. The feedthrough bench now averages 20 settled periods instead of 40 and stops at 360 ns; its margin at tt moved from 3.633 to 3.656 dB.
- The trim run stops a symbol after the fifth pulse, so the tester figure spans one pulse of each store, and takes about 4,600 time points instead of 7,800.
- The transmitter runs (tx, tx200 and the model bench's) use reltol 5e-4 instead of 1e-4. In a 1 Gpps run at tt this took 39 % fewer time points and moved the PSD peak by +0.03 dB and the GPS-band figure 1.0 dB up; in a 50 Mpps run at slow_hot (code 13) it took 34 % fewer and moved the PSD peak by -0.48 dB and the pulse energy by -10 %. reltol 2e-4 moved the slow_hot figures by -0.03 dB and -1.7 %, and 3e-4 by -0.21 dB and -4.4 %, but the clean-clone run of commit 8a4cd26 at 3e-4 took 1479 s (24.6 minutes, 169 CPU-minutes), too close to the 25 minutes of CI, because a tighter tolerance also costs more CPU at each time point (27.6 against 20.5 ms at slow and 1 Gpps). So the PSD figures of CI carry this tolerance: at slow_hot they lie up to 0.5 dB under those of reltol 1e-4, on the side of the -54 dBm/MHz floor, which stays more than 2.5 dB away; at tt, where the -41.3 dBm/MHz limit is nearest, they agree within 0.03 dB.
- The window rows come first among the project's rows, so that their benches do not end the run alone.

The clean-clone run of commit f8d3b0b (reltol 5e-4, before the last two changes) took 1321 s of wall time and 151 CPU-minutes on 8 cores: 1141 s for the transmitter's rows, 130 s for its faults and 12 s for the core's rows. Per bench it spent about 43 CPU-minutes on the ten tx200 samples, 34 on the model bench at four corners, 35 on the tx bench (28 of wall time at the four corners and the two workers at tt), 19 on feedthrough, 7 each on restart and window, 5 on pulse and under 2 on each of the others, taken from each run folder's first and last file times. The run of commit cbd0caa (reltol 3e-4) took 1978 s and 209 CPU-minutes while eight other simulations shared the machine for part of it; its time points cost up to 60 % more CPU each than in the run before.

The clean-clone run of commit a6158df with an empty HOME, whose figures are in the results tables, took 1410 s (23.5 minutes) of wall time and 164 CPU-minutes on 8 cores: 1211 s for the transmitter's rows, 142 s for its faults and 14 s for the core's rows, with SIGNOFF OPEN for the transmitter (only pending rows failed) and SIGNOFF PASS for the core. Its tx runs took the same time points as those of f8d3b0b but 23 to 53 % more CPU, with nothing else running, so the machine's speed alone moves CI by a few minutes and the margin under 25 minutes is small. There, the model bench gave 0.21, 0.005, 0.61 and 0.37 dB against the transistors at tt, slow, slow_hot and fast, and the model's PRR sweep varied by 3.94 dB at tt.

The clean-clone runs with an empty HOME of commit 09559ba (window gates mended, VBP held) and of commit a4162f1 (the same circuits with the 0.21 V trim target), with nothing else on the machine, took 1322 s and 1345 s of wall time, with SIGNOFF OPEN for the transmitter (only pending rows failed) and SIGNOFF PASS for the core. In the run of a4162f1 the transmitter's rows took 1147 s and its faults 140 s.

The clean-clone run of commit 113725d with an empty HOME and nothing else on the machine, which added the switch_drive bench at tt, slow_hot and fast, took 1557 s (26.0 minutes): 1351 s for the transmitter's rows, 150 s for its faults and 21 s for the core's rows. Its benches each took 10 to 40 % more wall time than in the run of a4162f1, with the same time points, and the run was CPU-bound (about 180 CPU-minutes on 8 cores, estimated from the run folders' file times). The transistor benches now use the KLU solver. In a tx run at fast it gave the same figures as the default solver to every printed digit, with the same time points, in 542 s of CPU against 620 s, and the window, restart, feedthrough, switch_drive and pulse benches at tt gave the same figures (signoff sim, outside CI). The reference_noise bench keeps the default solver, because KLU breaks .noise.

The clean-clone run of commit 0fcb557 (KLU) with an empty HOME and nothing else on the machine took 1332 s (22.2 minutes): 1115 s for the transmitter's rows, 145 s for its faults and 33 s for the core's rows, with SIGNOFF OPEN for the transmitter (only pending rows failed) and SIGNOFF PASS for the core. The results tables come from this run. Against the run of 113725d, most figures agreed to every printed digit. The largest moves were -0.13 dB in the GPS-band PSD at slow_hot and 1 Gpps, -0.013 dB in restart_first_pulse at fast, -0.006 dB in model_agreement at slow, +0.03 % in window_drift at slow and -0.05 ps in the ss die's window width.

The clean-clone run of commit c9a2831, which changed only documents and the pending list, gave the same values.csv in 1464 s (24.4 minutes) with nothing else on the machine: 1278 s for the transmitter's rows, 117 s for its faults and 22 s for the core's rows. The same circuits and benches thus took 1332 and 1464 s on the same machine, so the margin under 25 minutes is between 0.6 and 2.8 minutes.

The clean-clone run of commit 448849f with an empty HOME and nothing else on the machine, whose circuits differ from those of 0fcb557 by a comment only, took 1058 s (17.6 minutes), with SIGNOFF OPEN for the transmitter (only pending rows failed, faults 4 of 4) and SIGNOFF PASS for the core. Every figure of the results tables came out as in the run of 0fcb557, so the tables still name that run. Its CPU time was not measured.

# Fire path's dynamic range

The discharge switch must pass a store of about 0.55 V at 50 Mpps without compressing and one of about 25 mV at 1 Gpps without adding its own pulse. Seven levers were compared on the short benches (`signoff sim`, one bench at one corner, outside CI), each against the same circuit, and none was taken into the design. Each has its record in doc/attempts:

| lever | record | feedthrough margin, tt / slow / fast | compression, slow / slow_hot | why it was not kept |
|---|---|---|---|---|
| baseline (schematic core) | | 4.68 / 1.86 / 1.89 dB | 2.54 / 4.43 dB | |
| complementary PMOS beside the switch | `pmos_beside_switch.md` | 5.06 / 2.08 / 3.16 dB | 2.37 / 4.39 dB | little gain, 10 % of the 1 Gpps pulse, 224 um of PMOS |
| switch and dummies from one final stage | `one_final_stage.md` | 8.54 / 0.04 / 9.37 dB (extracted core) | not run | the ss die's window 269 ps, margin lost at slow |
| slow opening edge of DIS | `slow_opening_edge.md` | 7.38 / 7.93 / 8.22 dB (extracted core) | not run | the window collapsed at slow_hot, 1 Gpps signal 3 to 4.6 dB lower |
| unequal dummies, 34 um on OUT and 72 um on the store | `dummy_split.md` | 5.07 / 2.08 / 4.21 dB | 2.29 dB at slow | 0.2 to 2.3 dB of gain, 18 % of the 1 Gpps pulse |
| 8 pF stores, 1:12 mirror | `larger_store.md` | 5.21 / 3.97 / 3.46 dB | 5.20 / 5.63 dB | compression worse, reference start-up 320 ns at slow, core 36 % taller |
| DIS and DIS_N from an ideal 1.3 V rail, 56 um switch | `raised_dis_rail.md` | 5.19 / 3.89 / 5.38 dB | 1.49 / 2.61 dB | the ss die's window too long, 0.8 mA from a pumped rail, 2.5 dB of the 1 Gpps pulse |

The runs agree on what bounds the feedthrough margin. With the switch charge taken out, the signal that I_P itself carries at 1 Gpps is about -45.7 dBm/MHz at tt and -51.9 dBm/MHz at slow, so a 15 dB margin needs the switch charge near -61 and -67 dBm/MHz. The switch's gate takes about 176 fC at each edge, and the charge reaches OUT during the edges, before the channel ties OUT to the store or after it lets go, so a larger store does not divide it. Half of it is meant to come back from the dummies, but the switch gives 34 % of its charge to OUT at the closing edge and 42 % at the opening edge, so no fixed dummy split cancels both edges. With DIS_N an ideal mirror of DIS and the best split, the I_P-off peak at tt was -48.8 dBm/MHz, 12 dB over the need, and the real DIS_N edge, which has its own buffer, costs another 2.8 to 5.5 dB. A narrower switch has less charge but compresses the 50 Mpps pulse, and the rail that would let it stay narrow lengthened the window beyond its rows. The row feedthrough_margin is therefore recorded as out of reach with this switch-and-dummy fire path, and names the records of the larger store, the dummy split and the raised rail. Meeting it would need a fire path whose own charge does not reach OUT at the edges, which none of the seven levers gives.

The compression figure is not set by the overdrive at the peak of OUT alone. A 56 um switch on VDD had more overdrive than the 112 um one (0.361 against 0.312 V at slow) and compressed more (3.40 dB), and part of every gain in the table came from the code 1 pulse losing the switch charge that rides on it. At the codes the ss die trims to, the compression of the trimmed code over code 1 was 1.25 dB at slow and 2.45 dB at slow_hot (schematic core, outside CI), against the row's code 15 over code 1. The row now also runs at slow_hot, and stays pending. The project row swing_per_volt_spread (the model bench's antenna swing per volt of V_C at 1000 Mpps over 50 Mpps, at most 1.5 dB) was added with this work and is pending with the figures of CI. Three of the changes were also run through the model bench with the schematic core (outside CI, commit 0fcb557 with each change applied):

| change | swing per volt spread, tt / slow_hot | model PSD variation over PRR, tt |
|---|---|---|
| none (schematic core) | 1.66 / 3.50 dB | 5.80 dB |
| 8 pF stores, 1:12 mirror | 2.55 / 4.76 dB | 4.19 dB |
| 1.3 V DIS rail, 56 um switch, DUMP shifted | 0.78 / 1.04 dB | 4.52 dB |
| capacitors for the OUT-side dummies | 1.30 / 3.71 dB | 5.82 dB |

Only the raised rail met the swing-per-volt aim at both corners, and it missed the window rows at slow, so no change reached the 3 dB of prr_flatness.

## Mismatch at 1 Gpps

The switch charge is cancelled only as well as the switch and its dummies match, so ten trimmed mismatch samples at tt were run once at 1 Gpps (`make mismatch`, configuration `signoff/mismatch/mismatch_1000.toml`, extracted core, on commit a275ebd). The samples trimmed to codes 9 and 10, and the PSD peak ranged from -44.34 to -43.40 dBm/MHz, a sigma of 0.30 dB. The two stores' pulse energies differed by 0.17 to 1.40 dB at 1 Gpps, against 0.05 dB for the tt corner without mismatch. The likely cause is that each store's switch charge is cancelled by its own dummies, so their mismatch differs between the stores; this was not checked further. The 50 Mpps balance row (store_energy_balance) does not see this, since it runs at the corners without mismatch.

## Gate stress on the OUT-side dummies (open)

After each pulse OUT rings below ground, to about -0.43 V at tt and -0.45 V at fast at code 15, because the input coil still carries the current of the positive lobe when the switch opens, while DIS_N holds the OUT-side dummies' gates at VDD. Their gate-to-channel voltage then reaches 1.54 V at tt (extracted core) and 1.68 V at fast (schematic core), over the 1.32 V of the sg13_lv rating, at codes 15 and 1 at 50 Mpps, and still 1.48 V at tt and 1.62 V at fast at the trimmed codes. The switch_drive bench now prints the largest gate-to-channel voltage of each kind of device on the stores, and the row switch_gate_stress holds the largest to 1.32 V at every corner. At tt the bench gave 1.54 V on the OUT-side dummies, 1.27 V on the store-side dummies, 1.24 V on the dump switches, 1.20 V on the dump dummies and 1.08 V on the discharge switches (extracted core, outside CI). The row is pending.

The negative lobe belongs to the in-band pulse, so it cannot be clamped. A first cut replaces each OUT-side dummy by a 5 x 7 um cap_cmim from DIS_N to OUT and narrows the store-side dummy to 50 um (`doc/attempts/out_dummy_capacitor.md`). On the schematic core it took the stress off OUT and raised the feedthrough margin to 5.02, 2.31 and 4.64 dB at tt, slow and fast, with the 1 Gpps pulse and the compression unchanged, but the store-side dummies and dump switches still saw 1.35 to 1.37 V at fast, where DIS_N and DUMP overshoot the 1.32 V supply. It is not drawn yet. The open switches also see about +0.4 V of V_GS while OUT is low.
