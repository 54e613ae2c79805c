* Precharge reference trim codes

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
xsteer dummy steer ip vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vdummy dummy 0 0
vsteer steer 0 0

.control
let ip_table = vector(16)
let valid = 1
let worst_error_mv = 0

* Sweep the codes
let index = 0
while index < 16
  alterparam code = $&index
  reset
  op
  let ip_table[index] = i(vdummy)
  let error_mv = 1000*(v(xref.fb) - v(vref))
  if abs(error_mv) > abs(worst_error_mv)
    let worst_error_mv = error_mv
  end

  * Reject an operating point in which the loop did not take hold
  if abs(error_mv) > 5
    let valid = 0
  end
  let ip_ua = ip_table[index]*1e6
  echo "ip_code{$&index}_ua = $&ip_ua"
  let index = index + 1
end

* Steps and span in dB of PSD, which follows I_P squared
let ratio = ip_table[1,15]/ip_table[0,14]
let max_step_db = 20*log10(vecmax(ratio))
let min_step_db = 20*log10(vecmin(ratio))
let span_db = 20*log10(ip_table[15]/ip_table[0])
let span_ratio = ip_table[15]/ip_table[0]
if valid = 0
  let max_step_db = 1e6
  let span_db = 0
end
echo "worst follower source error $&worst_error_mv mV off VREF"
echo "max_step_db = $&max_step_db"
echo "min_step_db = $&min_step_db"
echo "span_db = $&span_db"
echo "span_ratio = $&span_ratio"

* Mirror headroom at the highest code, 1.08 V and IP held at 0.75 V.
* IP sits one source-gate drop above the switch gate, so the gate is moved twice to put IP there.
alterparam code = 15
alterparam vdd = 1.08
reset
repeat 2
  op
  let steer_bias = v(steer) + 0.75 - v(ip)
  alter vsteer dc = $&steer_bias
end
op
let ip_held_mv = 1000*v(ip)
let ip_held_ua = i(vdummy)*1e6
let mirror_margin_mv = 1000*(v(vdd) - v(ip) - @n.xref.xmout0.nsg13_lv_pmos[vdss])
echo "code 15 at 1.08 V: IP at $&ip_held_mv mV, I_P $&ip_held_ua uA"
echo "mirror_margin_mv = $&mirror_margin_mv"
.endc

.end
