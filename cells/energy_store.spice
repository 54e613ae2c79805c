* energy store
* PRE high steers I_P into C_S. DIS joins C_S to OUT for a one, DUMP returns
* C_S (and OUT through DIS) to VSS. The _B inputs are the complements, timed
* with their partners, and drive the half-size charge compensation dummies.

.subckt energy_store VDD VSS IP OUT PRE PRE_B DIS DIS_B DUMP DUMP_B

* storage capacitor, 4 pF so the pulse droops little into the ladder
XCS cs VSS cap_cmim w=51.6u l=51.6u

* precharge steering pair
* 8u in its own well on IP keeps IP near 0.6 V, inside the mirror's headroom
XMPRE cs PRE_B IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* away path matches the precharge switch, so IP barely moves when it steers
XMAWAY VSS PRE IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* discharge switch, about 6 ohm. At ss and -40 C the 50 Mpps pulses leave it
* little overdrive at the peak of OUT, and the width keeps it conducting there.
XMDIS OUT DIS cs VSS sg13_lv_nmos w=112u l=0.13u ng=16 as=23.38p ad=21.28p ps=132.68u pd=118.08u
* discharge dummies, half size on each side, take back the channel and
* overlap charge of DIS so that it reaches neither C_S nor the ladder
XMDISC1 cs DIS_B cs VSS sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
XMDISC2 OUT DIS_B OUT VSS sg13_lv_nmos w=56u l=0.13u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* dump switch, about 10 ohm, 40 ps with C_S against a 260 ps DUMP window
XMDUMP cs DUMP VSS VSS sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
* dump dummy takes back the charge that DUMP leaves on C_S, sized by
* simulation to centre the pedestal over the corners and their crossings
XMDUMPC cs DUMP_B cs VSS sg13_lv_nmos w=25.6u l=0.13u ng=4 as=6.784p ad=4.864p ps=41.72u pd=27.36u

.ends energy_store
