* argpulsetrim macro
* The logic is the gate netlist that make builds from rtl/tx_control.sv.

.subckt argpulsetrim VDD VSS VREF CLK DATA EN RESET_N TRIM_WE TRIM_D3 TRIM_D2 TRIM_D1 TRIM_D0 ANT
xcontrol CLK DATA EN RESET_N TRIM_WE TRIM_D3 TRIM_D2 TRIM_D1 TRIM_D0 send hold trim3 trim2 trim1 trim0 ref_en VDD VSS tx_control
xdriver CLK send hold VDD VSS ref_en prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n pulse_driver
xcore VDD VSS VREF ref_en trim3 trim2 trim1 trim0 out prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n lmpc_core
xfilter out ANT VSS shaping_filter

* wire loads between the blocks
xw1 send VSS cparasitic c=5f
xw2 hold VSS cparasitic c=5f
xw3 ref_en VSS cparasitic c=5f
xw4 trim3 VSS cparasitic c=3f
xw5 trim2 VSS cparasitic c=3f
xw6 trim1 VSS cparasitic c=3f
xw7 trim0 VSS cparasitic c=3f
xw8 prea_n VSS cparasitic c=8f
xw9 preb_n VSS cparasitic c=8f
xw10 away_n VSS cparasitic c=8f
xw11 disa VSS cparasitic c=15f
xw12 disa_n VSS cparasitic c=15f
xw13 disb VSS cparasitic c=15f
xw14 disb_n VSS cparasitic c=15f
xw15 dumpa VSS cparasitic c=15f
xw16 dumpa_n VSS cparasitic c=15f
xw17 dumpb VSS cparasitic c=15f
xw18 dumpb_n VSS cparasitic c=15f
xw19 out VSS cparasitic c=20f
.ends argpulsetrim
