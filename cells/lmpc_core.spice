* LMPC core
* The drawn core: the two-store energy store and its precharge reference.

.subckt lmpc_core VDD VSS VREF REF_EN TRIM3 TRIM2 TRIM1 TRIM0 OUT PREA_N PREB_N AWAY_N DISA DISA_N DISB DISB_N DUMPA DUMPA_N DUMPB DUMPB_N
xreference VDD VSS VREF REF_EN TRIM3 TRIM2 TRIM1 TRIM0 ip precharge_reference
xstore VDD VSS ip OUT PREA_N PREB_N AWAY_N DISA DISA_N DISB DISB_N DUMPA DUMPA_N DUMPB DUMPB_N energy_store
.ends lmpc_core
