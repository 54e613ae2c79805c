Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
again later from the plan and the requirements alone. Each case below was
worked through to a failure of the plan as it then stood. The table gives the
fix that the design now carries and the test or run that would show the
failure again. A case marked open is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 0.5 V step from C_S into a 50 ohm high-pass ladder gives -50 to
       -56 dBm/MHz at 50 Mpps, well under the -46 dBm/MHz target.
     - serious
     - Return-to-zero drive. DIS joins C_S to the ladder for about 180 ps
       and DUMP then grounds C_S. The ladder was optimised with C_S and
       the switch resistance as its source.
     - ``pulse`` (pulse gain), rows ``psd_tt_*``
   * - R2
     - At 1 Gpps the DUMP turn-off charge leaves a pedestal on C_S that is
       comparable with V_C (about 22 mV).
     - serious
     - Half-size NMOS dummy on C_S driven by DUMP_B, which switches with
       DUMP.
     - ``pulse``, rows ``start_after_one`` and ``start_after_zero``
       (within 1 mV)
   * - R3
     - DIS gate charge reaches OUT and the antenna at every edge, several
       times the wanted pulse at 1 Gpps.
     - serious
     - Half-size NMOS dummy on OUT driven by DIS_B.
     - ``feedthrough`` (margin of at least 15 dB)
   * - R4
     - A dump switch fast enough for a 1 % residue in the window makes the
       driver draw 1.5 to 2.3 mW at 1 Gpps.
     - serious
     - One switching phase a symbol. DUMP is 64 um (about 10 ohm), the
       buffers taper by about 3.5. The macro draws 1.35 mW at 1 Gpps (tt).
     - row ``power_1000``
   * - R5
     - The trap rings longer than T_b, so averaging windowed pulses adds
       neighbours in phase at the lines.
     - serious
     - The one and zero responses are estimated by least squares from the
       known bits.
     - ``tests/test_psd.py`` (pulses five periods long)
   * - R6
     - A PMOS-input OTA cannot drive a PMOS pass device at ff, 1.32 V and
       85 C.
     - serious
     - The OTA drives a wide, long NMOS follower, whose drain current feeds
       the PMOS mirror.
     - ``reference_loop`` (OTA output margin at every corner)
   * - R7
     - Filter capacitors 10 % high at the slow corner move the cut-off and
       the trap down and lose GPS rejection.
     - serious
     - Trap tuned to 1.56 GHz, so that it stays near the band at cap wcs.
       Rejection at 1.61 GHz is 39 dB at tt and 34 dB at slow.
     - ``filter_ac`` at every corner, rows ``gps_psd_*``
   * - R8
     - With the clock stopped, PRE charges C_S towards VDD and the first
       pulse is about 35 dB too strong.
     - serious
     - HOLD from the logic while EN or RESET_N is low and until the first
       edge after EN. A stopped-clock guard in the driver dumps C_S after
       about 40 ns without an edge.
     - ``tests/logic`` (HOLD), ``restart`` (first pulse after a stop)
   * - R9
     - Breaking the loop at the OTA output removes the follower gate load
       and misreports the phase margin.
     - serious
     - Double injection at one operating point, codes 0, 8 and 15.
     - ``reference_loop``, row ``reference_phase_margin``
   * - R10
     - SEND from a falling-edge flop settles around the window opening at
       1 Gpps.
     - serious
     - DATA is registered on the rising edge and passed by a latch
       transparent while CLK is low.
     - ``tx`` prints ``send_margin_N_ps``
   * - R11
     - A linear binary array cannot give 3.5 dB either way with steps
       under 0.8 dB.
     - minor
     - Fixed series part plus switched segments of 8, 4, 2 and 1 units.
       The steps are 0.22 to 0.34 dB of current.
     - ``scripts/trim.py`` table, ``reference_start`` codes 0, 8, 15
   * - R12
     - Code 15 at the slow corner raises V_C enough to compress the
       mirror at 1.08 V.
     - minor
     - Mirror devices 3 um long with V_dsat near 0.19 V.
     - ``tx`` prints ``mirror_margin_N_mv``
   * - R13
     - The PSD budget lacked line sampling, the end-code step, the mirror
       output resistance and the rsil temperature term.
     - minor
     - rhigh in series with rsil cancels the first-order temperature
       coefficient.
     - rows ``psd_peak_50`` and ``psd_peak_1000``
   * - R14
     - The CPU estimate was 2 to 5 times low.
     - minor
     - Run times are recorded in the design notes.
     - CI wall time
   * - R15
     - The kit's bondpad model is empty, so the pad adds no capacitance.
     - minor
     - Every antenna load is 150 fF, the kit's ESD diodes and 50 ohm.
     - ``tx``, ``filter_ac``
   * - R16
     - A trim write and the reference settling do not fit one start-up.
     - minor
     - RESET_N low through the ramp, trim written before EN, clock started
       after the measured settling.
     - ``tx`` prints ``ref_settle_ns``
   * - R17
     - A reset after alterparam was thought to redraw the mismatch.
     - checked
     - Trim and measurement run in one ngspice session.
     - ``tx200`` prints the trim and measurement currents

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - CLK stops low with a one latched and EN high. C_S charges for the
       whole pause and the next edge sends up to 1.1 V.
     - serious
     - SEND and the data register are cleared while EN is low, and the
       driver's stopped-clock guard holds the store dumped once no edge has
       come for about 40 ns (25 to 78 ns over corners).
     - ``tests/logic`` (SEND cleared, no retained one after EN),
       ``restart`` (100 ns stop with a one latched, row
       ``restart_first_pulse``)
   * - S2
     - A PMOS-input OTA cannot drive a PMOS mirror gate at 1.32 V and
       85 C.
     - serious
     - Not applicable to this design. The OTA drives an NMOS follower gate
       near 0.5 V, inside its output range.
     - ``reference_loop`` prints ``ota_margin_mv`` (about 120 mV at every
       corner)
   * - S3
     - DIS gate charge is a fixed charge that rivals the signal at 1 Gpps,
       and a model with V_C^2 |H|^2 alone would miss it.
     - serious
     - Half-size dummy on OUT. The model adds the fixed pulses of a one and
       a zero, taken from single pulses of the blocks with I_P off.
     - ``feedthrough``; ``model`` (row ``model_agreement``)
   * - S4
     - Every reset returns the trim register to 8, so an unaware host
       transmits at the untrimmed level.
     - serious
     - HOLD stays asserted after reset until a trim write. The host must
       keep the code and write it after every reset.
     - ``tests/logic`` (HOLD until a trim write)
   * - S5
     - A start-up check that times the current to its own final value
       passes a reference that never starts.
     - serious
     - The store is held in HOLD during the check, and the bench fails
       unless the settled current is within 25 % of 6 VREF/R for the code
       and the follower source is within 5 mV of VREF.
     - ``reference_start``

Third review
------------

The first cut was run at the three corners, which showed M1 to M3. The plan
then moved to two stores fired in turns, and the revised plan was read again
from the requirements alone, which gave V1 to V5. The plan's step pulse, with
the discharge switch held closed until the falling edge, was built and came
out 5 to 7 dB too weak (design notes, two stores in turns). The design now
has the two stores in turns, each fired through the first cut's window, so
the fixes that rest on the step (V2, and the slow opening of V3) are not
built. Cases that stay open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - One store with a reset window inside the symbol precharges for 45 to
       69 % of the symbol at 1 Gpps, depending on the corner, so V_C is not
       proportional to T_b.
     - serious
     - Two stores in turns, each charged from one rising edge to the next
       and fired and dumped during the symbol after. A store now takes 0.96
       to 0.99 of I_P T_b at 1 Gpps.
     - ``pulse``, rows ``precharge_time`` and ``store_balance``; rows
       ``psd_peak_1000`` at every corner
   * - M2
     - The tester figure at code 8 spans 5.6 dB from ss to ff, while the trim
       spans 4 dB of PSD, so the ss die saturates the trim.
     - serious
     - Trim of 9.1 dB of PSD in near-geometric steps of at most 0.93 dB.
       ``scripts/trim.py`` rejects a die that no code brings within one step
       of the target. The target is set where the ss die trims to its top
       code.
     - ``reference_codes``, rows ``trim_span``, ``trim_step`` and
       ``trim_monotonic``; ``tests/test_trim.py``; ``tx`` prints
       ``trim_code``
   * - M3
     - The ss die loses about 6 dB from 27 C and 1.2 V to -40 C and 1.08 V,
       because the driver's window timing shapes the pulse.
     - serious
     - Partly open. The window still shapes the pulse, and the ss die still
       loses about 3.5 dB there. The 112 um switch, the wider trim and a
       target at which the ss die uses its top code keep it above the floor.
     - rows ``psd_peak_50`` and ``tx_sends`` at slow; ``model`` prints
       ``vpp_per_volt_50`` and ``vpp_per_volt_1000``
   * - V1
     - The SEND latch passes the next bit while a store still fires, so a
       driver that reads SEND during the pulse closes DUMP early.
     - serious
     - The driver holds SEND in a latch that is transparent while CLK is
       low, and tx_control registers SEND on the rising edge, so the bit of
       an edge holds through its window. The firing store is named by the
       toggle's master latch, which is also closed while CLK is high. The
       flow constrains SEND with the driver's measured setup and hold.
     - ``send_setup`` (setup and hold at the driver), ``logic`` (SEND moves
       only in the high phase), ``flow``, rows ``flow_setup`` and
       ``flow_hold``; ``pulse`` prints ``send_errors``
   * - V2
     - A discharge opening timed by gate delays depends on the corner.
     - serious
     - Open. The opening from the falling edge belongs to the step pulse,
       which was too weak. The window is timed by gate delays.
     - rows ``psd_peak_50`` at slow
   * - V3
     - The closing edge's charge rivals the signal at 1 Gpps, so the dummies
       must switch within about 2 ps of the switch.
     - serious
     - Open. Each switch and its dummies have their own buffers. A shared
       final stage cancelled more charge but lengthened the window, and
       even with ideal edges the switch gives OUT a different share of its
       charge at the two edges, so the row is recorded as out of reach
       (design notes, fire path's dynamic range).
     - ``feedthrough``, row ``feedthrough_margin``
   * - V4
     - At slow, 50 Mpps and the highest V_C, the discharge switch has almost
       no overdrive at the OUT peak.
     - serious
     - The gate is not bootstrapped: DIS rises more slowly than OUT reaches
       its peak, so a pull-up that lets go of the gate cannot do so before
       the peak (design notes). With the window, the dump ends the pulse
       while OUT is at about 0.21 V, which leaves 0.31 V of overdrive at
       slow and code 15.
     - ``switch_drive``, rows ``switch_overdrive`` and
       ``switch_compression``
   * - V5
     - EN rises with CLK running, and HOLD ends long before the reference
       has settled, so the first pulses go out weak.
     - minor
     - The datasheet requires CLK low, or DATA zero, for the reference's
       settling time after EN.
     - ``running_enable`` prints the first pulses against the settled ones

Fourth review
-------------

The signed-off transmitter was run in CI and at corners outside CI, which
showed N1 to N3. The plan was revised (window timed by a bias current,
slow_hot as a fourth corner, budgets for the fire path, a CPU budget for CI),
and the revised plan was read again from the requirements alone, which gave
W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - At ss, 1.08 V and 85 C with the passives at wcs, the die trimmed to
       code 15 gave -54.7 dBm/MHz at 50 Mpps and lost one symbol.
     - serious
     - slow_hot is a corner of CI. The window is timed by the window bias,
       so the ss die's tester figure rose from 128 to 158 mVpp at code 8
       and it trims to code 13.
     - rows ``psd_peak_50``, ``psd_peak_1000`` and ``tx_sends`` at
       slow_hot
   * - N2
     - The swing per volt of V_C falls from 1 Gpps to 50 Mpps, and the
       switch charge alone is only 3 to 4 dB under the signal at 1 Gpps,
       so the PSD peak rises about 4 dB from 50 Mpps to 1 Gpps.
     - serious
     - Open. Seven levers were compared on the short benches and none was
       kept (design notes, fire path's dynamic range). The model bench's
       swing per volt is held by a row of its own.
     - rows ``feedthrough_margin``, ``switch_compression`` (slow and
       slow_hot), ``swing_per_volt_spread``, ``prr_flatness``
   * - N3
     - The two stores' pulse energies differ by 0.64 dB at tt and 1.28 dB
       at slow_hot at 50 Mpps.
     - serious
     - The window gates' NMOS stacks kept charge from one symbol to the
       next, so a one after a zero had a shorter window. The line output
       now sits at the bottom of both stacks, and the difference is under
       0.1 dB at every corner of CI (design notes, unequal stores).
     - row ``store_energy_balance``
   * - W1
     - A line biased by VREF over R does not cancel the inverter threshold's
       supply term, and a budget of 10 % on both delays lets DUMP close
       after DIS opens.
     - serious
     - The window bias forces VDD/4 across an rppd resistor, and one line
       gives both delays, so DIS stays closed after DUMP closes. The window
       still moves 16.2 % at slow and 14.0 % at slow_hot, mostly with the
       supply, and three other lines did no better (open, recorded as out
       of reach).
     - ``window_bias``, rows ``bias_drift`` and ``bias_startup``;
       ``window``, rows ``window_drift`` and ``window_overlap``
   * - W2
     - At 1 Gpps, 40 % duty cycle and slow, DIS opens after the falling
       edge, where DUMP would let go of the store first.
     - serious
     - DUMP still ends at the falling edge of c0, and DIS opens at least
       80 ps earlier at slow and slow_hot.
     - ``window`` at a 40 % duty cycle, row ``window_open_margin``
   * - W3
     - At slow and code 15 the switch needs a 1.13 V gate for 0.3 V of
       overdrive at the OUT peak.
     - checked
     - The bench measures 0.32 V at slow and 0.33 V at slow_hot.
     - row ``switch_overdrive``
   * - W4
     - 190 CPU-minutes on 8 cores cannot finish CI in under 25 minutes, and
       slow_hot adds about 27 CPU-minutes.
     - serious
     - The tx bench measures its rates in two processes at tt, and the
       benches save fewer points and symbols (design notes, run time).
     - CI wall time in the design notes
   * - W5
     - I_P and its diode branch draw 1.25 I_P at every rate, so a larger
       store loses the 0.3 mW row at 50 Mpps.
     - minor
     - The store stays at 4 pF. An 8 pF store was tried for the switch
       charge, and it gained little and cost 0.08 mW at 50 Mpps after trim
       (design notes).
     - row ``power_50``

Fire path's runs
----------------

The runs of the fire path's levers showed one more case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - OUT rings to about -0.42 V after a 50 Mpps pulse while DIS_N holds
       the OUT-side dummies' gates at VDD, so their gate-to-channel voltage
       reaches 1.54 V at tt and 1.68 V at fast, over the 1.32 V rating.
     - serious
     - Open. Capacitors from DIS_N to OUT in place of the OUT-side
       dummies take the stress off them in a first cut on the schematic
       core, which is not drawn yet (design notes).
     - ``switch_drive``, row ``switch_gate_stress``

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - ss, passives bcs, low supply: the ramp ends before DIS opens, so
       every one is lost at 50 Mpps at 1.08 V at every temperature, and
       at 85 C also at 1.14 V.
     - serious
     - Open. A bias-timed window cannot give the 250 ps that the DIS chain
       needs at 1.08 V.
     - rows ``crossing_*`` at 1.08 V; the 1.14 V case by a whole-macro run
       outside the project's configurations
   * - C2
     - The datasheet overstated the drawn core's start-up overshoot, the
       guard's trip time at fast and the trim span in PSD.
     - minor
     - The three sentences now state what holds.
     - a changed copy of the core start-up deck, run once outside CI
