* shaping filter
* Coils are lumped with a series resistance for Q = 10 at the frequency that
* each one shapes (6.85 GHz for the ladder, resonance for the trap), since the
* kit has no inductor model.

.subckt shaping_filter IN ANT VSS

* input shunt coil, also holds IN at VSS between pulses
* values from a transient optimisation with the store and switches as source,
* then L1 and C2 moved for the second store's switch and dummies on IN
L1 IN n1 1.35n
R1 n1 VSS 5.81
* first series capacitor, 0.55 pF, small against C_S so little charge is shared
XC2 IN mid cap_cmim w=19.2u l=19.2u
* middle shunt coil, sets the lower band edge with the capacitors
L3 mid n3 3.05n
R3 n3 VSS 13.13
* GPS trap, series resonance at 1.63 GHz, so that 1.61 GHz stays near the
* notch with the capacitors 10% high or low and the 6 ohm discharge switch
LT mid nt 2.3n
RT nt ntc 2.35
XCT ntc VSS cap_cmim w=52.7u l=52.7u
* second series capacitor, 2.88 pF
XC4 mid ANT cap_cmim w=43.8u l=43.8u
* output shunt coil, tunes out the pad and ESD capacitance near 9.6 GHz
L5 ANT n5 1.71n
R5 n5 VSS 7.36

* wire loads
XW1 IN VSS cparasitic c=10f
XW2 mid VSS cparasitic c=15f
XW3 ANT VSS cparasitic c=10f
.ends shaping_filter
