* Shaping filter response from the energy store

.include ../cells/energy_store.spice
.include ../cells/shaping_filter.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib

.param vdd=1.2

* Supply and the away path of the precharge current
vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* Store A held in discharge: DIS on, DUMP off, precharge steered away
vpre_off pre_off_source 0 {vdd}
vaway away_source 0 0
vdis dis_source 0 {vdd}
vdis_b dis_b_source 0 0
vdump dump_source 0 0
vdump_b dump_b_source 0 {vdd}
rprea pre_off_source prea_n 50
rpreb pre_off_source preb_n 50
raway away_source away_n 50
rdisa dis_source disa 50
rdisa_n dis_b_source disa_n 50
rdisb dump_source disb 50
rdisb_n dump_b_source disb_n 50
rdumpa dump_source dumpa 50
rdumpa_n dump_b_source dumpa_n 50
rdumpb dump_source dumpb 50
rdumpb_n dump_b_source dumpb_n 50

* Store and filter
* A unit AC voltage on the store's ground puts the source in series with C_A,
* as the charged capacitor is during a pulse. Store B stays idle beside it,
* its open switch loading OUT as it does in use.
xstore vdd store_ground ip out prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n energy_store
vsource store_ground 0 dc 0 ac 1
xfilter out ant 0 shaping_filter
xw14 out 0 cparasitic c=20f
xwip ip 0 cparasitic c=5f

* Antenna load: pad, ESD diodes, 50 ohm
cpad ant 0 150f
xesdp vdd ant 0 diodevdd_2kv
xesdn vdd ant 0 diodevss_2kv
rantenna ant 0 50

.control
save v(ant)
ac lin 2301 0.5g 12g

* Read the response at the GPS band edges
let f = real(frequency)
let response = mag(v(ant))
meas ac response_960 find vm(ant) at=0.96e9
meas ac response_1610 find vm(ant) at=1.61e9

* Find the peak in the UWB band
let uwb = (f ge 3.1e9) and (f le 10.6e9)
let peak = vecmax(response*uwb)
let passband_peak_ghz = vecmax(f*((response*uwb) ge peak))/1e9

* Compare with the GPS band edges
let rejection_960_db = 20*log10(peak/response_960)
let rejection_1610_db = 20*log10(peak/response_1610)

* Measure the ripple over 3.5 to 8 GHz
let flat = (f ge 3.5e9) and (f le 8e9)
let flat_max = vecmax(response*flat)
let flat_min = vecmin(response*flat + peak*(1 - flat))
let passband_ripple_db = 20*log10(flat_max/flat_min)

echo "rejection_960_db = $&rejection_960_db"
echo "rejection_1610_db = $&rejection_1610_db"
echo "passband_peak_ghz = $&passband_peak_ghz"
echo "passband_ripple_db = $&passband_ripple_db"
echo "passband_peak_gain = $&peak"
.endc

.end
