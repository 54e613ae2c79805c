* LMPC core start-up and trim settling, store held

.include ../cells/lmpc_core.spice
.include ../cells/energy_store.spice
.include ../cells/precharge_reference.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2

* Ramp the supply in 100 ns
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 1

* Reference voltage
vvref vref_source 0 0.2
rvref vref_source vref 10k

* Logic patterns (0 or 1, 50 ps edges): enable off from 400 to 500 ns, codes 8, 0, 8, 15
venable_pattern enable_pattern 0 pwl(0 1 400n 1 400.05n 0 500n 0 500.05n 1)
vtrim3_pattern trim3_pattern 0 pwl(0 1 900n 1 900.05n 0 1400n 0 1400.05n 1)
vtrim2_pattern trim2_pattern 0 pwl(0 0 1900n 0 1900.05n 1)
vtrim1_pattern trim1_pattern 0 pwl(0 0 1900n 0 1900.05n 1)
vtrim0_pattern trim0_pattern 0 pwl(0 0 1900n 0 1900.05n 1)

* Scale the patterns by the supply so that they follow the ramp
benable enable_drive 0 v = v(vdd)*v(enable_pattern)
btrim3 trim3_drive 0 v = v(vdd)*v(trim3_pattern)
btrim2 trim2_drive 0 v = v(vdd)*v(trim2_pattern)
btrim1 trim1_drive 0 v = v(vdd)*v(trim1_pattern)
btrim0 trim0_drive 0 v = v(vdd)*v(trim0_pattern)
renable enable_drive ref_en 100
rtrim3 trim3_drive trim3 100
rtrim2 trim2_drive trim2 100
rtrim1 trim1_drive trim1 100
rtrim0 trim0_drive trim0 100

* Hold the store: C_A precharges and is joined to OUT, C_B is dumped
rhigh_level vdd high 100
rlow_level low 0 100

xdut vdd 0 vref ref_en trim3 trim2 trim1 trim0 out
+ low high high
+ high low low high
+ low high high low
+ lmpc_core

* Sink OUT into 0 V, so that the current through vout is I_P
rout out sense 10
vout sense 0 0

.control
save i(vout) v(xdut.xreference_fb) v(vref)
tran 0.1n 2400n 0 0.5n

* Intervals after the ramp, the enable and the three trim writes (codes 8, 8, 0, 8, 15).
* The expected currents are the tt code sweep's CURRENT_UA in scripts/trim_ratios.py
* (codes 8, 0 and 15), which includes the bypass switches' on-resistance.
compose event_start values 100n 500n 900n 1400n 1900n
compose event_end values 400n 900n 1400n 1900n 2400n
compose ip_expected values 112.111u 112.111u 71.783u 112.111u 205.096u

let ip = i(vout)
let fb_error = v(xdut.xreference_fb) - v(vref)
let settle_ns = 0
let valid = 1
let ip_final = vector(5)
let interval = 0
while interval < 5
  let t_start = event_start[interval]
  let t_end = event_end[interval]

  * Take the final value 1 ns before the next event
  let before_end = time le (t_end - 1n)
  let last = mean(before_end)*length(before_end) - 1
  let final = ip[last]
  let error_final = fb_error[last]
  let ip_final[interval] = final

  * Find the last exit from the 1% band
  let outside = abs(ip - final) gt 0.01*abs(final)
  let window = (time ge t_start) and (time lt t_end)
  let settle = (vecmax(outside*window*time) - t_start)*1e9
  if settle < 0
    let settle = 0
  end
  if settle > settle_ns
    let settle_ns = settle
  end

  * Reject a core whose reference did not start or missed its code
  if abs(final - ip_expected[interval]) > 0.25*ip_expected[interval]
    let valid = 0
  end
  if abs(error_final) > 5m
    let valid = 0
  end

  let final_ua = final*1e6
  let error_mv = error_final*1e3
  echo "interval $&interval: I_P $&final_ua uA, follower source $&error_mv mV off VREF, settled after $&settle ns"
  let interval = interval + 1
end

if valid = 0
  let settle_ns = 1e6
end
let ip_code8_ua = ip_final[1]*1e6
let ip_code0_ua = ip_final[2]*1e6
let ip_code15_ua = ip_final[4]*1e6
echo "settle_ns = $&settle_ns"
echo "ip_code8_ua = $&ip_code8_ua"
echo "ip_code0_ua = $&ip_code0_ua"
echo "ip_code15_ua = $&ip_code15_ua"
.endc

.end
