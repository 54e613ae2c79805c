* energy store

.subckt energy_store VDD VSS IP OUT PREA_N PREB_N AWAY_N DISA DISA_N DISB DISB_N DUMPA DUMPA_N DUMPB DUMPB_N

* storage capacitors, 4 pF each
XCA csa VSS cap_cmim w=51.6u l=51.6u
XCB csb VSS cap_cmim w=51.6u l=51.6u

* precharge steering, one switch on at every moment
* 8u in its own well on IP keeps IP near 0.6 V, inside the mirror's headroom
XMPREA csa PREA_N IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPREB csb PREB_N IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* away path takes I_P in HOLD, same size so IP barely moves
XMAWAY VSS AWAY_N IP IP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* discharge switch width, 8 fingers, the dummies half of it in 4
.param wdis=56u

* store A discharge switch and its half-size dummies
XMDISA OUT DISA csa VSS sg13_lv_nmos w={wdis} l=0.13u ng=8 as={wdis*0.2275u} ad={wdis*0.19u} ps={10*(wdis/8+0.364u)} pd={8*(wdis/8+0.38u)}
XMDISAC csa DISA_N csa VSS sg13_lv_nmos w={wdis/2} l=0.13u ng=4 as={wdis*0.1325u} ad={wdis*0.095u} ps={6*(wdis/8+0.353u)} pd={4*(wdis/8+0.38u)}
XMDISAO OUT DISA_N OUT VSS sg13_lv_nmos w={wdis/2} l=0.13u ng=4 as={wdis*0.1325u} ad={wdis*0.095u} ps={6*(wdis/8+0.353u)} pd={4*(wdis/8+0.38u)}

* store B discharge switch and its half-size dummies
XMDISB OUT DISB csb VSS sg13_lv_nmos w={wdis} l=0.13u ng=8 as={wdis*0.2275u} ad={wdis*0.19u} ps={10*(wdis/8+0.364u)} pd={8*(wdis/8+0.38u)}
XMDISBC csb DISB_N csb VSS sg13_lv_nmos w={wdis/2} l=0.13u ng=4 as={wdis*0.1325u} ad={wdis*0.095u} ps={6*(wdis/8+0.353u)} pd={4*(wdis/8+0.38u)}
XMDISBO OUT DISB_N OUT VSS sg13_lv_nmos w={wdis/2} l=0.13u ng=4 as={wdis*0.1325u} ad={wdis*0.095u} ps={6*(wdis/8+0.353u)} pd={4*(wdis/8+0.38u)}

* dump switches, about 16 ohm, 65 ps with the store against a window of 300 ps or more
XMDUMPA csa DUMPA VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=56.2u pd=41.9u
XMDUMPB csb DUMPB VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=56.2u pd=41.9u
* dump dummies, a little under half size as the first cut found by simulation
XMDUMPAC csa DUMPA_N csa VSS sg13_lv_nmos w=17.6u l=0.13u ng=4 as=4.66p ad=3.34p ps=29.6u pd=20.0u
XMDUMPBC csb DUMPB_N csb VSS sg13_lv_nmos w=17.6u l=0.13u ng=4 as=4.66p ad=3.34p ps=29.6u pd=20.0u

* wire loads
XW1 csa VSS cparasitic c=20f
XW2 csb VSS cparasitic c=20f
XW3 OUT VSS cparasitic c=20f
XW4 IP VSS cparasitic c=5f
.ends energy_store
