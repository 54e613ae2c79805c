* Window bias

.subckt window_bias VDD VSS REF_EN VBP

* invert the enable
xmenp enb REF_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic
xmenn enb REF_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic

* divide VDD by four
xmdivon dtop enb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 1 kohm, 0.2 % of the divider
xrdiv1 dtop d1 VSS rhigh w=0.5u l=50u b=0
xrdiv2 d1 d2 VSS rhigh w=0.5u l=50u b=0
xrdiv3 d2 vset VSS rhigh w=0.5u l=50u b=0
xrdiv4 vset VSS VSS rhigh w=0.5u l=50u b=0

* OTA with a resistor tail, so that it has no zero-current state
xmtailon tailtop enb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off state only
xrtail tailtop cs VSS rhigh w=0.5u l=40u b=0
xminp nd vset cs VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; body at VDD lifts the output ceiling
xminn ota fb cs VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xminp
xmloadd nd nd VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmload ota nd VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmloadd
xcc ota VSS cap_cmim w=5u l=5u ; 38 fF, dominant pole
xmotaoff ota enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off state only
xrlink ota fg VSS rsil w=1u l=0.5u b=0 ; about 12 ohm, lets a testbench open the loop here

* force VDD/4 on the window resistor
xmfol VBP fg fb VSS sg13_lv_nmos w=40u l=1u ng=4 as=7.6p ad=6.8p ps=49.6u pd=45.4u ; near weak inversion, keeps its gate low
xrw fb VSS VSS rppd w=0.5u l=57u b=0 ; 30 kohm for 10 uA, rppd needs no temperature compensation

* PMOS diode for the starved stages
xmdiode VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a sixteenth of a starved source
xmoff VBP REF_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off state only
xbypass VBP VDD cap_cmim w=20u l=20u ; holds VBP while the starved stages switch
xwvbp VBP VSS cparasitic c=5f
.ends window_bias
