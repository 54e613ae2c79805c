* Precharge reference noise

.include ../cells/precharge_reference.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=1.2
.param code=8

* Supply, reference and logic inputs
* The bench's source resistors are noiseless, so that only the reference and the switch are counted.
vsupply supply 0 {vdd}
rsupply supply vdd 1 noisy=0
vvref vref_source 0 dc 0.2 ac 1
rvref vref_source vref 10k noisy=0
venable enable_source 0 {vdd}
renable enable_source ref_en 100 noisy=0
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_source trim3 100 noisy=0
rtrim2 trim2_source trim2 100 noisy=0
rtrim1 trim1_source trim1 100 noisy=0
rtrim0 trim0_source trim0 100 noisy=0

xref vdd 0 vref ref_en trim3 trim2 trim1 trim0 ip precharge_reference

* Store in hold, current taken by the dummy path.
* The stand-in is the store's away switch, body at VDD.
xsteer dummy steer ip vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vdummy dummy 0 0
vsteer steer 0 0

* Sense the output current as a voltage
* .noise only takes a voltage output. The CCVS gives exactly 1 V per A of the current in vdummy,
* adds no noise of its own and does not load the branch.
hsense sense 0 vdummy 1

.control
set num_threads=1

* Keep the sparse solver, because KLU breaks .noise
option sparse

* Take I_P at the operating point
op
let ip_bias = i(vdummy)
let ip_ua = ip_bias*1e6
let error_mv = 1000*(v(xref.fb) - v(vref))
echo "follower source $&error_mv mV off VREF"
echo "ip_ua = $&ip_ua"

* Leave out the bias file when the loop did not take hold, so that the post step fails
if abs(error_mv) > 5
  echo "reference_noise: the loop did not take hold, no bias written"
else
  echo "$&ip_bias" > noise_ip.txt
end

* Run the noise analysis and write S_I as its root
noise v(sense) vvref dec 40 1k 10G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
echo "reference_noise: spectrum written"
.endc

.end
