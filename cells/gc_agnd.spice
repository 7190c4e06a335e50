* gc_agnd: rppd divider with filtered AGNDQ, self-timed precharge, Miller follower onto AGND

.subckt gc_agnd VDD VSS AGND_EN IB_AGND AGND AGND_FB AGNDQ

* enable inverter
xmenbp ENB AGND_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmenbn ENB AGND_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* precharge one-shot
xmtmrp TMR ENB VDD VDD sg13_lv_pmos w=0.15u l=36u ng=1 $ starved, 0.2 uA into 0.49 pF lasts 1.5 us (2.1 us at slow_cold)
xmtmrn TMR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xctmr TMR VSS cap_cmim w=18u l=18u
xmtbp TMRB TMR VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ long, low crowbar on the slow ramp
xmtbn TMRB TMR VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* precharge gate and driver
xmnap PREB AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnbp PREB TMRB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnan PREB AGND_EN NAND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnbn NAND TMRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprep PRE PREB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpren PRE PREB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* main divider, 2 x 25 kohm, 24 uA
xmdivp DTOP ENB VDD VDD sg13_lv_pmos w=65u l=0.5u ng=13 $ 0.13 kohm like the NMOS, long against hot leakage
xrdivt DTOP DMID VSS rppd w=4u l=73u b=4 $ 1500 um2 each for 0.2 mV rms at DMID
xrdivb DMID DBOT VSS rppd w=4u l=73u b=4
xmdivn DBOT AGND_EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* filter, 1.25 kohm after 12.5 kohm into 80 pF, about 1.1 us
* Half of the 80 pF goes to VDD, so AGNDQ follows VDD/2 on a supply step.
xrflt DMID AGNDQ VSS rppd w=4u l=19u b=0
xcqp1 VDD AGNDQ cap_cmim w=73u l=73u $ 10 x 8 pF for kT/C of 7.3 uV rms at tt
xcqp2 VDD AGNDQ cap_cmim w=73u l=73u
xcqp3 VDD AGNDQ cap_cmim w=73u l=73u
xcqp4 VDD AGNDQ cap_cmim w=73u l=73u
xcqp5 VDD AGNDQ cap_cmim w=73u l=73u
xcqn1 AGNDQ VSS cap_cmim w=73u l=73u
xcqn2 AGNDQ VSS cap_cmim w=73u l=73u
xcqn3 AGNDQ VSS cap_cmim w=73u l=73u
xcqn4 AGNDQ VSS cap_cmim w=73u l=73u
xcqn5 AGNDQ VSS cap_cmim w=73u l=73u
xwq AGNDQ VSS cparasitic c=20f

* precharge divider, 2 x 5 kohm, about 0.2 us on AGNDQ
* The mid-node gate opens about 1 ns before the end switches, so their skew cannot kick
* AGNDQ at release.
xmpret PTOP PREDB VDD VDD sg13_lv_pmos w=130u l=0.5u ng=26 $ 60 ohm, 1 % of the half, long against hot leakage
xrpret PTOP PMID VSS rppd w=4u l=77u b=0
xrpreb PMID PBOT VSS rppd w=4u l=77u b=0
xmpreb PBOT PRED VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ 60 ohm, balances the PMOS
xmpgn PMID PRE AGNDQ VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ drives 80 pF at mid-rail at slow_cold
xmpgp PMID PREB AGNDQ VDD sg13_lv_pmos w=32u l=0.13u ng=8
* PMID rests on AGND while the gate is open, so the gate holds off almost nothing and does
* not leak into AGNDQ when hot.
xmpcl PMID PREDB AGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* end-switch delay
xmpd1p PREDB PRE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xmpd1n PREDB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmpd2p PRED PREDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmpd2n PRED PREDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bias from the 10 uA sink
xmbias IB_AGND IB_AGND VDD VDD sg13_lv_pmos w=4u l=1u ng=4
xmbmir NBIAS IB_AGND VDD VDD sg13_lv_pmos w=4u l=1u ng=4
xmbdio NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=2 $ gm/ID near 8, 2u x 4u fingers as in the tail

* bias filter, 100 kohm and 2 pF, 0.3 us for the wake-up
* NBF feeds only the tail, whose noise is common mode.
xrnf NBIAS NBF VSS rppd w=0.5u l=48u b=3
xcnf NBF VSS cap_cmim w=36u l=36u

* first stage, 78 uA tail at 8x the diode
xmtail TAILS NBF VSS VSS sg13_lv_nmos w=32u l=4u ng=16
xmtsw TAIL AGND_EN TAILS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* In power-down the short stack switch holds off the VDD on TAIL, because its threshold
* is far above that of the 4u tail device.
xmpdts TAILS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 12 pF holds TAIL during the plate kick on AGND_FB, which would otherwise reach AGNDQ
* through the pair's gate capacitances.
xctl1 TAIL VSS cap_cmim w=63u l=63u
xctl2 TAIL VSS cap_cmim w=63u l=63u
xminp O1 AGNDQ TAIL VSS sg13_lv_nmos w=144u l=3u ng=18 $ gm/ID near 20, 430 um2 for flicker and offset
xminn MIR AGND_FB TAIL VSS sg13_lv_nmos w=144u l=3u ng=18
xmldd MIR MIR VDD VDD sg13_lv_pmos w=96u l=8u ng=16 $ gm/ID near 7, noise at 0.35 of the pair
xmldo O1 MIR VDD VDD sg13_lv_pmos w=96u l=8u ng=16

* output stage, 240 uA into a 2.5 kohm sink
* A resistor sink puts no bias noise on AGND, and its noise current is a quarter of a
* 240 uA NMOS sink's.
xmoutp AGND O1 VDD VDD sg13_lv_pmos w=144u l=2u ng=36 $ gm near 1.6 mS, W/L 6x the mirror at 6x its current
xrsink AGND VSS VSS rppd w=8u l=77u b=0

* compensation, 15 x 8 pF
* Below the loop bandwidth the first stage sets AGND's noise against Cc, and above it the
* output stage, Rz and the sink set it against the decoupling, so both are large.
xcc1 O1 CZ cap_cmim w=73u l=73u
xcc2 O1 CZ cap_cmim w=73u l=73u
xcc3 O1 CZ cap_cmim w=73u l=73u
xcc4 O1 CZ cap_cmim w=73u l=73u
xcc5 O1 CZ cap_cmim w=73u l=73u
xcc6 O1 CZ cap_cmim w=73u l=73u
xcc7 O1 CZ cap_cmim w=73u l=73u
xcc8 O1 CZ cap_cmim w=73u l=73u
xcc9 O1 CZ cap_cmim w=73u l=73u
xcc10 O1 CZ cap_cmim w=73u l=73u
xcc11 O1 CZ cap_cmim w=73u l=73u
xcc12 O1 CZ cap_cmim w=73u l=73u
xcc13 O1 CZ cap_cmim w=73u l=73u
xcc14 O1 CZ cap_cmim w=73u l=73u
xcc15 O1 CZ cap_cmim w=73u l=73u
xrz CZ AGND VSS rppd w=4u l=6.2u b=0 $ 0.4 kohm, about 0.65/gm2, small for its own noise

* decoupling, 12 x 8.4 pF
xcd1 AGND VSS cap_cmim w=75u l=75u
xcd2 AGND VSS cap_cmim w=75u l=75u
xcd3 AGND VSS cap_cmim w=75u l=75u
xcd4 AGND VSS cap_cmim w=75u l=75u
xcd5 AGND VSS cap_cmim w=75u l=75u
xcd6 AGND VSS cap_cmim w=75u l=75u
xcd7 AGND VSS cap_cmim w=75u l=75u
xcd8 AGND VSS cap_cmim w=75u l=75u
xcd9 AGND VSS cap_cmim w=75u l=75u
xcd10 AGND VSS cap_cmim w=75u l=75u
xcd11 AGND VSS cap_cmim w=75u l=75u
xcd12 AGND VSS cap_cmim w=75u l=75u
xwa AGND VSS cparasitic c=30f

* follower precharge
* O1 is shorted to AGND during the precharge, so the output stage runs as a diode into the
* sink and both ends of Cc start within about 20 mV of their final values. Otherwise the
* first stage would slew 1.2 V across 120 pF after the wake.
xmspn O1 PRE AGND VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmspp O1 PREB AGND VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ long, holds off VDD in power-down

* power-down clamps
* TAIL goes to VDD with MIR and O1, so the wide input pair sees no drain-source voltage
* and does not leak when hot.
xmpdib IB_AGND AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdnb NBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdmi MIR AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdo1 O1 AGND_EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ recharges 120 pF in 0.6 us at slow_cold
xmpdtl TAIL AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdag AGND ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmpdaq AGNDQ ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends gc_agnd
