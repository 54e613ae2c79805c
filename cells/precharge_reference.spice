* Precharge current reference

.subckt precharge_reference VDD VSS VREF REF_EN TRIM3 TRIM2 TRIM1 TRIM0 IP

* Invert the enable
xmenp enb REF_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xmenn enb REF_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic

* Mirror the reference 1:6
xmdiode pg pg VDD VDD sg13_lv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; V_dsat near 0.19 V leaves room at IP = 0.75 V
xmout0 IP pg VDD VDD sg13_lv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of the diode, L = 3u keeps I_P within 3% over IP
xmout1 IP pg VDD VDD sg13_lv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of the diode, L = 3u keeps I_P within 3% over IP
xmout2 IP pg VDD VDD sg13_lv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of the diode, L = 3u keeps I_P within 3% over IP
xmout3 IP pg VDD VDD sg13_lv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of the diode, L = 3u keeps I_P within 3% over IP
xmout4 IP pg VDD VDD sg13_lv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of the diode, L = 3u keeps I_P within 3% over IP
xmout5 IP pg VDD VDD sg13_lv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of the diode, L = 3u keeps I_P within 3% over IP
xmoff pg REF_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off state only

* OTA
xmtail cs pg VDD VDD sg13_lv_pmos w=7u l=3u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; tail at 0.175 of the diode current
xminp nd VREF cs VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; body at VDD raises V_th and so the output ceiling
xminn ota fb cs VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xminp
xmloadd nd nd VSS VSS sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; long for gain, V_gs near the OTA output level
xmload ota nd VSS VSS sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches xmloadd
xcc ota VSS cap_cmim w=8u l=8u ; 96 fF, phase margin above 80 degrees
xrlink ota fg VSS rsil w=1u l=0.5u b=0 ; about 12 ohm, lets a testbench open the loop here
xmgoff fg enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off state only

* Force VREF on the trim resistor
xmfol pg fg fb VSS sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; weak inversion keeps the OTA output near 0.45 V

* Kick the loop out of zero current
xmkickp kick enb VDD VDD sg13_lv_pmos w=0.5u l=30u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long for about 0.5 uA
xmkickoff kick enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off state only
xmsense kick ota VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sinks far more than xmkickp once the OTA output is up
xmkick pg kick VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls the mirror gate down in about 30 ns

* Fixed resistor
xrfixh fb rfm VSS rhigh w=1u l=2.95u b=0 ; 4.52 kohm
xrfixs rfm t3 VSS rsil w=0.5u l=236.5u b=0 ; 3.20 kohm, with the switches cancels the rhigh TC

* Trim segments of 8, 4, 2 and 1 steps
xru0h t3 u0m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru0s u0m t3s1 VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru1h t3s1 u1m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru1s u1m t3s2 VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru2h t3s2 u2m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru2s u2m t3s3 VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru3h t3s3 u3m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru3s u3m t2 VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru4h t2 u4m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru4s u4m t2s1 VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru5h t2s1 u5m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru5s u5m t1 VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru6h t1 u6m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru6s u6m t0 VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru7h t0 u7m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru7s u7m foot VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC
xru8h t0 u8m VSS rhigh w=3.6u l=0.96u b=0 ; unit, 415 ohm at minimum length
xru8s u8m foot VSS rsil w=1u l=43u b=0 ; 304 ohm, balances the rhigh TC

* Bypass the segments
xmsw3 t3 TRIM3 t2 VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; on-resistance near a tenth of its 2.9 kohm segment
xmsw2 t2 TRIM2 t1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; near a tenth of 1.4 kohm
xmsw1 t1 TRIM1 t0 VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; near a tenth of 720 ohm
xmsw0 t0 TRIM0 foot VSS sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; near a tenth of 360 ohm
xmfoot foot REF_EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 30 ohm, stops follower leakage when off

* Estimated wire loads
xcw0 VREF VSS cparasitic c=3f
xcw1 REF_EN VSS cparasitic c=3f
xcw2 TRIM3 VSS cparasitic c=2f
xcw3 TRIM2 VSS cparasitic c=2f
xcw4 TRIM1 VSS cparasitic c=2f
xcw5 TRIM0 VSS cparasitic c=2f
xcw6 IP VSS cparasitic c=5f ; route to the output pin
xcw7 enb VSS cparasitic c=3f
xcw8 pg VSS cparasitic c=12f ; route to seven mirror devices
xcw9 cs VSS cparasitic c=3f
xcw10 nd VSS cparasitic c=2f
xcw11 ota VSS cparasitic c=3f
xcw12 fg VSS cparasitic c=5f ; route along the follower fingers
xcw13 fb VSS cparasitic c=5f ; route along the follower fingers
xcw14 kick VSS cparasitic c=2f
xcw15 rfm VSS cparasitic c=3f
xcw16 t3 VSS cparasitic c=3f
xcw17 t2 VSS cparasitic c=3f
xcw18 t1 VSS cparasitic c=3f
xcw19 t0 VSS cparasitic c=3f
xcw20 foot VSS cparasitic c=3f
xcw21 t3s1 VSS cparasitic c=1f
xcw22 t3s2 VSS cparasitic c=1f
xcw23 t3s3 VSS cparasitic c=1f
xcw24 t2s1 VSS cparasitic c=1f
xcw25 u0m VSS cparasitic c=1f
xcw26 u1m VSS cparasitic c=1f
xcw27 u2m VSS cparasitic c=1f
xcw28 u3m VSS cparasitic c=1f
xcw29 u4m VSS cparasitic c=1f
xcw30 u5m VSS cparasitic c=1f
xcw31 u6m VSS cparasitic c=1f
xcw32 u7m VSS cparasitic c=1f
xcw33 u8m VSS cparasitic c=1f

.ends precharge_reference
