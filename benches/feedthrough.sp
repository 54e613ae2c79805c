* Gate charge feedthrough at 1 Gpps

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
.param enable=1

* Supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vvref vref_source 0 0.2
rvref vref_source vref 10k

* Enable at 10 ns unless the precharge current is off, code 8
venable enable_source 0 pwl(0 0 10n 0 10.05n {vdd*enable})
renable enable_source ref_en 50
* The window bias stays on, so that only the precharge current is off
vdriver_enable driver_enable_source 0 pwl(0 0 10n 0 10.05n {vdd})
rdriver_enable driver_enable_source driver_en 50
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

* Clock from 330 ns, 1 ns period, every symbol a one
vclock clock_source 0 pulse(0 {vdd} 330n 50p 50p 450p 1n)
rclock clock_source clk 50
vsend send_source 0 {vdd}
rsend send_source send 50

* Transmitter blocks
xdriver clk send hold vdd 0 driver_en prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n pulse_driver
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
save v(clk) v(ant)

* Run with the precharge current on
tran 1p 360n 0 250p
wrdata feedthrough_on_clk.txt v(clk)
wrdata feedthrough_on_ant.txt v(ant)
echo "feedthrough: run with I_P written"

* Run again with REF_EN held low, so only gate charge reaches the antenna
alterparam enable=0
reset
tran 1p 360n 0 250p
wrdata feedthrough_off_clk.txt v(clk)
wrdata feedthrough_off_ant.txt v(ant)
echo "feedthrough: run without I_P written"
.endc

.end
