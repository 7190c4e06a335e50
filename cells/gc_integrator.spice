* gc_integrator: folded-cascode OTA, Cf and reset T-switch of the charge integrator

.subckt gc_integrator VDD VSS BIAS_EN IB_OTA AGNDQ AGND INM RST RSTB OUT FB

* enable inverter
xminvp enb BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xminvn enb BIAS_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bias input, 10 uA diode at IB_OTA
* The PMOS mirrors run at 2.5 uA per 10u finger, in weak inversion, so the fold sources
* keep a low Vdsat and IB_OTA sits well above 0.4 V.
xmpib IB_OTA IB_OTA VDD VDD sg13_lv_pmos w=40u l=1u ng=4

* bias branches, 10 uA to the tail reference, 5 uA to each cascode bias
* tail reference source cascoded like the fold sources, at the same VSD
xmptail vbt IB_OTA VDD VDD sg13_lv_pmos w=40u l=1u ng=4
xmptc vbn vbpc vbt VDD sg13_lv_pmos w=80u l=2u ng=8
* L=2u on the tail and its diode, because the diode's VGS and the tail's drain voltage
* move apart over corners (0.32 V against 0.25 V at ss, 0.19 V against 0.44 V at ff).
xmnbias vbn vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=2
xmpbnc vbnc IB_OTA VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* n3 and n4 near 0.1 V at ss
xmnbnc vbnc vbnc VSS VSS sg13_lv_nmos w=4u l=1u
* Mirrored from vbnc, not vbn, because the tail reference hangs on vbpc through its cascode.
xmnbpc vbpc vbnc VSS VSS sg13_lv_nmos w=4u l=1u
* weak diode, about 0.115 V across the fold sources at ss, the most the top of the range allows
xmpbpc vbpc vbpc VDD VDD sg13_lv_pmos w=4u l=1u

* tail gate filter, 40 kohm in triode and a gate capacitor, 1.9 to 2.9 MHz
* It cuts the reference branch's noise in the upper part of the reset loop's band. Keep the
* triode device short, because a long one reaches hundreds of kohm when hot and the tail
* then creeps for microseconds after the wake.
xmrtf vbn VDD vbnf VSS sg13_lv_nmos w=0.5u l=4u
xmctf VSS vbnf VSS VSS sg13_lv_nmos w=10u l=10u ng=2

* tail, 45 uA as 4.5x the reference, 9/7 of the fold current
* wide fingers for a Vdsat near 0.12 V, because only about 0.25 V is left under the pair at ss
xmtail tail vbnf VSS VSS sg13_lv_nmos w=72u l=2u ng=9

* input pair, 22.5 uA each at gm/ID about 20
* The sampled reset noise follows the folds' and mirror's gm against the pair's, so the
* tail is set from the fold current by the slew budget and not raised for gm alone.
xmin1 fold1 INM tail VSS sg13_lv_nmos w=40u l=1u ng=4
xmin2 fold2 AGNDQ tail VSS sg13_lv_nmos w=40u l=1u ng=4

* fold sources, 35 uA each as 3.5x the bias diode
* 12.5 uA per cascode at balance and 25 uA of slew current, which stays above 15 uA when
* the mirror's error lifts the tail to 1.43 of the fold current at fast_hot
xmfold1 fold1 IB_OTA VDD VDD sg13_lv_pmos w=140u l=1u ng=14
xmfold2 fold2 IB_OTA VDD VDD sg13_lv_pmos w=140u l=1u ng=14

* PMOS cascodes, weak inversion for a small Vdsat, L=2u for gm/gds near 300
xmpc1 OUT vbpc fold1 VDD sg13_lv_pmos w=120u l=2u ng=12
xmpc2 mirror vbpc fold2 VDD sg13_lv_pmos w=120u l=2u ng=12

* low-voltage cascode mirror at 12.5 uA
* L=2u, because the NMOS intrinsic gain is only about 35 here
xmnc3 mirror vbnc n3 VSS sg13_lv_nmos w=120u l=2u ng=12
xmnc4 OUT vbnc n4 VSS sg13_lv_nmos w=120u l=2u ng=12
xmn3 n3 mirror VSS VSS sg13_lv_nmos w=60u l=2u ng=6
xmn4 n4 mirror VSS VSS sg13_lv_nmos w=60u l=2u ng=6

* power-down clamps
* vbt, fold1, fold2, tail, n3 and n4 float between off devices and need no clamp. Started
* at VDD instead of VSS, the macro wakes at the same edge with its first READY sample
* within 3 uV, and the sleep current moves by under 1 %.
xmpdib IB_OTA BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpdbpc vbpc BIAS_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xmpdbn vbn enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpdbf vbnf enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpdbnc vbnc enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmpdmir mirror enb VSS VSS sg13_lv_nmos w=1u l=0.13u
* L=0.5u against leakage onto OUT at fast_hot
xmpdout OUT enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* reset T-switch, 2.3 kohm at mid-rail at slow_cold
* The NMOS sets the on-resistance and the PMOS mainly cancels charge. L=0.35u and not
* longer, because the closed dummies' gate leakage into INM grows with W*L and leads at
* fast_hot, while the T-switch already keeps channel leakage off INM.
xms1n INM RST mid VSS sg13_lv_nmos w=4u l=0.35u
xms1p INM RSTB mid VDD sg13_lv_pmos w=4u l=0.35u
* FB-side half 3x wider for the reset loop's switch pole, as its injection lands on OUT
* PMOS at 4/3 of the NMOS, so their channel charges cancel at mid-rail
xms2n mid RST FB VSS sg13_lv_nmos w=12u l=0.35u
xms2p mid RSTB FB VDD sg13_lv_pmos w=16u l=0.35u
* middle node to AGND while open
* The INM-side half then holds off no voltage, and AGND, not AGNDQ, takes the FB-side
* half's channel charge at the RST fall.
xms3n mid RSTB AGND VSS sg13_lv_nmos w=1u l=0.5u
xms3p mid RST AGND VDD sg13_lv_pmos w=1u l=0.5u
* half-size dummies, INM share of the channel charge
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
