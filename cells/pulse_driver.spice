* pulse driver
* Each rising CLK edge opens one window. DIS rises for a one and PRE falls,
* DUMP rises about 100 ps after DIS while DIS is still high (at the edge for a
* zero), DIS falls about 180 ps after it rose, PRE rises, and DUMP falls last,
* about 400 ps after DIS rose (tt). HOLD, or a clock stopped for about 40 ns, keeps PRE low and
* DUMP high. Each complement leaves through as many stages as its partner (a
* transmission gate stands in for the extra inverter), so the edges meet at
* the store's compensation dummies.

.subckt pulse_driver CLK SEND HOLD VDD VSS PRE PRE_B DIS DIS_B DUMP DUMP_B

* clock input buffer
xin1 CLK ck_b VDD VSS drv_inv wn=0.5u wp=1u
xin2 ck_b c0 VDD VSS drv_inv wn=2u wp=4u

* delay line taps
* c2_b ends DIS, c3_n ends DUMP
xd1 c0 d1 VDD VSS drv_inv wn=0.5u wp=1u
xd2 d1 d2 VDD VSS drv_inv wn=0.5u wp=1u
xd3 d2 c2_b VDD VSS drv_inv wn=0.5u wp=1u
xd4 c2_b d4 VDD VSS drv_slow
xd5 d4 c3_n VDD VSS drv_slow

* window gates
xgwin c0 c2_b win_b VDD VSS drv_nand2 wn=1u wp=1u
xgsend held idle_b send_n VDD VSS drv_nand2 wn=0.5u wp=0.5u

* SEND latch, transparent while CLK is low, so the bit of an edge holds
* through the window while tx_control's register moves on to the next bit.
* Its own clock inverters keep its load off the window's timing.
xlc1 CLK lck_b VDD VSS drv_inv wn=0.3u wp=0.6u ; small, loads CLK little and drives only the latch
xlc2 lck_b lck VDD VSS drv_inv wn=0.3u wp=0.6u
xlsn held lck_b SEND VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes SEND into one NAND input and one inverter
xlsp held lck SEND VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xlsi held held_b VDD VSS drv_inv wn=0.5u wp=1u
* clocked feedback keeps the bit while CLK is high
xlkp1 kp held_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlkp2 held lck_b kp VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, only holds the node
xlkn2 held lck kn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, only holds the node
xlkn1 kn held_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xisend send_n send_ok VDD VSS drv_inv wn=1u wp=2u
xgdis c0 c2_b send_ok dis_n VDD VSS drv_nand3 wn=3u wp=2u

* dump window, opened at the edge for a zero and one stage later for a one
xgzero c0 send_n zero_b VDD VSS drv_nand2 wn=1u wp=1u
xgstart zero_b ck_b dump_start VDD VSS drv_nand2 wn=1u wp=1u
xgdmp dump_start c3_n dmp_b VDD VSS drv_nand2 wn=1u wp=1u

* idle while HOLD or the clock has stopped
xguard dmp_b stop VDD VSS drv_guard
xgidle HOLD stop idle_b VDD VSS drv_nor2 wn=1u wp=4u

* precharge and dump gates
xwd1 win_b wd1 VDD VSS drv_inv wn=0.3u wp=0.6u
xwd2 wd1 win_d VDD VSS drv_inv wn=0.3u wp=0.6u
xgpre win_d idle_b pre_n VDD VSS drv_nand2 wn=1.5u wp=1.5u
xgdump dmp_b idle_b dump_x VDD VSS drv_nand2 wn=1.5u wp=1.5u

* DIS buffers, about 90 fF on each output
xbd1 dis_n bd1 VDD VSS drv_inv wn=1.2u wp=2.4u
xbd2 bd1 bd2 VDD VSS drv_inv wn=2.5u wp=5u
xbd3 bd2 DIS VDD VSS drv_inv wn=8u wp=16u
xbe1 dis_n be1 VDD VSS drv_tg wn=1.2u wp=2.4u
xbe2 be1 be2 VDD VSS drv_inv wn=2.5u wp=5u
xbe3 be2 DIS_B VDD VSS drv_inv wn=10u wp=11u

* DUMP buffers, about 100 fF on DUMP and 50 fF on DUMP_B
xbu1 dump_x bu1 VDD VSS drv_tg wn=1u wp=2u
xbu2 bu1 bu2 VDD VSS drv_inv wn=2.5u wp=5u
xbu3 bu2 DUMP VDD VSS drv_inv wn=9u wp=18u
xbv1 dump_x bv1 VDD VSS drv_inv wn=0.5u wp=1u
xbv2 bv1 bv2 VDD VSS drv_inv wn=1.5u wp=3u
xbv3 bv2 DUMP_B VDD VSS drv_inv wn=5u wp=10u

* PRE buffers, about 15 fF each
* Both outputs fall fast and rise slowly, so the steering pair always has
* one switch on and the mirror output never floats up.
xbp1 pre_n bp1 VDD VSS drv_tg wn=1u wp=2u
xbp2 bp1 PRE VDD VSS drv_inv wn=3u wp=1.2u
xbp3 pre_n bp3 VDD VSS drv_inv wn=1u wp=2u
xbp4 bp3 PRE_B VDD VSS drv_inv wn=3u wp=1.2u

* wire loads
xw1 c0 VSS cparasitic c=3f
xw2 DIS VSS cparasitic c=10f
xw3 DIS_B VSS cparasitic c=10f
xw4 DUMP VSS cparasitic c=10f
xw5 DUMP_B VSS cparasitic c=10f
xw6 PRE VSS cparasitic c=5f
xw7 PRE_B VSS cparasitic c=5f
xw9 c2_b VSS cparasitic c=2f
xw10 c3_n VSS cparasitic c=2f
.ends pulse_driver

.subckt drv_inv A Y VDD VSS wn=0.5u wp=1u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_inv

.subckt drv_slow A Y VDD VSS
* 0.3 um channels slow the two taps that set where DUMP ends
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drv_slow

.subckt drv_tg A Y VDD VSS wn=1u wp=2u
xn Y VDD A VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y VSS A VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_tg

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

* stopped-clock guard: a weak long PMOS charges the timer, every window
* empties it, and STOP rises once the timer passes the inverter trip
.subckt drv_guard DMP_B STOP VDD VSS
* timer trips after 43 ns at tt, 25 ns at ff and -40 C, above the 20 ns
* symbol period at 50 Mpps with margin
xpc tm VSS VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdi DMP_B dmp VDD VSS drv_inv wn=0.5u wp=1u
* reset switch, empties the timer to a few percent in the DUMP window
xnr tm dmp VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xct tm VSS cap_cmim w=10.5u l=10.5u
xs1 tm s1 VDD VSS drv_inv wn=0.3u wp=0.6u
xs2 s1 STOP VDD VSS drv_inv wn=0.3u wp=0.6u
.ends drv_guard
