* shaping filter
* Coils are lumped with a series resistance for Q = 10 at the frequency that
* each one shapes (6.85 GHz for the ladder, resonance for the trap), since the
* kit has no inductor model.

.subckt shaping_filter IN ANT VSS

* The store steps OUT through C_S, so its spectrum falls as 1/f. The values
* put the passband near 3.3 GHz, where the step has the most energy, and were
* found on a linear model of the store, the ladder and the antenna load for
* the largest step PSD peak with the GPS band 40 dB under it (33 dB with the
* capacitors 10% high).

* input shunt coil, rings with C_S above the GPS band and holds IN at VSS
L1 IN n1 0.673n
R1 n1 VSS 2.90
* first series capacitor, 1.68 pF
XC2 IN mid cap_cmim w=33.5u l=33.5u
* middle shunt coil, at the 5 nH limit of a lumped coil
L3 mid n3 5.0n
R3 n3 VSS 21.52
* GPS trap, series resonance at 1.52 GHz, 1.45 to 1.61 GHz over the
* capacitor corners
LT mid nt 1.449n
RT nt ntc 1.39
XCT ntc VSS cap_cmim w=70.8u l=70.8u
* second series capacitor, 1.09 pF
XC4 mid ANT cap_cmim w=27.0u l=27.0u
* output shunt coil, tunes out the pad and ESD capacitance
L5 ANT n5 2.095n
R5 n5 VSS 9.02

* wire loads
XW1 IN VSS cparasitic c=10f
XW2 mid VSS cparasitic c=15f
XW3 ANT VSS cparasitic c=10f
.ends shaping_filter
