* Driver window at 1 Gpps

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

* Supplies, the driver on its own source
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

* Hold for 310 ns after the enable while the reference and the window bias settle
vhold hold_source 0 pwl(0 {vdd} 320n {vdd} 320.05n 0)
rhold hold_source hold 50

* Clock from 330 ns, 1 ns period, high for 400 ps between the half-supply points
vclock clock_source 0 pulse(0 {vdd} 330n 50p 50p 350p 1n)
rclock clock_source clk 50

* Symbols 1111 (warm-up), 11100111100111 (measured), then a closing zero, each set 250 ps before its edge.
* Taken every other symbol, the measured part gives each store five ones and two zeros.
vsend send_source 0 pwl(0 0 329.75n 0 329.80n {vdd} 336.75n {vdd} 336.80n 0 338.75n 0 338.80n {vdd}
+ 342.75n {vdd} 342.80n 0 344.75n 0 344.80n {vdd} 347.75n {vdd} 347.80n 0)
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

* Simulator temperature as a node, so that each record shows the temperature it ran at
btemperature temperature 0 v=temper

* KLU solver: the same figures as the default in less CPU
.options klu

.control
set wr_singlescale
set wr_vecnames

* Run at the corner's supply and temperature
* Let the step grow to 1 ns while HOLD is high. Inside the symbols the error control keeps
* it near 6 ps, and a 10 ps cap moved no figure by more than 0.25 ps for five times the CPU time.
save v(clk) v(disa) v(disb) v(dumpa) v(dumpb) v(driver_supply) v(temperature)
tran 10p 349n 0 1n
wrdata window_corner.txt v(clk) v(disa) v(disb) v(dumpa) v(dumpb) v(driver_supply) v(temperature)
echo "window: corner run written"

* Run again at 1.2 V and 27 C. Set the temperature after the reset, which restores the deck's own.
alterparam vdd=1.2
reset
option temp=27
save v(clk) v(disa) v(disb) v(dumpa) v(dumpb) v(driver_supply) v(temperature)
tran 10p 349n 0 1n
wrdata window_nominal.txt v(clk) v(disa) v(disb) v(dumpa) v(dumpb) v(driver_supply) v(temperature)
echo "window: nominal run written"
.endc

.end
