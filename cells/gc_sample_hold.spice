* gc_sample_hold: flip-around sample-and-hold with a two-stage Miller buffer

.subckt gc_sample_hold VDD VSS BIAS_EN IB_SH AGNDQ AGND VIN SHE SHEB INT INTB RST RSTB RSTD RSTDB
+ VOUT VOUT_FB X

* enable inverter
xinvp ENB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xinvn ENB BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bias
* diode at gm/ID about 9 keeps IB_SH at 0.54 V or more for the sink
xmpb0 IB_SH IB_SH VDD VDD sg13_lv_pmos w=6u l=1u
* 5 uA into the NMOS diode
xmpb1 NB IB_SH VDD VDD sg13_lv_pmos w=3u l=1u
* 2.5 uA into the cascode bias diode
xmpb2 NC IB_SH VDD VDD sg13_lv_pmos w=1.5u l=1u
* 2.5 uA into the sink's own diode
xmpb3 NS IB_SH VDD VDD sg13_lv_pmos w=1.5u l=1u
* NMOS diode, L=4u because short NMOS have poor output resistance here
xmnb NB NB VSS VSS sg13_lv_nmos w=6u l=4u
* The cascode bias diode returns its current into TAIL, so NC tracks the
* pair's source over corners and AGNDQ. Narrow and long to sit about 0.2 V
* above VGS of the cascodes, which keeps the pair in saturation.
xmbc NC NC TAIL VSS sg13_lv_nmos w=0.5u l=4u
* sink diode, one 9 um finger of the sink at the same current density
xmns NS NS VSS VSS sg13_lv_nmos w=9u l=4u

* first stage
* tail 12.5 uA, of which 2.5 uA is the cascode bias current
xmtail TAIL NB VSS VSS sg13_lv_nmos w=12u l=4u
* pair at gm/ID about 17, 5 uA each
xm1a CASA AGNDQ TAIL VSS sg13_lv_nmos w=4u l=1u
xm1b CASB X TAIL VSS sg13_lv_nmos w=4u l=1u
* cascodes at gm/ID about 15, needed for 66 dB with NMOS gm/gds near 30
xm3a N1 NC CASA VSS sg13_lv_nmos w=4u l=1u
xm3b DIODE NC CASB VSS sg13_lv_nmos w=4u l=1u
* mirror at gm/ID about 9, L=3u because its output resistance sets the
* first-stage gain once the cascodes have headroom
xm5a DIODE DIODE VDD VDD sg13_lv_pmos w=12u l=3u
xm5b N1 DIODE VDD VDD sg13_lv_pmos w=12u l=3u

* second stage
* 20 uA at gm/ID about 18, short for a high output pole into 2 pF
* Keep it in 8 um fingers. The kit's model gives a single 32 um finger at L=0.5u
* about 0.14 V more VSG, which would push N1 down onto the cascodes.
xm6 VOUT N1 VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4
* sink at gm/ID about 17, each half 3x the NS diode, so it keeps some
* output resistance at VOUT = 0.17 V at fast_hot
xm7a VOUT NS VSS VSS sg13_lv_nmos w=27u l=4u ng=3
xm7b VOUT NS VSS VSS sg13_lv_nmos w=27u l=4u ng=3

* Miller compensation, 3 pF with about 9 kohm to put the zero in the LHP
xrz N1 NZ VSS rppd w=0.5u l=17u b=0
xcc NZ VOUT cap_cmim w=44.67u l=44.67u

* hold capacitor, 4 pF, bottom plate on the driven node P
* It loads the integrator only in integrate, where the extra load lowers the noise
* sampled at the SHE fall without touching the reset loop's phase margin.
xch X P cap_cmim w=51.6u l=51.6u

* input switch VIN to P
xsin P INT VIN VSS sg13_lv_nmos w=2u l=0.5u
xsip P INTB VIN VDD sg13_lv_pmos w=4u l=0.5u

* flip-around switch P to VOUT_FB
xsrn P RST VOUT_FB VSS sg13_lv_nmos w=2u l=0.5u
xsrp P RSTB VOUT_FB VDD sg13_lv_pmos w=4u l=0.5u

* loop-closing T-switch X to VOUT_FB
* Wide enough that its pole with Ch stays far above the 4 MHz crossover at
* slow_cold. The X-side PMOS is trimmed against the NMOS to cancel the
* injection at the SHE fall (pedestal within 0.4 mV over corners).
xst1n MID SHE VOUT_FB VSS sg13_lv_nmos w=3u l=0.3u
xst1p MID SHEB VOUT_FB VDD sg13_lv_pmos w=6u l=0.3u
xst2n X SHE MID VSS sg13_lv_nmos w=3u l=0.3u
xst2p X SHEB MID VDD sg13_lv_pmos w=3.6u l=0.3u
* MID to AGND while open, so the X side sees almost no drain-source voltage.
* AGND, not AGNDQ, takes the channel charge of the VOUT_FB-side half at the SHE fall.
xst3n MID SHEB AGND VSS sg13_lv_nmos w=0.5u l=0.3u
xst3p MID SHE AGND VDD sg13_lv_pmos w=1u l=0.3u

* reset-phase load on VIN
* The integrator's reset loop freezes its own noise on INM at the RST fall, so this load
* narrows that loop's noise bandwidth. RSTD is high whenever RST is, and it opens td after
* the RST fall, when INM is already isolated, so its kick lands on the driven VIN only.
* 16 pF in two 8 pF units: past about 16 pF the INM-side reset switch's noise leads
xcl1 LD VSS cap_cmim w=73u l=73u
xcl2 LD VSS cap_cmim w=73u l=73u
* wide and short, because its thermal noise reaches the held sample through the loop
xsln LD RSTD VIN VSS sg13_lv_nmos w=24u l=0.13u
xslp LD RSTDB VIN VDD sg13_lv_pmos w=48u l=0.13u
* plate on AGND while open, so each reset starts from the same level
xsan LD RSTDB AGND VSS sg13_lv_nmos w=0.5u l=0.13u
xsap LD RSTD AGND VDD sg13_lv_pmos w=1u l=0.13u

* power-down clamps
xpdpb IB_SH BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpdnb NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpdnc NC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpdns NS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpddi DIODE BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpdn1 N1 BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpdout VOUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* X goes to MID, which the open T-switch ties to AGND (at VSS in power-down).
* Long so that it adds no leakage to X when awake.
xpdx X ENB MID VSS sg13_lv_nmos w=0.5u l=1u

* wire loads
xwx X VSS cparasitic c=20f
xwout VOUT VSS cparasitic c=20f

.ends gc_sample_hold
