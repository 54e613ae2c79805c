* Precharge reference start-up and trim settling

.include ../cells/precharge_reference.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2
.param ramp_code=8

* Ramp the supply in 100 ns
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 1

* Reference voltage
vvref vref_source 0 0.2
rvref vref_source vref 10k

* Logic patterns (0 or 1, 50 ps edges)
* Only TRIM3 differs between the ramp codes 8 and 0, so ramp_code sets its first level alone.
venable_pattern enable_pattern 0 pwl(0 1 400n 1 400.05n 0 500n 0 500.05n 1 2400n 1 2400.05n 0 2600n 0 2600.05n 1
+ 3100n 1 3100.05n 0 3300n 0 3300.05n 1)
vtrim3_pattern trim3_pattern 0 pwl(0 {floor(ramp_code/8)} 900n {floor(ramp_code/8)} 900.05n 0 1400n 0 1400.05n 1
+ 2500n 1 2500.05n 0 3200n 0 3200.05n 1)
vtrim2_pattern trim2_pattern 0 pwl(0 0 1900n 0 1900.05n 1 2500n 1 2500.05n 0 3200n 0 3200.05n 1)
vtrim1_pattern trim1_pattern 0 pwl(0 0 1900n 0 1900.05n 1 2500n 1 2500.05n 0 3200n 0 3200.05n 1)
vtrim0_pattern trim0_pattern 0 pwl(0 0 1900n 0 1900.05n 1 2500n 1 2500.05n 0 3200n 0 3200.05n 1)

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

xref vdd 0 vref ref_en trim3 trim2 trim1 trim0 ip precharge_reference

* Store in hold, current taken by the dummy path.
* The stand-in is the store's away switch, body at VDD.
xsteer dummy 0 ip vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vdummy dummy 0 0

.control
* Expected currents are the tt figures ip_code8_ua, ip_code0_ua and ip_code15_ua of the
* reference_codes bench. The 25 % window below takes the slow and fast corners.
set settle_worst = 0
set overshoot_worst = 0
set valid = 1

* Ramp the supply at code 8 and at code 0
foreach code 8 0
  alterparam ramp_code = $code
  reset
  if $code = 8
    * The enable, the writes 8 to 0, 0 to 8 and 8 to 15, then the enable at codes 0 and 15.
    * Each code for an enable is written while REF_EN is low, as in the product.
    echo "supply ramp at code 8, then enables and writes"
    save i(vdummy) v(xref.fb) v(vref)
    tran 0.1n 3800n 0 0.5n
    compose event_start values 100n 500n 900n 1400n 1900n 2600n 3300n
    compose event_end values 400n 900n 1400n 1900n 2400n 3100n 3800n
    compose ip_expected values 112.1u 112.1u 71.7u 112.1u 205.3u 71.7u 205.3u
    compose event_name values 0 1 2 3 4 5 6
    set main_plot = $curplot
  else
    * The first enable pulse then comes at code 0 as well
    echo "supply ramp at code 0"
    save i(vdummy) v(xref.fb) v(vref)
    tran 0.1n 900n 0 0.5n
    compose event_start values 100n 500n
    compose event_end values 400n 900n
    compose ip_expected values 71.7u 71.7u
    compose event_name values 7 8
  end

  let ip = i(vdummy)
  let fb_error = v(xref.fb) - v(vref)
  let count = length(event_start)
  let ip_final = vector(count)
  let interval = 0
  while interval < count
    let t_start = event_start[interval]
    let t_end = event_end[interval]
    let name = event_name[interval]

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
    if settle > $settle_worst
      set settle_worst = "$&settle"
    end

    * Overshoot after a ramp or an enable, every case but the three writes
    let peak = vecmax(ip*window)
    let overshoot = 100*(peak/final - 1)
    if (name < 2) or (name > 4)
      if overshoot > $overshoot_worst
        set overshoot_worst = "$&overshoot"
      end
    end

    * Reject a reference that did not start
    if abs(final - ip_expected[interval]) > 0.25*ip_expected[interval]
      set valid = 0
    end
    if abs(error_final) > 5m
      set valid = 0
    end

    let final_ua = final*1e6
    let peak_ua = peak*1e6
    let error_mv = error_final*1e3
    echo "interval $&name: I_P $&final_ua uA, follower source $&error_mv mV off VREF, settled after $&settle ns, peak $&peak_ua uA"
    let interval = interval + 1
  end
end

let settle_ns = $settle_worst
let overshoot_pct = $overshoot_worst
if $valid = 0
  let settle_ns = 1e6
end
let ip_code8_ua = {$main_plot}.ip_final[1]*1e6
let ip_code0_ua = {$main_plot}.ip_final[2]*1e6
let ip_code15_ua = {$main_plot}.ip_final[4]*1e6
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "ip_code8_ua = $&ip_code8_ua"
echo "ip_code0_ua = $&ip_code0_ua"
echo "ip_code15_ua = $&ip_code15_ua"
.endc

.end
