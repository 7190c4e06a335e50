* gc_agnd: rppd divider with filtered AGNDQ, self-timed precharge, Miller follower onto AGND

.subckt gc_agnd VDD VSS AGND_EN IB_AGND AGND AGND_FB AGNDQ

* enable inverter
xmenbp ENB AGND_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ ENB drives many gates
xmenbn ENB AGND_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* precharge one-shot
* About 0.2 uA into 0.49 pF crosses the inverter 1.5 us after the enable (2.1 us at slow_cold).
xmtmrp TMR ENB VDD VDD sg13_lv_pmos w=0.15u l=36u ng=1 $ starved source, sets the duration
xmtmrn TMR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset in power-down
xctmr TMR VSS cap_cmim w=18u l=18u $ 0.49 pF timing cap
xmtbp TMRB TMR VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ long, low crowbar on the slow ramp
xmtbn TMRB TMR VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ long, low crowbar on the slow ramp
xmnap PREB AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND, minimum logic
xmnbp PREB TMRB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnan PREB AGND_EN NAND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnbn NAND TMRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprep PRE PREB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the transmission gate
xmpren PRE PREB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* main divider, 2 x 100 kohm, 6 uA
xmdivp DTOP ENB VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 $ about 0.1 kohm, matches the NMOS; l=0.3u cuts hot leakage
xrdivt DTOP DMID VSS rppd w=2u l=76u b=9 $ 2u wide for 0.2 mV rms mismatch at DMID
xrdivb DMID DBOT VSS rppd w=2u l=76u b=9 $ 2u wide for 0.2 mV rms mismatch at DMID
xmdivn DBOT AGND_EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ about 0.1 kohm

* filter, 5 kohm after the divider's 50 kohm into 26 pF
* The capacitance is split between the rails, so AGNDQ follows VDD/2 on supply steps.
xrflt DMID AGNDQ VSS rppd w=2u l=38u b=0 $ 5 kohm
xcqp1 VDD AGNDQ cap_cmim w=66u l=66u $ 6.5 pF
xcqp2 VDD AGNDQ cap_cmim w=66u l=66u $ 6.5 pF
xcqn1 AGNDQ VSS cap_cmim w=66u l=66u $ 6.5 pF
xcqn2 AGNDQ VSS cap_cmim w=66u l=66u $ 6.5 pF
xwq AGNDQ VSS cparasitic c=20f

* precharge divider, 2 x 10 kohm, onto AGNDQ through one transmission gate
* The gate carries no current once AGNDQ has settled, and it opens about 1 ns before the
* end switches, so a skew between the end switches cannot kick AGNDQ at release.
xmpret PTOP PREDB VDD VDD sg13_lv_pmos w=80u l=0.3u ng=16 $ about 0.1 kohm, 1% of the half
xrpret PTOP PMID VSS rppd w=4u l=38u b=3 $ 10 kohm, tau near 0.3 us on AGNDQ
xrpreb PMID PBOT VSS rppd w=4u l=38u b=3 $ 10 kohm
xmpreb PBOT PRED VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ about 0.1 kohm
xmpgn PMID PRE AGNDQ VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ wide for mid-rail drive at slow_cold
xmpgp PMID PREB AGNDQ VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ wide for mid-rail drive at slow_cold
* PMID rests on AGND, not VSS, so the open gate sees almost no voltage and does not leak
* into AGNDQ at the fast hot corner. AGND takes the end-switch leakage instead.
xmpcl PMID PREDB AGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ carries leakage only
xmpd1p PREDB PRE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ slow stage, end-switch delay
xmpd1n PREDB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ slow stage, end-switch delay
xmpd2p PRED PREDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the 16u NMOS end switch
xmpd2n PRED PREDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bias from the 10 uA sink
xmbias IB_AGND IB_AGND VDD VDD sg13_lv_pmos w=4u l=1u ng=4 $ diode, IB_AGND near 0.62 V
xmbmir NBIAS IB_AGND VDD VDD sg13_lv_pmos w=2u l=1u ng=2 $ 5 uA, half of the diode
xmbdio NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=2 $ unit 1u finger for the NMOS ratios
* 100 kohm and 2 pF keep the bias noise, which the 7x sink would put straight on AGND, below 1 MHz
xrnf NBIAS NBF VSS rppd w=0.5u l=48u b=3 $ 100 kohm
xcnf NBF VSS cap_cmim w=36u l=36u $ 2 pF

* first stage, 7.5 uA tail
xmtail TAIL NBF VSS VSS sg13_lv_nmos w=3u l=1u ng=3 $ 1.5x the diode
xminp O1 AGNDQ TAIL VSS sg13_lv_nmos w=16u l=2.5u ng=4 $ gm/ID near 21, 40 um2 for 0.9 mV rms offset
xminn MIR AGND_FB TAIL VSS sg13_lv_nmos w=16u l=2.5u ng=4 $ gm/ID near 21, 40 um2 for 0.9 mV rms offset
xmldd MIR MIR VDD VDD sg13_lv_pmos w=8u l=4u ng=2 $ gm/ID near 9, so offset and noise count at 0.4 of the pair
xmldo O1 MIR VDD VDD sg13_lv_pmos w=8u l=4u ng=2 $ gm/ID near 9, so offset and noise count at 0.4 of the pair

* output stage, 39 uA
xmoutp AGND O1 VDD VDD sg13_lv_pmos w=22u l=1u ng=11 $ gm near 0.43 mS; W sets O1 equal to MIR, no systematic offset
xmoutn AGND NBF VSS VSS sg13_lv_nmos w=14u l=1u ng=14 $ 7x the diode

* compensation
xcc O1 CZ cap_cmim w=57.7u l=57.7u $ 5 pF, GBW 1.8 MHz
xrz CZ AGND VSS rppd w=0.5u l=20u b=0 $ 10 kohm, zero near the output pole

* decoupling
xcd1 AGND VSS cap_cmim w=67u l=67u $ 6.7 pF
xcd2 AGND VSS cap_cmim w=67u l=67u $ 6.7 pF
xcd3 AGND VSS cap_cmim w=67u l=67u $ 6.7 pF
xwa AGND VSS cparasitic c=30f

* power-down clamps
* TAIL goes to VDD with MIR and O1, so the wide input pair sees no drain-source voltage
* and does not leak at the fast hot corner.
xmpdib IB_AGND AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdnb NBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdmi MIR AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdo1 O1 AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdtl TAIL AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdag AGND ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ discharges 20 pF in about 0.1 us
xmpdaq AGNDQ ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ discharges 13 pF in about 0.1 us

.ends gc_agnd
