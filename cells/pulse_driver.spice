* pulse driver
* Stores A and B take turns. At each rising CLK edge the toggle moves I_P to
* the store that was dumped during the symbol just ended, and the other store
* fires. For a one its DIS rises about 310 ps after the edge, its DUMP rises
* about 150 ps later while DIS is still high, and DIS falls about 200 ps after
* it rose (tt). The fired store stays dumped until shortly after the falling
* edge and floats empty until its next precharge. HOLD, or a clock stopped for about 40 ns, keeps both
* stores dumped and I_P in the away path. Each complement leaves through as
* many stages as its partner (a transmission gate stands in for the extra
* inverter), so the edges meet at the store's compensation dummies.

.subckt pulse_driver CLK SEND HOLD VDD VSS REF_EN PREA_N PREB_N AWAY_N DISA DISA_N DISB DISB_N DUMPA DUMPA_N DUMPB DUMPB_N

* clock input buffer
xin1 CLK ck_b VDD VSS drv_inv wn=2u wp=4u ; drives c0's buffer and the line
xin2 ck_b c0 VDD VSS drv_inv wn=3u wp=6u ; drives both window gates, both dump gates and three taps

* window delay, timed by the bias current
* The line starts from ck_b, a gate ahead of c0, and ramps at the bias
* current into its capacitor. DUMP starts where the ramp crosses the dump
* gate's threshold and DIS ends one inverter later.
xbias VDD VSS REF_EN vbp window_bias
xws ck_b wline VDD VSS vbp drv_starved
xwc wline VSS cap_cmim w=2.65u l=2.65u ; about 11 fF, with about 15 fF of gates and junctions, sets the window with the bias resistor
xwo wline wline_b VDD VSS drv_inv wn=1u wp=2u ; reads the line near VDD/2, after the dump gate

* guard reset pulse taps
xd1 c0 d1 VDD VSS drv_inv wn=0.5u wp=1u
xd2 d1 d2 VDD VSS drv_inv wn=0.5u wp=1u
xd3 d2 c2_b VDD VSS drv_inv wn=0.5u wp=1u
xd4 c2_b d4 VDD VSS drv_slow
xd5 d4 c3_n VDD VSS drv_slow

* idle while HOLD or the clock has stopped
xgpulse c0 c3_n edge_b VDD VSS drv_nand2 wn=1u wp=1u
xguard edge_b stop VDD VSS drv_guard
xgidle HOLD stop idle_b VDD VSS drv_nor2 wn=1u wp=4u
xidle idle_b idle VDD VSS drv_inv wn=0.5u wp=1u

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
xgsend held idle_b send_n VDD VSS drv_nand2 wn=0.5u wp=0.5u

* toggle, Q high while A precharges
* The slaves follow the master while CLK is high, so Q and QN move together
* two gates after the edge. M holds the old Q through the high phase and
* names the firing store.
xtc1 CLK tck_b VDD VSS drv_inv wn=1u wp=2u
xtc2 tck_b tck VDD VSS drv_inv wn=1u wp=2u
xmaster q_b master m tck_b tck VDD VSS drv_latch
xim m m_b VDD VSS drv_inv wn=2u wp=4u ; drives the slave's pass gate and a fire gate
xslave m_b q q_b tck tck_b VDD VSS drv_latch wn=2u wp=4u ; wide pass gate, so Q moves two gates after the edge
xslaven m qn qn_b tck tck_b VDD VSS drv_latch wn=2u wp=4u ; matches xslave, so QN moves with Q
xqa qn qa VDD VSS drv_inv wn=1u wp=2u
xqb q qbb VDD VSS drv_inv wn=1u wp=2u

* fire the store that precharged, for a one
xgfirea send_n m_b firea VDD VSS drv_nor2 wn=0.5u wp=2u
xgfireb send_n m fireb VDD VSS drv_nor2 wn=0.5u wp=2u
* Keep the line at the bottom of each stack. Higher up, the idle gate's load
* on it depended on whether that store fired a one or a zero last, and a one
* after a zero got a window up to 55 ps shorter at slow_hot.
xgdisa c0 firea wline_b dis_a_x VDD VSS drv_nand3 wn=3u wp=2u
xgdisb c0 fireb wline_b dis_b_x VDD VSS drv_nand3 wn=3u wp=2u

* dump the fired store from the ramp to the falling edge
* M is delayed, so that c0 ends the dump before M names the next store.
xma1 m ma1 VDD VSS drv_inv wn=0.5u wp=1u
xma2 ma1 sela VDD VSS drv_inv wn=0.5u wp=1u
xmb1 m_b mb1 VDD VSS drv_inv wn=0.5u wp=1u
xmb2 mb1 selb VDD VSS drv_inv wn=0.5u wp=1u
xgdmpa wline sela c0 idle dmpa_b VDD VSS drv_aoi31 ; the line at the top of the stack, nearest the output
xgdmpb wline selb c0 idle dmpb_b VDD VSS drv_aoi31

* precharge steering
* A switch turns on at once and off two gates later, so both are on for
* about 60 ps at each edge and the mirror output never floats up.
xqad1 qa qad1 VDD VSS drv_inv wn=0.5u wp=1u
xqad2 qad1 qa_d VDD VSS drv_inv wn=0.5u wp=1u
xqbd1 qbb qbd1 VDD VSS drv_inv wn=0.5u wp=1u
xqbd2 qbd1 qbb_d VDD VSS drv_inv wn=0.5u wp=1u
xprea qa qa_d idle_b PREA_N VDD VSS drv_oai21
xpreb qbb qbb_d idle_b PREB_N VDD VSS drv_oai21
xaway idle VDD AWAY_N VDD VSS drv_steer

* DIS buffers, about 90 fF on each output
xbda1 dis_a_x bda1 VDD VSS drv_inv wn=1.2u wp=2.4u
xbda2 bda1 bda2 VDD VSS drv_inv wn=2.5u wp=5u
xbda3 bda2 DISA VDD VSS drv_inv wn=8u wp=16u
xbea1 dis_a_x bea1 VDD VSS drv_tg wn=1.2u wp=2.4u
xbea2 bea1 bea2 VDD VSS drv_inv wn=2.5u wp=5u
xbea3 bea2 DISA_N VDD VSS drv_inv wn=10u wp=11u
xbdb1 dis_b_x bdb1 VDD VSS drv_inv wn=1.2u wp=2.4u
xbdb2 bdb1 bdb2 VDD VSS drv_inv wn=2.5u wp=5u
xbdb3 bdb2 DISB VDD VSS drv_inv wn=8u wp=16u
xbeb1 dis_b_x beb1 VDD VSS drv_tg wn=1.2u wp=2.4u
xbeb2 beb1 beb2 VDD VSS drv_inv wn=2.5u wp=5u
xbeb3 beb2 DISB_N VDD VSS drv_inv wn=10u wp=11u

* DUMP buffers, about 100 fF on DUMP and 50 fF on DUMP_N
xbua1 dmpa_b bua1 VDD VSS drv_inv wn=1u wp=2u
xbua2 bua1 bua2 VDD VSS drv_inv wn=2.5u wp=5u
xbua3 bua2 DUMPA VDD VSS drv_inv wn=9u wp=18u ; 64 um dump switch
xbva1 dmpa_b bva1 VDD VSS drv_tg wn=0.5u wp=1u
xbva2 bva1 bva2 VDD VSS drv_inv wn=1.5u wp=3u
xbva3 bva2 DUMPA_N VDD VSS drv_inv wn=6u wp=3u ; weak pull-up, so the dummy turns on as the dump switch turns off
xbub1 dmpb_b bub1 VDD VSS drv_inv wn=1u wp=2u
xbub2 bub1 bub2 VDD VSS drv_inv wn=2.5u wp=5u
xbub3 bub2 DUMPB VDD VSS drv_inv wn=9u wp=18u ; as xbua3
xbvb1 dmpb_b bvb1 VDD VSS drv_tg wn=0.5u wp=1u
xbvb2 bvb1 bvb2 VDD VSS drv_inv wn=1.5u wp=3u
xbvb3 bvb2 DUMPB_N VDD VSS drv_inv wn=6u wp=3u ; as xbva3

* wire loads
xw1 c0 VSS cparasitic c=5f
xw2 DISA VSS cparasitic c=10f
xw3 DISA_N VSS cparasitic c=10f
xw4 DISB VSS cparasitic c=10f
xw5 DISB_N VSS cparasitic c=10f
xw6 DUMPA VSS cparasitic c=10f
xw7 DUMPA_N VSS cparasitic c=10f
xw8 DUMPB VSS cparasitic c=10f
xw9 DUMPB_N VSS cparasitic c=10f
xw10 PREA_N VSS cparasitic c=5f
xw11 PREB_N VSS cparasitic c=5f
xw12 AWAY_N VSS cparasitic c=5f
xw13 c2_b VSS cparasitic c=2f
xw14 c3_n VSS cparasitic c=2f
xw15 q VSS cparasitic c=2f
.ends pulse_driver

* steering stage, Y = not (A and B)
* 0.5 um PMOS channels slow the rising edge, so a switch turns off only
* after the other one has turned on
.subckt drv_steer A B Y VDD VSS wp=1.5u
xna Y A m VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnb m B VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_steer

* latch, transparent while G is high, X = D and Q = not D
.subckt drv_latch D X Q G G_B VDD VSS wn=1u wp=2u wo=1u
xn X G D VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp X G_B D VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xout X Q VDD VSS drv_inv wn={wo} wp={2*wo}
* weak keeper, long channels so the pass gate overrides it
xkn X Q VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp X Q VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends drv_latch

.subckt drv_inv A Y VDD VSS wn=0.5u wp=1u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_inv

* inverter whose rising edge is starved by the bias line VBP
.subckt drv_starved A Y VDD VSS VBP
xsrc mid VBP VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 as=6.12p ad=5.44p ps=42.12u pd=36.72u ; 16 copies of the bias diode, about 150 uA at tt
xsw Y A mid VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.9p ad=3.4p ps=13.04u pd=20.68u ; inside, so the source sits on the rail like the diode, wide for 1.08 V
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets the line about 50 ps after c0 falls
.ends drv_starved

.subckt drv_slow A Y VDD VSS
* 0.3 um channels slow the two taps that end the guard's reset pulse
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

* Y = not ((A or B) and C)
.subckt drv_oai21 A B C Y VDD VSS wn=2u wp=2u
* sized for the 8 um steering switch's gate, about 15 fF
xna Y A m VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y B m VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc m C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa p A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B p VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc Y C VDD VDD sg13_lv_pmos w={wp/2} l=0.13u as={wp*0.17u} ad={wp*0.17u} ps={wp+0.68u} pd={wp+0.68u}
.ends drv_oai21

* Y = not (A and B and C or D)
.subckt drv_aoi31 A B C D Y VDD VSS wn=1.5u wp=2u
* drives only the first stages of one DUMP and DUMP_N pair
xna Y A m1 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb m1 B m2 VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc m2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnd Y D VSS VSS sg13_lv_nmos w={wn/3} l=0.13u as={wn*0.113u} ad={wn*0.113u} ps={2*(wn/3+0.34u)} pd={2*(wn/3+0.34u)}
xpa p A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb p B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc p C VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpd Y D p VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_aoi31

.subckt drv_nor2 A B Y VDD VSS wn=0.5u wp=2u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa m A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb Y B m VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drv_nor2

* stopped-clock guard: a weak long PMOS charges the timer, every window
* empties it, and STOP rises once the timer passes the inverter trip
.subckt drv_guard DMP_B STOP VDD VSS
* timer must outlast the 20 ns symbol period at 50 Mpps at every corner
xpc tm VSS VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdi DMP_B dmp VDD VSS drv_inv wn=0.5u wp=1u
* reset switch, empties the timer to a few percent in the reset pulse of each edge
xnr tm dmp VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xct tm VSS cap_cmim w=10.5u l=10.5u
xs1 tm s1 VDD VSS drv_inv wn=0.3u wp=0.6u
xs2 s1 STOP VDD VSS drv_inv wn=0.3u wp=0.6u
.ends drv_guard
