* pulse driver

.subckt pulse_driver CLK SEND HOLD VDD VSS PREA_N PREB_N AWAY_N DISA DISA_N DISB DISB_N DUMPA DUMPA_N DUMPB DUMPB_N

* buffer the clock
xin1 CLK ck_b VDD VSS drv_inv wn=2u wp=4u
xin2 ck_b ck VDD VSS drv_inv wn=6u wp=12u
xin3 ck ckn VDD VSS drv_inv wn=3u wp=6u
* own buffers for the dump gates and the DIS release, the most loaded taps
xin4 ck ckn_dump VDD VSS drv_inv wn=4u wp=8u
xin5 ck ckn_release VDD VSS drv_inv wn=4u wp=8u

* delay the clock for the guard's edge pulse
xd1 ck d1 VDD VSS drv_slow
xd2 d1 d2 VDD VSS drv_slow
xd3 d2 d3 VDD VSS drv_slow
xd4 d3 ck_late VDD VSS drv_slow

* pulse the guard's timer reset at every rising edge
xilate ck_late ck_late_b VDD VSS drv_inv wn=0.5u wp=1u
xgpulse ck ck_late_b edge_b VDD VSS drv_nand2 wn=1u wp=1u

* idle while HOLD or the clock has stopped
xguard edge_b stop VDD VSS drv_guard
xgidle HOLD stop idle_b VDD VSS drv_nor2 wn=1u wp=4u
xidle idle_b idle VDD VSS drv_inv wn=1u wp=2u

* toggle, held at zero while idle so it never starts metastable
xmaster toggle_b master_x master ckn ck VDD VSS drv_latch
xslave master slave_x slave ck ckn VDD VSS drv_latch
xgtoggle slave_x idle toggle_raw VDD VSS drv_nor2 wn=2u wp=6u

* split the toggle, a pass gate matching the inverter, so both stores see the same delay
xttoggle toggle_raw toggle VDD VSS drv_tg wn=2u wp=4u
xitoggle toggle_raw toggle_b VDD VSS drv_inv wn=2u wp=4u

* latch each store's next firing while the clock is low
* Store A precharges while the toggle is high and fires at the next edge.
xgnexta toggle SEND idle_b nexta_b VDD VSS drv_nand3 wn=1u wp=1u
xgnextb toggle_b SEND idle_b nextb_b VDD VSS drv_nand3 wn=1u wp=1u
xlatcha nexta_b firea_x firea ckn ck VDD VSS drv_latch
xlatchb nextb_b fireb_x fireb ckn ck VDD VSS drv_latch

* fire windows, from the rising to the falling edge
xgwina ck firea wina_b VDD VSS drv_nand2 wn=1u wp=1u
xgwinb ck fireb winb_b VDD VSS drv_nand2 wn=1u wp=1u

* lift pulses, about 80 ps from the rising edge
xl1 ck l1 VDD VSS drv_inv wn=0.5u wp=1u
xl2 l1 l2 VDD VSS drv_inv wn=0.5u wp=1u
xl3 l2 ck_short_b VDD VSS drv_inv wn=0.5u wp=1u
xglifta ck ck_short_b firea lifta_b VDD VSS drv_nand3 wn=3u wp=2u
xgliftb ck ck_short_b fireb liftb_b VDD VSS drv_nand3 wn=3u wp=2u

* dump each store from the moment its DIS is low until the next rising edge
* The dump follows DIS itself rather than a delay, so DIS and DUMP cannot
* overlap at any corner. The clock enters the last gate, so the dump ends
* as early as it can after the edge.
xsensea DISA disa_low VDD VSS drv_sense
xsenseb DISB disb_low VDD VSS drv_sense
xgdumpa toggle_b disa_low dumpa_b VDD VSS drv_nand2 wn=2u wp=2u
xgdumpb toggle disb_low dumpb_b VDD VSS drv_nand2 wn=2u wp=2u
xidumpa dumpa_b dumpa_en VDD VSS drv_inv wn=2u wp=4u
xidumpb dumpb_b dumpb_en VDD VSS drv_inv wn=2u wp=4u
xgidlea dumpa_en ckn_dump idle dumpa_x VDD VSS drv_aoi wn=10u wp=16u
xgidleb dumpb_en ckn_dump idle dumpb_x VDD VSS drv_aoi wn=10u wp=16u

* discharge switch stages
xdisa wina_b lifta_b ckn_release DISA DISA_N VDD VSS drv_dis
xdisb winb_b liftb_b ckn_release DISB DISB_N VDD VSS drv_dis

* dump switch stages
xdmpa dumpa_x DUMPA DUMPA_N VDD VSS drv_dump
xdmpb dumpb_x DUMPB DUMPB_N VDD VSS drv_dump

* take each store's precharge request from the clock edge itself
* The store that fires now precharges next, which a latch holds from the
* low phase, so the steering moves with the clock as DIS does and does not
* wait for the toggle. The third term covers the hand-over at the falling edge.
xlatchpa toggle latchpa_x pnexta ckn ck VDD VSS drv_latch
xlatchpb toggle_b latchpb_x pnextb ckn ck VDD VSS drv_latch
xgpa1 ck pnexta pa1 VDD VSS drv_nand2 wn=2u wp=2u
xgpa2 ckn toggle pa2 VDD VSS drv_nand2 wn=2u wp=2u
xgpa3 pnexta toggle pa3 VDD VSS drv_nand2 wn=1u wp=1u
xgpb1 ck pnextb pb1 VDD VSS drv_nand2 wn=2u wp=2u
xgpb2 ckn toggle_b pb2 VDD VSS drv_nand2 wn=2u wp=2u
xgpb3 pnextb toggle_b pb3 VDD VSS drv_nand2 wn=1u wp=1u
xgpa pa1 pa2 pa3 reqa VDD VSS drv_nand3 wn=3u wp=2u
xgpb pb1 pb2 pb3 reqb VDD VSS drv_nand3 wn=3u wp=2u
* start a precharge only once that store's DUMP has fallen under about 0.45 V
xsensedumpa DUMPA dumpa_low VDD VSS drv_sense wp=4u
xsensedumpb DUMPB dumpb_low VDD VSS drv_sense wp=4u
xgprea reqa idle_b dumpa_low prea_x VDD VSS drv_nand3 wn=3u wp=2u
xgpreb reqb idle_b dumpb_low preb_x VDD VSS drv_nand3 wn=3u wp=2u

* steering stages
* A steering switch turns off only once another one is on, sensed below
* 0.35 V by NAND gates with weak PMOS, so IP always has a path and never
* floats up.
xoka PREB_N AWAY_N other_a VDD VSS drv_nand2 wn=2u wp=0.3u
xokb PREA_N AWAY_N other_b VDD VSS drv_nand2 wn=2u wp=0.3u
xokw PREA_N PREB_N other_w VDD VSS drv_nand2 wn=2u wp=0.3u
xgsa prea_x other_a prea VDD VSS drv_nand2 wn=1.5u wp=1.5u
xgsb preb_x other_b preb VDD VSS drv_nand2 wn=1.5u wp=1.5u
xgsw idle_b other_w away VDD VSS drv_nand2 wn=1.5u wp=1.5u
xopa prea PREA_N VDD VSS drv_inv wn=3u wp=4u
xopb preb PREB_N VDD VSS drv_inv wn=3u wp=4u
xoaway away AWAY_N VDD VSS drv_inv wn=3u wp=4u

* wire loads
xw1 ck VSS cparasitic c=5f
xw2 ckn VSS cparasitic c=3f
xw3 toggle VSS cparasitic c=3f
xw4 toggle_b VSS cparasitic c=3f
xw6 idle_b VSS cparasitic c=3f
.ends pulse_driver

* discharge switch stage
* The lift pulse lifts DIS to VDD and pulls DIS_N down through the last stage,
* and then lets DIS float, so its gate rides up with the channel as OUT rises.
* DIS falls, and DIS_N rises, through small devices after the window closes.
.subckt drv_dis WIN_B LIFT_B CKN DIS DIS_N VDD VSS
xw1 WIN_B win VDD VSS drv_inv wn=0.5u wp=1u
xw2 win win_b2 VDD VSS drv_inv wn=0.5u wp=1u

* taper the lift pulse up to the last stage
xt1 LIFT_B lift VDD VSS drv_inv wn=2u wp=4u
xt2 lift lift_b2 VDD VSS drv_inv wn=6u wp=12u

* split the lift pulse, a pass gate matching the inverter
xtl lift_b2 lift_gate_b VDD VSS drv_tg wn=12u wp=24u
xil lift_b2 lift_gate VDD VSS drv_inv wn=6u wp=12u

* last stage, lift devices sized for a 30 ps edge at slow
xplift DIS lift_gate_b VDD VDD sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnlift DIS_N lift_gate VSS VSS sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* release from the falling edge, about 100 ps, slow enough to keep its charge out of band
* The release takes the clock straight from the input buffer, so the dump
* that follows has as much of the low phase as it can.
xnrel DIS CKN VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xprel DIS_N win VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* holds DIS low outside the window
xnhold DIS win_b2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeps DIS_N low while DIS floats
xnkeep DIS_N win VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drv_dis

* dump switch stage, both outputs leave one inverter after a matched split
.subckt drv_dump X DUMP DUMP_N VDD VSS
xtg X sa VDD VSS drv_tg wn=4u wp=8u
xin X sb VDD VSS drv_inv wn=2u wp=4u
xoa sa DUMP VDD VSS drv_inv wn=10u wp=20u
xob sb DUMP_N VDD VSS drv_inv wn=5u wp=10u
.ends drv_dump

.subckt drv_inv A Y VDD VSS wn=0.5u wp=1u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_inv

.subckt drv_slow A Y VDD VSS
* 0.3 um channels for the delay taps
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drv_slow

.subckt drv_tg A Y VDD VSS wn=1u wp=2u
xn Y VDD A VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y VSS A VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_tg

* latch, transparent while G is high, X = D and Q = not D
.subckt drv_latch D X Q G G_B VDD VSS
xn X G D VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp X G_B D VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout X Q VDD VSS drv_inv wn=2u wp=4u
* weak keeper, long channels so the pass gate overrides it
xkn X Q VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp X Q VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends drv_latch

.subckt drv_nand2 A B Y VDD VSS wn=1u wp=1u
xna Y A m VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb m B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_nand2

.subckt drv_nand3 A B C Y VDD VSS wn=1.5u wp=1u
xna Y A m1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb m1 B m2 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc m2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_nand3

.subckt drv_nor2 A B Y VDD VSS wn=0.5u wp=2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa m A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B m VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_nor2

* and-or-invert, Y = not ((A and B) or C)
.subckt drv_aoi A B C Y VDD VSS wn=1u wp=2u
xna Y A m VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb m B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa k A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb k B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc Y C k VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_aoi

* level sense with a low trip point, high only once its input is well under VDD/2
.subckt drv_sense A Y VDD VSS wp=1u
* strong NMOS pulls the trip point down
xn Y A VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_sense

* stopped-clock guard: a weak long PMOS charges the timer, every rising
* clock edge empties it, and STOP rises once the timer passes the inverter trip
.subckt drv_guard EDGE_B STOP VDD VSS
* timer trips after about 40 ns at tt, above the 20 ns symbol period at 50 Mpps
xpc tm VSS VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdi EDGE_B edge VDD VSS drv_inv wn=0.5u wp=1u
* reset switch, empties the timer within the edge pulse
xnr tm edge VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xct tm VSS cap_cmim w=10.5u l=10.5u
xs1 tm s1 VDD VSS drv_inv wn=0.3u wp=0.6u
xs2 s1 STOP VDD VSS drv_inv wn=0.3u wp=0.6u
.ends drv_guard
