* LMPC core
* The drawn core: the energy store and its precharge reference.

.subckt lmpc_core VDD VSS VREF REF_EN TRIM3 TRIM2 TRIM1 TRIM0 OUT PRE PRE_B DIS DIS_B DUMP DUMP_B
xreference VDD VSS VREF REF_EN TRIM3 TRIM2 TRIM1 TRIM0 ip precharge_reference
xstore VDD VSS ip OUT PRE PRE_B DIS DIS_B DUMP DUMP_B energy_store
.ends lmpc_core
