* energy store
* C_A and C_B take turns. The PRE_N switch of one store steers I_P into it for
* a whole symbol while the other fires (DIS) and is then dumped (DUMP) until
* the next rising edge. AWAY_N takes I_P while both stores are held dumped.
* The _N gate inputs are the complements, timed with their partners, and drive
* the charge compensation dummies.

.subckt energy_store VDD VSS IP OUT PREA_N PREB_N AWAY_N DISA DISA_N DISB DISB_N DUMPA DUMPA_N DUMPB DUMPB_N

* storage capacitors, 4 pF each so the pulse droops little into the ladder
XCA csa VSS cap_cmim w=51.6u l=51.6u
XCB csb VSS cap_cmim w=51.6u l=51.6u

* precharge steering, one switch on at every moment
* 8u in its own well on IP keeps IP near 0.6 V, inside the mirror's headroom
XMPREA csa PREA_N IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPREB csb PREB_N IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* away path takes I_P in HOLD, same size so IP barely moves
XMAWAY VSS AWAY_N IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* store A discharge switch, about 6 ohm. At ss and -40 C the 50 Mpps pulses
* leave it little overdrive at the peak of OUT, and the width keeps it
* conducting there.
XMDISA OUT DISA csa VSS sg13_lv_nmos w=112u l=0.13u ng=16 as=23.38p ad=21.28p ps=132.68u pd=118.08u
* half-size dummies on each side take back its channel and overlap charge
XMDISAC csa DISA_N csa VSS sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMDISAO OUT DISA_N OUT VSS sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* store B discharge switch and its dummies, as for A
XMDISB OUT DISB csb VSS sg13_lv_nmos w=112u l=0.13u ng=16 as=23.38p ad=21.28p ps=132.68u pd=118.08u
XMDISBC csb DISB_N csb VSS sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMDISBO OUT DISB_N OUT VSS sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* dump switches, about 10 ohm, 40 ps with the store
XMDUMPA csa DUMPA VSS VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMDUMPB csb DUMPB VSS VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
* dump dummies take back the charge that DUMP leaves on its store, sized by
* simulation to centre the start voltage over the corners
XMDUMPAC csa DUMPA_N csa VSS sg13_lv_nmos w=29.6u l=0.13u ng=4 as=7.844p ad=5.624p ps=47.72u pd=31.36u
XMDUMPBC csb DUMPB_N csb VSS sg13_lv_nmos w=29.6u l=0.13u ng=4 as=7.844p ad=5.624p ps=47.72u pd=31.36u

.ends energy_store
