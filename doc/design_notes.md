# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix. The figures come from ngspice runs at tt (27 C, 1.2 V) unless the entry names another corner. Scratch runs that are not benches of the project are called hand runs.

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

The guard timer first tripped after 19 ns at tt and 11 ns at ff and -40 C, so at 50 Mpps the driver held the store dumped and no pulse left the antenna. The timer capacitor was enlarged 2.2 times. The trip now lies between 25 ns (ff, 1.32 V, -40 C) and 78 ns (ss, 1.08 V, 85 C), by scaling of the measured 11.2 to 35.5 ns. The spread is wide because the timer current comes from a long PMOS. A timer current taken from the precharge reference would hold it within about 25 %.

## Steering pair let the mirror output float up

Both steering switches were partly off at the same moment at the end of the window, so IP rose from 0.68 to 0.80 V and then poured about 20 fC onto C_S after DUMP had opened. The pulse bench saw start voltages of +2.8 mV after a one and +4.6 mV after a zero. The PRE and PRE_B buffers now fall fast and rise slowly, so one switch is always on.

## Zero symbols left charge on C_S

For a zero, DUMP was at full drive for only about 100 ps, 2.5 time constants of 10 ohm with 4 pF, and C_S kept 2.5 mV. The dump window now opens at the clock edge for a zero.

## Pulse energy depends on the DIS and DUMP timing

With the store and the input coil of the ladder, C_S and the coil form a tank of about 2 GHz, so the energy that reaches the antenna depends on when DIS opens and DUMP closes, not only on V_C. Hand runs at 50 Mpps, code 8, gave a PSD peak between -53.2 dBm/MHz (DIS 268 ps wide, DUMP 180 ps after DIS with 88 ps of overlap) and -48.8 dBm/MHz (DIS 180 ps wide, DUMP 104 ps after DIS). A run in which DUMP never fired for a one reached -47.9 dBm/MHz only because the charge left on C_S added to the next precharge. The driver keeps the -48.8 dBm/MHz timing, with DUMP ending about 410 ps after DIS rises at tt.

## Dump dummy sized by simulation

With the half-size dummy (32 um) on C_S the pedestal was +1.2 mV, and with 24 um it was -1.0 mV. With the final driver timing the dummy is 28.1 um. The pulse bench then gave -0.45 mV at tt, -0.65 mV at slow and +0.79 mV at fast (worst of after a one and after a zero).

## Switch charge at 1 Gpps (open)

At 1 Gpps V_C is only about 17 mV, while each DIS edge couples about 20 fC of gate charge into OUT and C_S. Without a dummy on the C_S side the feedthrough PSD came within 4.6 dB of the signal. With half-size dummies on both sides and the DIS_B edges aligned to 1.5 ps (rising) and 10.5 ps (falling), the margin is 4.7 dB against the 15 dB of the design review. Cross-coupled inverters between DIS and DIS_B aligned the edges further but added 0.2 mA at 1 Gpps, so they were not kept. The remaining cure is the one the plan holds in reserve: two stores charged in turns, each for a whole symbol period, which removes the reset-window loss and lets the switches be smaller and slower.

## GPS rejection at the slow corner

With the trap at 1.48 GHz, 10 % larger MIM capacitors moved it to 1.41 GHz, and the rejection at 1.61 GHz fell to 30.7 dB at the slow corner (filter_ac). The trap now resonates at 1.56 GHz, which gave 39.1, 33.9 and 42.4 dB at tt, slow and fast.

## Slow corner at 50 Mpps (open)

The ss die gives only 156 mVpp at code 8 in the trim run at 27 C and 1.2 V (235 mVpp at tt, 298 mVpp for the ff die), so trim stops at code 15. At -40 C and 1.08 V the pulse then loses about 6 dB more, and the PSD peak at 50 Mpps is -56.5 dBm/MHz against the -54 dBm/MHz floor, with 4 symbols below the decision threshold. At 1 Gpps the same die reaches -52.5 dBm/MHz. The pulse energy at low supply and temperature, and the trim range, are the next things to mend.

## Mismatch draw across trim and measurement

The trim run and the measurement run of one mismatch sample share one ngspice session (alterparam and reset). In the ten tx200 samples of the clean-clone CI run, I_P at the trimmed code matched the trim run's code-8 current times the designed ratio within 0.43 %, while I_P itself spread from 110 to 131 uA, so the draw is kept.

## Run time

One tx run at 1 Gpps (77 clocked symbols after a 450 ns start-up) took 213 s of CPU time at tt (20,117 time points), and 226 s at slow. A whole tx bench at tt (trim run and four rates) takes about 12 minutes, and at slow or fast about 8 minutes. The whole `.ci/run` on a clean clone took 12 minutes of wall time on 8 cores (73 CPU-minutes).

## Tool traps

In a shared-library ngspice session, `option temp` set before `reset` is lost, because reset reloads the deck's `.temp`. The first slow and fast tx runs therefore trimmed at the corner's temperature instead of 27 C. The tx bench now sets the temperature after reset and fails unless ngspice reports the wanted temperature.

A `save` of device quantities (`@n...[ids]`) does not survive `reset` in a shared-library ngspice session, so the tx bench issues `save` again after every reset.
