* SEND setup and hold at the pulse driver, 1 Gpps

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
.param lead=400p

* Supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vvref vref_source 0 0.2
rvref vref_source vref 10k

* Reference enabled from the start, so that the operating point holds the
* settled I_P and no 300 ns settling run is needed. Code 8.
venable enable_source 0 {vdd}
renable enable_source ref_en 50
vtrim3 trim3_source 0 {vdd}
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50

* Hold for 0.5 ns
vhold hold_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rhold hold_source hold 50

* Clock from 1 ns, 1 ns period
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rclock clock_source clk 50

* Symbols 11000 (warm-up) with edges 250 ps ahead of their clock edge, then
* 101 from 6 ns with edges lead ahead
vsend send_source 0 pwl(0 0 0.75n 0 0.8n {vdd} 2.75n {vdd} 2.8n 0
+ {6n-lead} 0 {6.05n-lead} {vdd} {7n-lead} {vdd} {7.05n-lead} 0
+ {8n-lead} 0 {8.05n-lead} {vdd} {9n-lead} {vdd} {9.05n-lead} 0)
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

* Start the operating point with the antenna at ground, or the ESD diodes
* stop it from converging at ss and -40 C
.nodeset v(ant)=0 v(out)=0

* Antenna load: pad, ESD diodes, 50 ohm
cpad ant 0 150f
xesdp vdd ant 0 diodevdd_2kv
xesdn vdd ant 0 diodevss_2kv
rantenna ant 0 50

.control
set num_threads=1
save v(clk) v(send) v(disa) v(disb) v(ant) v(vdd)

* Reference run with every SEND edge 400 ps ahead
tran 1p 8n 0 2p
* Either store may fire, so the two DIS gates are taken together
let dis = v(disa) + v(disb)
let half = 0.5*v(vdd)[0]
set half = "$&half"
meas tran clk_edge when v(clk)=$half rise=1 td=5.8n
meas tran dis_rise when dis=$half rise=1 td=6n
meas tran dis_fall when dis=$half fall=1 td=6n
let p_ant = v(ant)*v(ant)/50
meas tran one_area integ dis from=6n to=7n
meas tran one_energy integ p_ant from=6n to=7n
set ref_area = "$&one_area"
set ref_energy = "$&one_energy"
let dis_width_ps = (dis_fall - dis_rise)/1p
let dis_close_ps = (dis_fall - clk_edge)/1p
echo "send_setup: reference DIS area $ref_area V s, antenna energy $ref_energy J"
echo "dis_width_ps = $&dis_width_ps"
echo "dis_close_ps = $&dis_close_ps"

* Move lead down for setup, then up for hold, in 100 ps steps until a run
* fails, then halve the interval down to 2 ps. A pass keeps the DIS area and
* the antenna energy of the one at 6 ns within 1 %, and gives the zeros at 5
* and 7 ns less than 1 % of its DIS area. The time step is held to 2 ps, since
* the gear damping of the antenna ringing moves the energy by up to 1 % at
* 5 ps and by less than 0.1 % at 2 ps.
foreach sense -1 1
  set good = 400p
  set bad = 0
  set bracketed = 0
  set best = none
  repeat 16
    let trial = $bracketed*($good + $bad)/2 + (1 - $bracketed)*($good + $sense*100p)
    set trial = "$&trial"
    alterparam lead = $trial
    reset
    tran 1p 8n 0 2p
    let dis = v(disa) + v(disb)
    meas tran clk_edge when v(clk)=$half rise=1 td=5.8n
    meas tran send_rise when v(send)=$half rise=1 td=4.9n
    meas tran send_fall when v(send)=$half fall=1 td=5.9n
    let p_ant = v(ant)*v(ant)/50
    meas tran one_area integ dis from=6n to=7n
    meas tran one_energy integ p_ant from=6n to=7n
    meas tran before_area integ dis from=5n to=6n
    meas tran after_area integ dis from=7n to=8n
    let area_change = abs(one_area/$ref_area - 1)
    let energy_change = abs(one_energy/$ref_energy - 1)
    let before_ratio = before_area/$ref_area
    let after_ratio = after_area/$ref_area
    let setup_ps = (clk_edge - send_rise)/1p
    let hold_ps = (send_fall - clk_edge)/1p
    echo "send_setup: SEND $&setup_ps ps ahead, $&hold_ps ps after, area change $&area_change, energy change $&energy_change, zeros $&before_ratio $&after_ratio"
    let pass = area_change le 0.01 and energy_change le 0.01 and before_ratio le 0.01 and after_ratio le 0.01
    if pass
      set good = "$trial"
      if $sense lt 0
        set best = "$&setup_ps"
      else
        set best = "$&hold_ps"
      end
    else
      set bad = "$trial"
      set bracketed = 1
    end
    let done = $bracketed*(abs($good - $bad) lt 2.5p)
    if done
      break
    end
    destroy all
  end
  destroy all
  if $sense lt 0
    set setup_result = "$best"
  else
    set hold_result = "$best"
  end
end
echo "send_setup_ps = $setup_result"
echo "send_hold_ps = $hold_result"
.endc

.end
