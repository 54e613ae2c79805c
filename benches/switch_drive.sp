* Discharge switch drive at 50 Mpps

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
.param code=15

* Supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vvref vref_source 0 0.2
rvref vref_source vref 10k

* Enable at 10 ns, code set by the run
venable enable_source 0 pwl(0 0 10n 0 10.05n {vdd})
renable enable_source ref_en 50
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50

* Hold for 310 ns while the reference settles, then a 50 MHz clock and every symbol a one
vhold hold_source 0 pwl(0 {vdd} 320n {vdd} 320.05n 0)
rhold hold_source hold 50
vclock clock_source 0 pulse(0 {vdd} 330n 50p 50p 9.95n 20n)
rclock clock_source clk 50
vsend send_source 0 {vdd}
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

* Replica of one discharge switch finger at the firing gate and OUT, for its
* threshold with OUT as the source; it loads nothing in the circuit
egate replica_gate 0 vol='v(disa) + v(disb)'
esource replica_source 0 out 0 1
edrain replica_drain replica_source vol='0.01'
xreplica replica_drain replica_gate replica_source 0 sg13_lv_nmos w=7u l=0.13u as=1.33p ad=1.33p ps=7.38u pd=7.38u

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
set num_threads=1

* Run the top code, then code 1 for a store voltage near a third of it
foreach run 15 1
  alterparam code = $run
  reset
  save v(clk) v(disa) v(disb) v(disa_n) v(disb_n) v(out) v(ant) v(replica_gate) @n.xreplica.nsg13_lv_nmos[vth]
  save v(dumpa) v(dumpb) v(dumpa_n) v(dumpb_n) v(xcore.xstore.csa) v(xcore.xstore.csb)
  tran 1p 412n 0 250p

  * Take the gate drive at the peak of OUT in the pulse at 390 ns
  meas tran out_peak max v(out) from=390n to=392n
  let near_peak = 0.999*out_peak
  meas tran peak_time when v(out)=$&near_peak rise=1 from=390n to=392n
  meas tran gate_at_peak find v(replica_gate) at=peak_time
  meas tran vth_at_peak find @n.xreplica.nsg13_lv_nmos[vth] at=peak_time
  let overdrive = gate_at_peak - out_peak - vth_at_peak
  echo "switch_drive: code $run, OUT peak $&out_peak V, gate $&gate_at_peak V, threshold $&vth_at_peak V"
  echo "overdrive_$run = $&overdrive"
  let stress = vecmax(v(replica_gate) - v(out))
  echo "gate_stress_$run = $&stress"
  wrdata switch_drive_{$run}_clk.txt v(clk)
  wrdata switch_drive_{$run}_ant.txt v(ant)

  * Gates and channels of every switch and dummy on the stores, for their oxide stress
  wrdata switch_drive_{$run}_stress.txt v(disa) v(disa_n) v(dumpa) v(dumpa_n) v(xcore.xstore.csa) v(disb) v(disb_n) v(dumpb) v(dumpb_n) v(xcore.xstore.csb) v(out)
  echo "switch_drive: code $run written"
  destroy all
end
.endc

.end
