* gc_integrator: folded-cascode OTA, Cf and reset T-switch of the charge integrator

.subckt gc_integrator VDD VSS BIAS_EN IB_OTA AGNDQ INM RST RSTB OUT FB

* enable inverter
xminvp enb BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xminvn enb BIAS_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bias input, 10 uA diode at IB_OTA
* PMOS mirrors run at 2.5 uA per 10u finger (weak inversion), so the fold sources
* keep a low Vdsat and IB_OTA sits well above 0.4 V
xmpib IB_OTA IB_OTA VDD VDD sg13_lv_pmos w=40u l=1u ng=4

* bias branches
* 10 uA into the tail reference, 5 uA into each cascode bias diode
xmptail vbn IB_OTA VDD VDD sg13_lv_pmos w=40u l=1u ng=4
xmnbias vbn vbn VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xmpbnc vbnc IB_OTA VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* sized in simulation so n3 and n4 sit near 0.1 V at ss
xmnbnc vbnc vbnc VSS VSS sg13_lv_nmos w=4u l=1u
xmnbpc vbpc vbn VSS VSS sg13_lv_nmos w=4u l=1u
* weak diode sets about 0.115 V across the fold sources at ss, the most the top of the range allows
xmpbpc vbpc vbpc VDD VDD sg13_lv_pmos w=4u l=1u

* tail, 40 uA as 4x the bias diode
* wide fingers keep Vdsat near 0.12 V, because only about 0.25 V is left under the pair at ss
xmtail tail vbn VSS VSS sg13_lv_nmos w=32u l=1u ng=8

* input pair, 20 uA each at gm/ID about 20 (weak inversion for low Vgs)
xmin1 fold1 INM tail VSS sg13_lv_nmos w=40u l=1u ng=4
xmin2 fold2 AGNDQ tail VSS sg13_lv_nmos w=40u l=1u ng=4

* fold sources, 25 uA each as 2.5x the bias diode
xmfold1 fold1 IB_OTA VDD VDD sg13_lv_pmos w=100u l=1u ng=10
xmfold2 fold2 IB_OTA VDD VDD sg13_lv_pmos w=100u l=1u ng=10

* PMOS cascodes, 5 uA deep in weak inversion for a small Vdsat, L=2u for gm/gds near 300
xmpc1 OUT vbpc fold1 VDD sg13_lv_pmos w=40u l=2u ng=4
xmpc2 mirror vbpc fold2 VDD sg13_lv_pmos w=40u l=2u ng=4

* low-voltage cascode mirror
* L=2u on the mirror and cascode, because the NMOS intrinsic gain is only about 35 here
xmnc3 mirror vbnc n3 VSS sg13_lv_nmos w=40u l=2u ng=4
xmnc4 OUT vbnc n4 VSS sg13_lv_nmos w=40u l=2u ng=4
xmn3 n3 mirror VSS VSS sg13_lv_nmos w=20u l=2u ng=2
xmn4 n4 mirror VSS VSS sg13_lv_nmos w=20u l=2u ng=2

* power-down clamps
xmpdib IB_OTA BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpdbpc vbpc BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpdbn vbn enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpdbnc vbnc enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpdmir mirror enb VSS VSS sg13_lv_nmos w=1u l=0.13u
* L=0.5u keeps the clamp's leakage off OUT small at fast_hot
xmpdout OUT enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* reset T-switch
* the NMOS sets Ron at slow_cold (about 1.2 kohm each at mid-rail), the PMOS mainly cancels charge
* L=0.35u rather than longer, because the closed dummies' gate leakage into INM grows with W*L
* and dominates at fast_hot, while the T-switch already keeps channel leakage off INM
xms1n INM RST mid VSS sg13_lv_nmos w=4u l=0.35u
xms1p INM RSTB mid VDD sg13_lv_pmos w=4u l=0.35u
* The FB-side half is three times wider, because its injection and leakage land on
* the driven output; that lowers the reset loop's switch pole resistance.
xms2n mid RST FB VSS sg13_lv_nmos w=12u l=0.35u
xms2p mid RSTB FB VDD sg13_lv_pmos w=12u l=0.35u
* middle node to AGNDQ while open, so the INM-side switch holds no voltage and leaks nothing
xms3n mid RSTB AGNDQ VSS sg13_lv_nmos w=1u l=0.5u
xms3p mid RST AGNDQ VDD sg13_lv_pmos w=1u l=0.5u
* half-size dummies on the opposite phase take back the INM share of the channel charge
xmdumn INM RSTB INM VSS sg13_lv_nmos w=2u l=0.35u
xmdump INM RST INM VDD sg13_lv_pmos w=2u l=0.35u

* feedback capacitor, 24 x 50 fF
xcf1 INM FB cap_cmim w=5.72u l=5.72u
xcf2 INM FB cap_cmim w=5.72u l=5.72u
xcf3 INM FB cap_cmim w=5.72u l=5.72u
xcf4 INM FB cap_cmim w=5.72u l=5.72u
xcf5 INM FB cap_cmim w=5.72u l=5.72u
xcf6 INM FB cap_cmim w=5.72u l=5.72u
xcf7 INM FB cap_cmim w=5.72u l=5.72u
xcf8 INM FB cap_cmim w=5.72u l=5.72u
xcf9 INM FB cap_cmim w=5.72u l=5.72u
xcf10 INM FB cap_cmim w=5.72u l=5.72u
xcf11 INM FB cap_cmim w=5.72u l=5.72u
xcf12 INM FB cap_cmim w=5.72u l=5.72u
xcf13 INM FB cap_cmim w=5.72u l=5.72u
xcf14 INM FB cap_cmim w=5.72u l=5.72u
xcf15 INM FB cap_cmim w=5.72u l=5.72u
xcf16 INM FB cap_cmim w=5.72u l=5.72u
xcf17 INM FB cap_cmim w=5.72u l=5.72u
xcf18 INM FB cap_cmim w=5.72u l=5.72u
xcf19 INM FB cap_cmim w=5.72u l=5.72u
xcf20 INM FB cap_cmim w=5.72u l=5.72u
xcf21 INM FB cap_cmim w=5.72u l=5.72u
xcf22 INM FB cap_cmim w=5.72u l=5.72u
xcf23 INM FB cap_cmim w=5.72u l=5.72u
xcf24 INM FB cap_cmim w=5.72u l=5.72u
.ends gc_integrator
