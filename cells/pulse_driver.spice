* pulse driver

.subckt pulse_driver CLK SEND HOLD VDD VSS PREA_N PREB_N AWAY_N DISA DISA_N DISB DISB_N DUMPA DUMPA_N DUMPB DUMPB_N

* buffer the clock
* ck_b ends the dumps and clocks the steering, so it is the strongest tap
xin1 CLK ck_b VDD VSS drv_inv wn=3u wp=6u
xin2 ck_b ck VDD VSS drv_inv wn=2u wp=4u
xin3 ck ckn VDD VSS drv_inv wn=1.5u wp=3u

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

* name the store that precharges next, while the clock is low
* The master holds the store that precharges now, so its output names the other one.
xmaster pa master_x master ckn ck VDD VSS drv_latch
xinexta master_x nexta VDD VSS drv_inv wn=1u wp=2u
xinextb master nextb VDD VSS drv_inv wn=1u wp=2u

* steering latches, one per store, open while the clock is high or while idle
* Both stores get their own identical latch and gate, so each one's
* precharge starts and ends through the same devices.
xgsteer ck_b idle_b steer_g VDD VSS drv_nand2 wn=2u wp=2u
xisteer steer_g steer_g_b VDD VSS drv_inv wn=1.5u wp=3u
* 3 um pass PMOS lifts head to VDD quickly, so the steering gate turns on early
xlatcha nexta heada heada_b steer_g steer_g_b VDD VSS drv_latch wn=1u wp=3u wo=1u
xlatchb nextb headb headb_b steer_g steer_g_b VDD VSS drv_latch wn=1u wp=3u wo=1u
xprea heada idle_b PREA_N VDD VSS drv_steer
xpreb headb idle_b PREB_N VDD VSS drv_steer
xaway idle VDD AWAY_N VDD VSS drv_steer

* store levels, zero while idle, so the toggle restarts from store A
xgpa heada idle_b pa_b VDD VSS drv_nand2 wn=2u wp=2u
xgpb headb idle_b pb_b VDD VSS drv_nand2 wn=2u wp=2u
* pa must beat the master's keeper at slow, so it is no minimum inverter
xipa pa_b pa VDD VSS drv_inv wn=1.5u wp=3u
xipb pb_b pb VDD VSS drv_inv wn=1.5u wp=3u

* latch each store's firing while the clock is low
* SEND is sampled at the rising edge that fires, so a one fires in its own symbol.
xgnexta SEND pa firea_d VDD VSS drv_nand2 wn=4u wp=4u
xgnextb SEND pb fireb_d VDD VSS drv_nand2 wn=4u wp=4u
* fire latches sized so SEND settles at the gate 95 ps before the edge at slow
xfirea firea_d firea_x firea ckn ck VDD VSS drv_latch wn=4u wp=8u wo=6u
xfireb fireb_d fireb_x fireb ckn ck VDD VSS drv_latch wn=4u wp=8u wo=6u

* fire from the rising to the falling edge
* The gates take CLK itself, ahead of the latch clock, so DIS closes three
* stages after the edge. The latches open two stages after the falling
* edge, when these gates already see CLK low.
* 12 um gates drive the split, about 100 fF through the pass gate
xgdisa CLK firea disa_x VDD VSS drv_nand2 wn=12u wp=12u
xgdisb CLK fireb disb_x VDD VSS drv_nand2 wn=12u wp=12u
xdisa disa_x DISA DISA_N VDD VSS drv_dis
xdisb disb_x DISB DISB_N VDD VSS drv_dis

* dump the store that does not precharge, while both clock taps are low
* ck_b ends the dump one stage after the rising edge. ckn starts it two
* stages after ck_b, once DIS has opened.
xgdumpa ck_b ckn pa_b dumpa_x VDD VSS drv_dumpgate
xgdumpb ck_b ckn pb_b dumpb_x VDD VSS drv_dumpgate
xdmpa dumpa_x DUMPA DUMPA_N VDD VSS drv_dump
xdmpb dumpb_x DUMPB DUMPB_N VDD VSS drv_dump

* wire loads
xw1 ck VSS cparasitic c=3f
xw2 ckn VSS cparasitic c=3f
xw3 ck_b VSS cparasitic c=5f
xw4 CLK VSS cparasitic c=5f
xw5 heada VSS cparasitic c=2f
xw6 headb VSS cparasitic c=2f
xw7 idle_b VSS cparasitic c=3f
.ends pulse_driver

* discharge switch stage
* Both outputs leave one last stage after a matched split, so the switch and
* its dummies see edges that cross within a few ps.
.subckt drv_dis X DIS DIS_N VDD VSS
xtg X sa VDD VSS drv_tg wn=8u wp=16u
xin X sb VDD VSS drv_inv wn=6u wp=12u
* 64 um PMOS for the closing edge, 59 ps at slow into 56 um and 72 ps into 112 um
* 24 um NMOS opens the switch in about 320 ps at slow, before the dump starts
xpa DIS sa VDD VDD sg13_lv_pmos w=64u l=0.13u ng=8 as=13.6p ad=10.88p ps=85.4u pd=68.32u
xna DIS sa VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
* DIS_N falls through 48 um against the inverter's extra delay, and rises through 24 um as DIS falls
xpb DIS_N sb VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
xnb DIS_N sb VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u
.ends drv_dis

* dump switch stage, both outputs leave one inverter after a matched split
.subckt drv_dump X DUMP DUMP_N VDD VSS
xtg X sa VDD VSS drv_tg wn=3u wp=6u
xin X sb VDD VSS drv_inv wn=1.5u wp=3u
* the dummy's stage is half the switch's, as the dummy is a little under half its size
xoa sa DUMP VDD VSS drv_inv wn=8u wp=10u
xob sb DUMP_N VDD VSS drv_inv wn=4u wp=8u
.ends drv_dump

* steering stage, Y = not (A and B)
* 0.5 um PMOS channels slow the rising edge, so a switch turns off only
* after the other one has turned on
.subckt drv_steer A B Y VDD VSS wp=1.5u
xna Y A m VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnb m B VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_steer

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
.subckt drv_latch D X Q G G_B VDD VSS wn=1u wp=2u wo=1u
xn X G D VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp X G_B D VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xout X Q VDD VSS drv_inv wn={wo} wp={2*wo}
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

.subckt drv_nor2 A B Y VDD VSS wn=0.5u wp=2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa m A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B m VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_nor2

* dump gate, Y = not (A and B and C)
* Only A, the early clock tap, ends a dump in time, so only its PMOS is wide.
* The series NMOS only start the dump and stay small to spare the clock.
.subckt drv_dumpgate A B C Y VDD VSS
xna Y A m1 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnb m1 B m2 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnc m2 C VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpa Y A VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc Y C VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drv_dumpgate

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
