* gc_sample_hold: flip-around sample-and-hold with a two-stage Miller buffer

.subckt gc_sample_hold VDD VSS BIAS_EN IB_SH AGNDQ VIN SHE SHEB INT INTB RST RSTB VOUT VOUT_FB

* enable inverter
xinvp ENB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xinvn ENB BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bias: 10 uA in at IB_SH, gm/ID about 10 so IB_SH sits near VDD - 0.5 V
xmpb0 IB_SH IB_SH VDD VDD sg13_lv_pmos w=6u l=1u
xmpb1 NB IB_SH VDD VDD sg13_lv_pmos w=3u l=1u
xmpb2 NC IB_SH VDD VDD sg13_lv_pmos w=1.5u l=1u
* unit 10 uA NMOS diode, gm/ID about 16, L=2u for gds
xmnb NB NB VSS VSS sg13_lv_nmos w=6u l=4u
* The cascode bias diode returns its 5 uA into TAIL, so NC tracks the pair's
* source over corners and AGNDQ. It is narrow and long to sit well above VGS3.
xmbc NC NC TAIL VSS sg13_lv_nmos w=0.5u l=4u

* first stage: NMOS pair with NMOS cascodes and PMOS mirror load
* tail 15 uA, of which 5 uA is the cascode bias current
xmtail TAIL NB VSS VSS sg13_lv_nmos w=12u l=4u
* pair at gm/ID about 15 with 5 uA each, L=1u against offset and for gain
xm1a CASA AGNDQ TAIL VSS sg13_lv_nmos w=4u l=1u
xm1b CASB X TAIL VSS sg13_lv_nmos w=4u l=1u
* cascodes lift the NMOS output resistance, which is poor in this kit
xm3a N1 NC CASA VSS sg13_lv_nmos w=4u l=1u
xm3b DIODE NC CASB VSS sg13_lv_nmos w=4u l=1u
* mirror at gm/ID about 12, L=1u for PMOS ro
xm5a DIODE DIODE VDD VDD sg13_lv_pmos w=8u l=2u
xm5b N1 DIODE VDD VDD sg13_lv_pmos w=8u l=2u

* second stage: 20 uA, PMOS gm/ID about 17 sets the output pole
xm6 VOUT N1 VDD VDD sg13_lv_pmos w=32u l=0.5u
* sink twice the NMOS diode, low density so VOUT reaches 0.17 V
xm7a VOUT NB VSS VSS sg13_lv_nmos w=9u l=4u
xm7b VOUT NB VSS VSS sg13_lv_nmos w=9u l=4u

* Miller compensation, 2 pF with a nulling resistor near 1/gm6
xrz N1 NZ VSS rppd w=0.5u l=14u b=0
xcc NZ VOUT cap_cmim w=44.67u l=44.67u

* hold capacitor, top plate on X so the bottom plate parasitic is driven
xch X P cap_cmim w=25.77u l=25.77u

* input switch VIN to P on INT, sized at slow_cold
xsin P INT VIN VSS sg13_lv_nmos w=2u l=0.5u
xsip P INTB VIN VDD sg13_lv_pmos w=4u l=0.5u

* flip-around switch P to VOUT_FB on RST
xsrn P RST VOUT_FB VSS sg13_lv_nmos w=2u l=0.5u
xsrp P RSTB VOUT_FB VDD sg13_lv_pmos w=4u l=0.5u

* loop-closing T-switch X to VOUT_FB on SHE
* X side is short and narrow so its injection and leakage stay small
xst1n MID SHE VOUT_FB VSS sg13_lv_nmos w=3u l=0.3u
xst1p MID SHEB VOUT_FB VDD sg13_lv_pmos w=6u l=0.3u
xst2n X SHE MID VSS sg13_lv_nmos w=3u l=0.3u
xst2p X SHEB MID VDD sg13_lv_pmos w=3.6u l=0.3u
* middle node to AGNDQ while open, so the X side sees no drain-source voltage
xst3n MID SHEB AGNDQ VSS sg13_lv_nmos w=0.5u l=0.3u
xst3p MID SHE AGNDQ VDD sg13_lv_pmos w=1u l=0.3u

* power-down clamps
xpdpb IB_SH BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpdnb NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpdnc NC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpddi DIODE BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpdn1 N1 BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpdout VOUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* X goes to MID, which the T-switch ties to AGNDQ (at VSS in power-down)
xpdx X ENB MID VSS sg13_lv_nmos w=0.5u l=1u

* wire loads
xwx X VSS cparasitic c=20f
xwout VOUT VSS cparasitic c=20f

.ends gc_sample_hold
