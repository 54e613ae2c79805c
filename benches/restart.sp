* Restart after a stopped clock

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

* Clock at 1 GHz from 330 ns, stopped low from 350 ns to 450 ns
vclock clock_source 0 pwl(0 0 330n 0
+ 330.05n {vdd} 330.5n {vdd} 330.55n 0 331n 0 331.05n {vdd} 331.5n {vdd} 331.55n 0 332n 0
+ 332.05n {vdd} 332.5n {vdd} 332.55n 0 333n 0 333.05n {vdd} 333.5n {vdd} 333.55n 0 334n 0
+ 334.05n {vdd} 334.5n {vdd} 334.55n 0 335n 0 335.05n {vdd} 335.5n {vdd} 335.55n 0 336n 0
+ 336.05n {vdd} 336.5n {vdd} 336.55n 0 337n 0 337.05n {vdd} 337.5n {vdd} 337.55n 0 338n 0
+ 338.05n {vdd} 338.5n {vdd} 338.55n 0 339n 0 339.05n {vdd} 339.5n {vdd} 339.55n 0 340n 0
+ 340.05n {vdd} 340.5n {vdd} 340.55n 0 341n 0 341.05n {vdd} 341.5n {vdd} 341.55n 0 342n 0
+ 342.05n {vdd} 342.5n {vdd} 342.55n 0 343n 0 343.05n {vdd} 343.5n {vdd} 343.55n 0 344n 0
+ 344.05n {vdd} 344.5n {vdd} 344.55n 0 345n 0 345.05n {vdd} 345.5n {vdd} 345.55n 0 346n 0
+ 346.05n {vdd} 346.5n {vdd} 346.55n 0 347n 0 347.05n {vdd} 347.5n {vdd} 347.55n 0 348n 0
+ 348.05n {vdd} 348.5n {vdd} 348.55n 0 349n 0 349.05n {vdd} 349.5n {vdd} 349.55n 0 450n 0
+ 450.05n {vdd} 450.5n {vdd} 450.55n 0 451n 0 451.05n {vdd} 451.5n {vdd} 451.55n 0 452n 0
+ 452.05n {vdd} 452.5n {vdd} 452.55n 0 453n 0 453.05n {vdd} 453.5n {vdd} 453.55n 0 454n 0
+ 454.05n {vdd} 454.5n {vdd} 454.55n 0 455n 0 455.05n {vdd} 455.5n {vdd} 455.55n 0 456n 0)
rclock clock_source clk 50

* A one stays latched through the pause, with EN high
vsend send_source 0 pwl(0 0 329.75n 0 329.8n {vdd})
rsend send_source send 50

* Transmitter blocks
xdriver clk send hold vdd 0 ref_en prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n pulse_driver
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
save v(ant) v(xcore.xstore.csa) v(xcore.xstore.csb)
tran 1p 458n 0 250p

* Compare the pulses after the restart with those before the pause
meas tran steady_high max v(ant) from=345n to=350n
meas tran steady_low min v(ant) from=345n to=350n
meas tran restart_high max v(ant) from=450n to=458n
meas tran restart_low min v(ant) from=450n to=458n
meas tran pause_vca max v(xcore.xstore.csa) from=351n to=450n
meas tran pause_vcb max v(xcore.xstore.csb) from=351n to=450n
let restart_excess_db = 20*log10((restart_high - restart_low)/(steady_high - steady_low))
let pause_vc_mv = max(pause_vca, pause_vcb)*1e3
echo "restart_excess_db = $&restart_excess_db"
echo "pause_vc_mv = $&pause_vc_mv"
.endc

.end
