* Pulse chain at 1 Gpps

.include ../cells/pulse_driver.spice
.include ../cells/window_bias.spice
.include ../cells/lmpc_core.spice
.include ../cells/energy_store.spice
.include ../cells/precharge_reference.spice
.include ../cells/shaping_filter.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib

.param vdd=1.2

* Supplies, the driver on its own source so its current can be read
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vdriver driver_supply 0 {vdd}
rdriver driver_supply vdd_driver 0.2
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

* Symbols 1111 (warm-up), then 10110110000110100111 and zeros, each set 250 ps before its edge
* Taken every other symbol, both halves of the pattern hold the pairs 11, 10, 01 and 00,
* so each store sees every pair whichever store the toggle starts with.
vsend send_source 0 pwl(0 0 329.75n 0 329.80n {vdd} 334.75n {vdd} 334.80n 0 335.75n 0 335.80n {vdd}
+ 337.75n {vdd} 337.80n 0 338.75n 0 338.80n {vdd} 340.75n {vdd} 340.80n 0 344.75n 0 344.80n {vdd}
+ 346.75n {vdd} 346.80n 0 347.75n 0 347.80n {vdd} 348.75n {vdd} 348.80n 0 350.75n 0 350.80n {vdd}
+ 353.75n {vdd} 353.80n 0)
rsend send_source send 50

* Transmitter blocks
xdriver clk send hold vdd_driver 0 ref_en prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n pulse_driver
xcore vdd 0 vref ref_en trim3 trim2 trim1 trim0 out prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n lmpc_core
xfilter out ant 0 shaping_filter

* Wire loads between the blocks, as in the macro
xw1 send 0 cparasitic c=5f
xw2 hold 0 cparasitic c=5f
xw3 ref_en 0 cparasitic c=5f
xw4 trim3 0 cparasitic c=3f
xw5 trim2 0 cparasitic c=3f
xw6 trim1 0 cparasitic c=3f
xw7 trim0 0 cparasitic c=3f
xw8 prea_n 0 cparasitic c=8f
xw9 preb_n 0 cparasitic c=8f
xw10 away_n 0 cparasitic c=8f
xw11 disa 0 cparasitic c=15f
xw12 disa_n 0 cparasitic c=15f
xw13 disb 0 cparasitic c=15f
xw14 disb_n 0 cparasitic c=15f
xw15 dumpa 0 cparasitic c=15f
xw16 dumpa_n 0 cparasitic c=15f
xw17 dumpb 0 cparasitic c=15f
xw18 dumpb_n 0 cparasitic c=15f
xw19 out 0 cparasitic c=20f

* Start the operating point with the antenna at ground, or the ESD diodes
* stop it from converging at ss and -40 C
.nodeset v(ant)=0 v(out)=0

* Antenna load: pad, ESD diodes, 50 ohm
cpad ant 0 150f
xesdp vdd ant 0 diodevdd_2kv
xesdn vdd ant 0 diodevss_2kv
rantenna ant 0 50

* KLU solver: the same figures as the default in less CPU
.options klu

.control
save v(clk) v(send) v(disa) v(disa_n) v(disb) v(disb_n) v(dumpa) v(dumpb) v(prea_n) v(preb_n) v(away_n)
+ v(xcore.xstore.csa) v(xcore.xstore.csb) v(xcore.ip) v(out) v(ant) i(vdriver)
tran 1p 358n 0 250p

* Write one file for each waveform
wrdata pulse_clk.txt v(clk)
wrdata pulse_send.txt v(send)
wrdata pulse_disa.txt v(disa)
wrdata pulse_disa_n.txt v(disa_n)
wrdata pulse_disb.txt v(disb)
wrdata pulse_disb_n.txt v(disb_n)
wrdata pulse_dumpa.txt v(dumpa)
wrdata pulse_dumpb.txt v(dumpb)
wrdata pulse_prea_n.txt v(prea_n)
wrdata pulse_preb_n.txt v(preb_n)
wrdata pulse_away_n.txt v(away_n)
wrdata pulse_csa.txt v(xcore.xstore.csa)
wrdata pulse_csb.txt v(xcore.xstore.csb)
wrdata pulse_ip.txt v(xcore.ip)
wrdata pulse_out.txt v(out)
wrdata pulse_ant.txt v(ant)
wrdata pulse_idriver.txt i(vdriver)
echo "pulse: waveforms written"
.endc

.end
