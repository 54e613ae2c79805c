* Precharge reference loop gain

.include ../cells/precharge_reference.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2
.param code=8

* Supply, reference and logic inputs
vsupply supply 0 {vdd}
rsupply supply vdd 1
vvref vref_source 0 0.2
rvref vref_source vref 10k
venable enable_source 0 {vdd}
renable enable_source ref_en 100
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_source trim3 100
rtrim2 trim2_source trim2 100
rtrim1 trim1_source trim1 100
rtrim0 trim0_source trim0 100

xref vdd 0 vref ref_en trim3 trim2 trim1 trim0 ip precharge_reference

* Store in hold, current taken by the dummy path.
* The stand-in is the store's away switch, body at VDD.
xsteer dummy 0 ip vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vdummy dummy 0 0

* Double injection across the link from the OTA output (xref.ota) to the follower gate (xref.fg).
* The probe source shorts the 12 ohm link, which is negligible against the node impedances.
vprobe xref.fg xref.ota dc 0 ac 0
iprobe 0 xref.fg dc 0 ac 0

.control
let phase_margin_deg = 1000
let unity_gain_mhz = 0
let ota_margin_mv = 1e6
let headroom = 0
let ip_ua = 0

foreach code 0 8 15
  alterparam code = $code
  reset
  op

  * Margin is the smaller of V(cs) - V_dsat(xminn) - V(ota) and V(ota) - V_dsat(xmload).
  let margin_high = v(xref.cs) - @n.xref.xminn.nsg13_lv_pmos[vdss] - v(xref.ota)
  let margin_low = v(xref.ota) - @n.xref.xmload.nsg13_lv_nmos[vdss]
  let headroom = 1000*min(margin_high, margin_low)
  let ip_ua = i(vdummy)*1e6
  if headroom < ota_margin_mv
    let ota_margin_mv = headroom
  end

  * Inject voltage
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 10g
  let voltage_ratio = -v(xref.ota)/v(xref.fg)
  set voltage_plot = $curplot

  * Inject current
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g
  let current_ratio = i(vprobe)/(1 - i(vprobe))

  * Combine the two injections
  let tv = {$voltage_plot}.voltage_ratio
  let ti = current_ratio
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi

  * Interpolate the unity-gain crossing
  let above = loop_db ge 0
  let count = mean(above)*length(above)
  let db_before = loop_db[count-1]
  let db_after = loop_db[count]
  let fraction = db_before/(db_before - db_after)
  let f_before = real(frequency[count-1])
  let f_after = real(frequency[count])
  let ugf = f_before*exp(fraction*ln(f_after/f_before))
  let phase = loop_phase[count-1] + fraction*(loop_phase[count] - loop_phase[count-1])
  let pm = 180 + phase
  let dc_gain = mag(loop_gain[0])
  echo "code $code: I_P $&ip_ua uA, loop gain $&dc_gain, crossing $&ugf Hz, margin $&pm deg, OTA headroom $&headroom mV"

  if pm < phase_margin_deg
    let phase_margin_deg = pm
    let unity_gain_mhz = ugf/1e6
  end
end

echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "ota_margin_mv = $&ota_margin_mv"
.endc

.end
