* Window bias loop, start-up and drift

.include ../cells/window_bias.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2
.param enable_step=0
.param supply_ramp=0

* Supply, ramped in 100 ns for the start-up
vsupply supply 0 pwl(0 {vdd*(1-supply_ramp)} 100n {vdd})
rsupply supply vdd 1

* Enable, rising at 100 ns for the enable step, tied to the supply otherwise
venable_pattern enable_pattern 0 pwl(0 {1-enable_step} 100n {1-enable_step} 100.05n 1)
benable enable_drive 0 v = v(vdd)*v(enable_pattern)
renable enable_drive ref_en 100

xbias vdd 0 ref_en vbp window_bias

* One starved source of the driver, drain held mid-ramp
* Scale the drain with the supply, so that it never forward-biases the drain junction during the ramp.
xcopy drain vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.12p ad=5.44p ps=42.12u pd=36.72u
vdrain drain drain_drive 0
bdrain drain_drive 0 v = 0.5*v(supply)/{vdd}
xwire vbp 0 cparasitic c=5f

* Double injection across the link from the OTA output (xbias.ota) to the follower gate (xbias.fg).
* The probe source shorts the 12 ohm link, which is negligible against the node impedances.
vprobe xbias.fg xbias.ota dc 0 ac 0
iprobe 0 xbias.fg dc 0 ac 0

* Simulator temperature as a node
btemperature temperature 0 v=temper

.control
set valid = 1
set bias_settle_ns = 1e6
set bias_settle_ramp_ns = 1e6
set bias_startup_ns = 1e6
set bias_drift_pct = 1e6

* Operate at the corner
op
set corner_plot = $curplot
let copy = i(vdrain)
let ratio = i(vdrain)/v(vdd)
let celsius = v(temperature)
let current_ua = copy*1e6
let fb_error_mv = 1000*(v(xbias.fb) - v(xbias.vset))
let margin_high = v(xbias.cs) - @n.xbias.xminn.nsg13_lv_pmos[vdss] - v(xbias.ota)
let margin_low = v(xbias.ota) - @n.xbias.xmload.nsg13_lv_nmos[vdss]
let headroom = 1000*min(margin_high, margin_low)
set corner_celsius = "$&celsius"
set bias_current_ua = "$&current_ua"
set bias_ota_margin_mv = "$&headroom"
echo "corner: $corner_celsius C, copy $bias_current_ua uA, fb $&fb_error_mv mV off vset, OTA headroom $bias_ota_margin_mv mV"

* Reject a loop that has not started, whose error would be near vset (about 300 mV)
if abs(fb_error_mv) > 30
  echo "Error: the loop holds fb $&fb_error_mv mV off vset, so it has not started"
end

* Inject voltage
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1k 10g
let voltage_ratio = -v(xbias.ota)/v(xbias.fg)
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
let ugf = f_before*exp(fraction*ln(f_after/f_before))/1e6
let pm = 180 + loop_phase[count-1] + fraction*(loop_phase[count] - loop_phase[count-1])
let dc_gain = mag(loop_gain[0])
set bias_phase_margin_deg = "$&pm"
set bias_unity_gain_mhz = "$&ugf"
echo "loop: gain $&dc_gain, crossing $bias_unity_gain_mhz MHz, margin $bias_phase_margin_deg deg"

* Settle after the enable, then after the supply ramp
* Both are timed from 100 ns to the last exit from 1 % of the corner's operating point.
foreach case 1 2
  if $case = 1
    alterparam enable_step = 1
    set case_name = "enable"
  else
    alterparam enable_step = 0
    alterparam supply_ramp = 1
    set case_name = "supply ramp"
  end
  reset
  save i(vdrain) v(temperature)
  tran 0.1n 700n 0 0.5n
  let final = {$corner_plot}.copy
  let outside = abs(i(vdrain) - final) gt 0.01*abs(final)
  let settle = (vecmax(outside*time) - 100n)*1e9
  let last = length(time) - 1
  let end_ua = i(vdrain)[last]*1e6
  let run_celsius = v(temperature)[last]
  echo "$case_name: $&run_celsius C, copy $&end_ua uA at 700 ns, settled after $&settle ns"
  if outside[last]
    set valid = 0
  end
  if abs(run_celsius - $corner_celsius) > 0.01
    echo "Error: the transient ran at $&run_celsius C, not $corner_celsius C"
  end
  if $case = 1
    set bias_settle_ns = "$&settle"
  else
    set bias_settle_ramp_ns = "$&settle"
  end
end
if $valid = 1
  let worst = max($bias_settle_ns, $bias_settle_ramp_ns)
  set bias_startup_ns = "$&worst"
else
  echo "the copy current did not settle by 700 ns"
end

* Operate at 27 C and 1.2 V, same process and passives
* Set the temperature after the reset, which restores the deck's own.
alterparam vdd = 1.2
alterparam supply_ramp = 0
reset
option temp = 27
op
let nominal_celsius = v(temperature)
let nominal_ua = i(vdrain)*1e6
echo "nominal: $&nominal_celsius C, copy $&nominal_ua uA"
if abs(nominal_celsius - 27) > 0.01
  echo "Error: the nominal point ran at $&nominal_celsius C, not 27 C"
else
  let drift = 100*({$corner_plot}.ratio/(i(vdrain)/v(vdd)) - 1)
  set bias_drift_pct = "$&drift"
end

echo "bias_phase_margin_deg = $bias_phase_margin_deg"
echo "bias_unity_gain_mhz = $bias_unity_gain_mhz"
echo "bias_ota_margin_mv = $bias_ota_margin_mv"
echo "bias_current_ua = $bias_current_ua"
echo "bias_settle_ns = $bias_settle_ns"
echo "bias_settle_ramp_ns = $bias_settle_ramp_ns"
echo "bias_startup_ns = $bias_startup_ns"
echo "bias_drift_pct = $bias_drift_pct"
.endc

.end
