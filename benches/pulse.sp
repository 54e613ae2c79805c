* Pulse chain at 1 Gpps

.include ../cells/pulse_driver.spice
.include ../cells/lmpc_core.spice
.include ../cells/energy_store.spice
.include ../cells/precharge_reference.spice
.include ../cells/shaping_filter.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib

.param vdd=1.2

* Supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vvref vref_source 0 0.2
rvref vref_source vref 10k

* Enable at 10 ns, code 8
venable enable_source 0 pwl(0 0 10n 0 10.05n {vdd})
renable enable_source ref_en 50
vtrim3 trim3_source 0 {vdd}
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50

* Hold for 310 ns while the reference settles
vhold hold_source 0 pwl(0 {vdd} 320n {vdd} 320.05n 0)
rhold hold_source hold 50

* Clock from 330 ns, 1 ns period
vclock clock_source 0 pulse(0 {vdd} 330n 50p 50p 450p 1n)
rclock clock_source clk 50

* Symbols 1111 (warm-up), 110100111000101101, then zeros, each set 250 ps before its clock edge
vsend send_source 0 pwl(0 0 329.75n 0 329.8n {vdd} 335.75n {vdd} 335.8n 0 336.75n 0 336.8n {vdd}
+ 337.75n {vdd} 337.8n 0 339.75n 0 339.8n {vdd} 342.75n {vdd} 342.8n 0 345.75n 0 345.8n {vdd}
+ 346.75n {vdd} 346.8n 0 347.75n 0 347.8n {vdd} 349.75n {vdd} 349.8n 0 350.75n 0 350.8n {vdd}
+ 351.75n {vdd} 351.8n 0)
rsend send_source send 50

* Transmitter blocks
xdriver clk send hold vdd 0 pre pre_b dis dis_b dump dump_b pulse_driver
xcore vdd 0 vref ref_en trim3 trim2 trim1 trim0 out pre pre_b dis dis_b dump dump_b lmpc_core
xfilter out ant 0 shaping_filter

* Wire loads between the blocks, as in the macro
xw1 send 0 cparasitic c=5f
xw2 hold 0 cparasitic c=5f
xw3 ref_en 0 cparasitic c=5f
xw4 trim3 0 cparasitic c=3f
xw5 trim2 0 cparasitic c=3f
xw6 trim1 0 cparasitic c=3f
xw7 trim0 0 cparasitic c=3f
xw8 pre 0 cparasitic c=8f
xw9 pre_b 0 cparasitic c=8f
xw10 dis 0 cparasitic c=15f
xw11 dis_b 0 cparasitic c=15f
xw12 dump 0 cparasitic c=15f
xw13 dump_b 0 cparasitic c=15f
xw14 out 0 cparasitic c=20f

* Antenna load: pad, ESD diodes, 50 ohm
cpad ant 0 150f
xesdp vdd ant 0 diodevdd_2kv
xesdn vdd ant 0 diodevss_2kv
rantenna ant 0 50

.control
save v(clk) v(send) v(dis) v(dump) v(xcore.xstore.cs) v(ant)
tran 1p 355n 0 10p

* Write one file for each waveform
wrdata pulse_clk.txt v(clk)
wrdata pulse_send.txt v(send)
wrdata pulse_dis.txt v(dis)
wrdata pulse_dump.txt v(dump)
wrdata pulse_cs.txt v(xcore.xstore.cs)
wrdata pulse_ant.txt v(ant)
echo "pulse: waveforms written"
.endc

.end
