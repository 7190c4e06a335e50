* gc_agnd: rppd divider with filtered AGNDQ, self-timed precharge, Miller follower onto AGND

.subckt gc_agnd VDD VSS AGND_EN IB_AGND AGND AGND_FB AGNDQ

* enable logic
* ENB drives many gates, so it gets a stronger inverter than the rest
xmenbp ENB AGND_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmenbn ENB AGND_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* precharge one-shot
* about 0.2 uA from a starved long PMOS into 0.49 pF crosses the inverter after 1.5 us
xmtmrp TMR ENB VDD VDD sg13_lv_pmos w=0.15u l=36u ng=1
xmtmrn TMR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xctmr TMR VSS cap_cmim w=18u l=18u
* long channels keep the crowbar current low while TMR ramps slowly through the threshold
xmtbp TMRB TMR VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
xmtbn TMRB TMR VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
xmnap PREB AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnbp PREB TMRB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnan PREB AGND_EN NAND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnbn NAND TMRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprep PRE PREB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpren PRE PREB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* main divider, 2 x 100 kohm
* w=2u halves keep the rppd mismatch near 0.2 mV rms at the mid node
* wide switches make their on-resistance (about 0.1 kohm, matched to a few ohm) negligible
xmdivp DTOP ENB VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8
xrdivt DTOP DMID VSS rppd w=2u l=76u b=9
xrdivb DMID DBOT VSS rppd w=2u l=76u b=9
xmdivn DBOT AGND_EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* filter, 5 kohm plus the 50 kohm of the divider into 26 pF split between the rails so AGNDQ tracks VDD/2 on supply steps
xrflt DMID AGNDQ VSS rppd w=2u l=38u b=0
xcqp1 VDD AGNDQ cap_cmim w=66u l=66u
xcqp2 VDD AGNDQ cap_cmim w=66u l=66u
xcqn1 AGNDQ VSS cap_cmim w=66u l=66u
xcqn2 AGNDQ VSS cap_cmim w=66u l=66u
xwq AGNDQ VSS cparasitic c=20f

* precharge divider, 2 x 10 kohm, onto AGNDQ through one transmission gate
* The gate carries no current once AGNDQ has settled, and it opens about 1 ns before the
* end switches, so a skew between the end switches cannot kick AGNDQ at release.
xmpret PTOP PREDB VDD VDD sg13_lv_pmos w=80u l=0.3u ng=16
xrpret PTOP PMID VSS rppd w=4u l=38u b=3
xrpreb PMID PBOT VSS rppd w=4u l=38u b=3
xmpreb PBOT PRED VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmpgn PMID PRE AGNDQ VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmpgp PMID PREB AGNDQ VDD sg13_lv_pmos w=16u l=0.13u ng=4
* PMID rests on AGND, not VSS, so the open gate sees almost no voltage and does not leak
* into AGNDQ at the fast hot corner. AGND takes the end-switch leakage instead.
xmpcl PMID PREDB AGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* delay for the end switches
xmpd1p PREDB PRE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xmpd1n PREDB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmpd2p PRED PREDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmpd2n PRED PREDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bias from the 10 uA sink
xmbias IB_AGND IB_AGND VDD VDD sg13_lv_pmos w=4u l=1u ng=4
xmbmir NBIAS IB_AGND VDD VDD sg13_lv_pmos w=2u l=1u ng=2
xmbdio NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
* 100 kohm and 2 pF keep the bias noise, which the 7x sink would put straight on AGND, below 1 MHz
xrnf NBIAS NBF VSS rppd w=0.5u l=48u b=3
xcnf NBF VSS cap_cmim w=36u l=36u

* first stage, 7.5 uA tail
* pair in weak inversion at L=2.5u, 40 um2 each for about 0.9 mV rms of offset
xmtail TAIL NBF VSS VSS sg13_lv_nmos w=3u l=1u ng=3
xminp O1 AGNDQ TAIL VSS sg13_lv_nmos w=16u l=2.5u ng=4
xminn MIR AGND_FB TAIL VSS sg13_lv_nmos w=16u l=2.5u ng=4
* long strong-inversion load, so its mismatch and noise count at about 0.3 of the pair
xmldd MIR MIR VDD VDD sg13_lv_pmos w=8u l=4u ng=2
xmldo O1 MIR VDD VDD sg13_lv_pmos w=8u l=4u ng=2

* output stage, 35 uA
xmoutp AGND O1 VDD VDD sg13_lv_pmos w=22u l=1u ng=11
xmoutn AGND NBF VSS VSS sg13_lv_nmos w=14u l=1u ng=14

* compensation, Rz puts the zero near the output pole
xcc O1 CZ cap_cmim w=57.7u l=57.7u
xrz CZ AGND VSS rppd w=0.5u l=20u b=0

* decoupling
xcd1 AGND VSS cap_cmim w=67u l=67u
xcd2 AGND VSS cap_cmim w=67u l=67u
xcd3 AGND VSS cap_cmim w=67u l=67u
xwa AGND VSS cparasitic c=30f

* power-down clamps
* TAIL goes to VDD with MIR and O1, so the wide input pair sees no drain-source voltage
* and does not leak at the fast hot corner.
xmpdib IB_AGND AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdnb NBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdmi MIR AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdo1 O1 AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdtl TAIL AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdag AGND ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmpdaq AGNDQ ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends gc_agnd
