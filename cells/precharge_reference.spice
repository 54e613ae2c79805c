* Precharge current reference

.subckt precharge_reference VDD VSS VREF REF_EN TRIM3 TRIM2 TRIM1 TRIM0 IP

* Invert the enable
xmenp enb REF_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xmenn enb REF_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic

* Mirror the reference 1:6
* L = 2.2u keeps the gate pole near 23 ns at code 0, against 44 ns at 3u, so that every code settles
* within 300 ns. I_P then falls by at most 3.2 % from IP = 0.2 V to 0.75 V (2.6 % at 3u).
xmdiode pg pg VDD VDD sg13_lv_pmos w=29.2u l=2.2u ng=4 as=7.738p ad=5.548p ps=45.92u pd=30.72u ; V_dsat near 0.23 V at code 15 leaves at least 60 mV at IP = 0.75 V and 1.08 V
xmout0 IP pg VDD VDD sg13_lv_pmos w=29.2u l=2.2u ng=4 as=7.738p ad=5.548p ps=45.92u pd=30.72u ; copy of the diode
xmout1 IP pg VDD VDD sg13_lv_pmos w=29.2u l=2.2u ng=4 as=7.738p ad=5.548p ps=45.92u pd=30.72u ; copy of the diode
xmout2 IP pg VDD VDD sg13_lv_pmos w=29.2u l=2.2u ng=4 as=7.738p ad=5.548p ps=45.92u pd=30.72u ; copy of the diode
xmout3 IP pg VDD VDD sg13_lv_pmos w=29.2u l=2.2u ng=4 as=7.738p ad=5.548p ps=45.92u pd=30.72u ; copy of the diode
xmout4 IP pg VDD VDD sg13_lv_pmos w=29.2u l=2.2u ng=4 as=7.738p ad=5.548p ps=45.92u pd=30.72u ; copy of the diode
xmout5 IP pg VDD VDD sg13_lv_pmos w=29.2u l=2.2u ng=4 as=7.738p ad=5.548p ps=45.92u pd=30.72u ; copy of the diode
xmoff pg REF_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off state only

* OTA
xmtail cs pg VDD VDD sg13_lv_pmos w=5.1u l=2.2u ng=1 as=1.734p ad=1.734p ps=10.88u pd=10.88u ; tail at 0.175 of the diode current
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
* The kick lifts the OTA output to near its working level and pulls the mirror gate only gently,
* so the follower takes over before the mirror gate passes its final value.
xmkickp kick enb VDD VDD sg13_lv_pmos w=0.5u l=15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long for about 1 uA, which xmsense still overcomes at fast
xmkickoff kick enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off state only
xmsense kick ota VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, ends the kick below the OTA's working output level at every corner
xmkickota VDD kick ota VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower, lifts the OTA output to 0.3 V in about 35 ns at tt
xmkick pg kick VSS VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, so that the kick stops short of the code 0 gate level at slow

* Fixed resistor
xrfixh fb rfm VSS rhigh w=1u l=1.99u b=0 ; 3.10 kohm, 57 % of the 5.44 kohm fixed part
xrfixs rfm t3 VSS rsil w=0.5u l=172.5u b=0 ; 2.34 kohm, cancels the rhigh TC

* Trim segments, weighted above binary so that the carry steps grow with the resistance
xrs3h t3 m3 VSS rhigh w=1u l=2.28u b=0 ; 3.54 kohm of the 6.21 kohm segment
xrs3s m3 t2 VSS rsil w=0.5u l=197.3u b=0 ; 2.67 kohm, same mix as the fixed part
xrs2h t2 m2 VSS rhigh w=1u l=1.01u b=0 ; 1.65 kohm of the 2.92 kohm segment
xrs2s m2 t1 VSS rsil w=0.5u l=93.0u b=0 ; 1.27 kohm, same mix as the fixed part
xrs1h t1 m1 VSS rhigh w=3.6u l=1.91u b=0 ; 784 ohm of the 1.37 kohm segment
xrs1s m1 t0 VSS rsil w=0.5u l=42.5u b=0 ; 590 ohm, same mix as the fixed part
xrs0h t0 m0 VSS rhigh w=4.2u l=1u b=0 ; 370 ohm of the 648 ohm segment, wide to stay above minimum length
xrs0s m0 foot VSS rsil w=0.5u l=19.4u b=0 ; 279 ohm, same mix as the fixed part

* Bypass the segments
xmsw3 t3 TRIM3 t2 VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; on-resistance near 3 % of its segment
xmsw2 t2 TRIM2 t1 VSS sg13_lv_nmos w=7.4u l=0.13u ng=2 as=2.516p ad=1.406p ps=16.16u pd=8.16u ; near 3 % of its segment
xmsw1 t1 TRIM1 t0 VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; near 3 % of its segment
xmsw0 t0 TRIM0 foot VSS sg13_lv_nmos w=33u l=0.13u ng=4 as=8.745p ad=6.27p ps=51.62u pd=34.52u ; near 3 % of its segment
xmfoot foot REF_EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 30 ohm, stops follower leakage when off

.ends precharge_reference
