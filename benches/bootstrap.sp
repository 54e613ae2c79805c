* Discharge switch bootstrap at 50 Mpps

.include ../cells/pulse_driver.spice
.include ../cells/energy_store.spice
.include ../cells/shaping_filter.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib

.param vdd=1.2
.param vc=0.67

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* Precharge current for the wanted V_C over one 20 ns symbol, from a
* high-impedance bench source in place of the reference
iprecharge vdd ip {4p*vc/20n}
rsource ip vdd 1meg

* Hold for 10 ns, then a 50 MHz clock and every symbol a one
vhold hold_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rhold hold_source hold 50
vclock clock_source 0 pulse(0 {vdd} 20n 50p 50p 9.95n 20n)
rclock clock_source clk 50
vsend send_source 0 {vdd}
rsend send_source send 50

* Driver, store and filter
xdriver clk send hold vdd 0 prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n pulse_driver
xstore vdd 0 ip out prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n energy_store
xfilter out ant 0 shaping_filter

* Wire loads, as in the macro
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

* Antenna load: pad, ESD diodes, 50 ohm
cpad ant 0 150f
xesdp vdd ant 0 diodevdd_2kv
xesdn vdd ant 0 diodevss_2kv
rantenna ant 0 50

.control
save v(clk) v(disa) v(disb) v(disa_n) v(disb_n) v(xstore.csa) v(xstore.csb) v(out) v(ant)
+ @n.xstore.xmdisa.nsg13_lv_nmos[vth] @n.xstore.xmdisb.nsg13_lv_nmos[vth]
tran 1p 125n 0 5p

* Take the fourth and fifth pulses, one from each store
meas tran vc_a find v(xstore.csa) at=79.9n
meas tran vc_b find v(xstore.csb) at=99.9n
meas tran out_peak_a max v(out) from=80n to=82n
meas tran t_peak_a when v(out)=out_peak_a from=80n to=82n
meas tran out_peak_b max v(out) from=100n to=102n
meas tran t_peak_b when v(out)=out_peak_b from=100n to=102n
meas tran gate_a find v(disa) at=t_peak_a
meas tran store_a find v(xstore.csa) at=t_peak_a
meas tran vth_a find @n.xstore.xmdisa.nsg13_lv_nmos[vth] at=t_peak_a
meas tran gate_b find v(disb) at=t_peak_b
meas tran store_b find v(xstore.csb) at=t_peak_b
meas tran vth_b find @n.xstore.xmdisb.nsg13_lv_nmos[vth] at=t_peak_b
let overdrive_a = gate_a - min(out_peak_a, store_a) - vth_a
let overdrive_b = gate_b - min(out_peak_b, store_b) - vth_b
echo "overdrive_a_v = $&overdrive_a"
echo "overdrive_b_v = $&overdrive_b"

* Find the largest voltage across any switch gate oxide
let stress_a = max(vecmax(v(disa) - v(out)), vecmax(v(disa) - v(xstore.csa)))
let stress_b = max(vecmax(v(disb) - v(out)), vecmax(v(disb) - v(xstore.csb)))
let stress_dummy = max(vecmax(v(disa_n) - v(out)), vecmax(v(disb_n) - v(out)))
echo "gate_stress_a_v = $&stress_a"
echo "gate_stress_b_v = $&stress_b"
echo "dummy_stress_v = $&stress_dummy"
wrdata bootstrap_ant.txt v(ant)
wrdata bootstrap_dis.txt v(disa) v(disb) v(out) v(xstore.csa) v(xstore.csb)
.endc

.end
