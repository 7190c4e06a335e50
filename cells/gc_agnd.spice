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
xmprep PRE PREB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the transmission gates
xmpren PRE PREB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* main divider, 2 x 25 kohm, 24 uA
* The low divider resistance keeps the AGNDQ time constant near 1.1 us on 80 pF.
xmdivp DTOP ENB VDD VDD sg13_lv_pmos w=65u l=0.5u ng=13 $ about 0.13 kohm, balances the NMOS; l=0.5u cuts hot leakage
xrdivt DTOP DMID VSS rppd w=4u l=73u b=4 $ 25 kohm, 1500 um2 as before for 0.2 mV rms at DMID
xrdivb DMID DBOT VSS rppd w=4u l=73u b=4 $ 25 kohm, 1500 um2 as before for 0.2 mV rms at DMID
xmdivn DBOT AGND_EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ about 0.13 kohm

* filter, 1.25 kohm after the divider's 12.5 kohm into 80 pF
* The capacitance sets the kT/C noise of AGNDQ (7.3 uV rms at tt, 8.6 uV at fast_hot).
* It is split between the rails, so AGNDQ follows VDD/2 on supply steps.
xrflt DMID AGNDQ VSS rppd w=4u l=19u b=0 $ 1.25 kohm
xcqp1 VDD AGNDQ cap_cmim w=73u l=73u $ 8 pF each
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

* precharge divider, 2 x 5 kohm, onto AGNDQ through one transmission gate
* The gate carries no current once AGNDQ has settled, and it opens about 1 ns before the
* end switches, so a skew between the end switches cannot kick AGNDQ at release.
xmpret PTOP PREDB VDD VDD sg13_lv_pmos w=130u l=0.5u ng=26 $ about 60 ohm, 1% of the half; l=0.5u cuts hot leakage
xrpret PTOP PMID VSS rppd w=4u l=77u b=0 $ 5 kohm, tau near 0.2 us on AGNDQ
xrpreb PMID PBOT VSS rppd w=4u l=77u b=0 $ 5 kohm
xmpreb PBOT PRED VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ about 60 ohm, balances the PMOS
xmpgn PMID PRE AGNDQ VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ wide for mid-rail drive of 80 pF at slow_cold
xmpgp PMID PREB AGNDQ VDD sg13_lv_pmos w=32u l=0.13u ng=8 $ wide for mid-rail drive of 80 pF at slow_cold
* PMID rests on AGND, not VSS, so the open gate sees almost no voltage and does not leak
* into AGNDQ at the fast hot corner. AGND takes the end-switch leakage instead.
xmpcl PMID PREDB AGND VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ carries leakage only
xmpd1p PREDB PRE VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ slow stage, end-switch delay
xmpd1n PREDB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ slow stage, end-switch delay
xmpd2p PRED PREDB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the 12u NMOS end switch
xmpd2n PRED PREDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bias from the 10 uA sink
xmbias IB_AGND IB_AGND VDD VDD sg13_lv_pmos w=4u l=1u ng=4 $ diode, IB_AGND near 0.62 V
xmbmir NBIAS IB_AGND VDD VDD sg13_lv_pmos w=4u l=1u ng=4 $ 10 uA, copy of the diode
xmbdio NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=2 $ gm/ID near 8, unit 2u x 4u finger for the tail ratio
* NBF now feeds only the tail, whose noise is common mode.
xrnf NBIAS NBF VSS rppd w=0.5u l=48u b=3 $ 100 kohm
xcnf NBF VSS cap_cmim w=36u l=36u $ 2 pF, tau near 0.3 us keeps the wake-up

* first stage, 78 uA tail
* The input pair and mirror carry 39 uA each, so gm1 near 0.77 mS holds the loop near 0.7 MHz on 120 pF.
xmtail TAILS NBF VSS VSS sg13_lv_nmos w=32u l=4u ng=16 $ gm/ID near 8, 8x the diode
xmtsw TAIL AGND_EN TAILS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ stack switch, 12 mV drop
* The short switch has a much higher threshold than the 4u tail device, so in power-down it,
* not the tail, holds off the VDD on TAIL (262 nA of hot leakage without it).
xmpdts TAILS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* A 12 pF tail cap holds TAIL during the plate kick on AGND_FB, so the kick does not reach AGNDQ
* through the two gate capacitances. It carries no differential signal.
xctl1 TAIL VSS cap_cmim w=63u l=63u $ 6 pF
xctl2 TAIL VSS cap_cmim w=63u l=63u $ 6 pF
xminp O1 AGNDQ TAIL VSS sg13_lv_nmos w=144u l=3u ng=18 $ gm/ID near 20, 430 um2 for flicker and offset
xminn MIR AGND_FB TAIL VSS sg13_lv_nmos w=144u l=3u ng=18 $ gm/ID near 20, 430 um2 for flicker and offset
xmldd MIR MIR VDD VDD sg13_lv_pmos w=96u l=8u ng=16 $ gm/ID near 7, so noise counts at about 0.35 of the pair; long for flicker
xmldo O1 MIR VDD VDD sg13_lv_pmos w=96u l=8u ng=16 $ gm/ID near 7, so noise counts at about 0.35 of the pair; long for flicker

* output stage, 240 uA
* The sink is a resistor, so no bias noise reaches AGND through a current source, and its
* own noise current is a quarter of what a 240 uA NMOS sink would give.
xmoutp AGND O1 VDD VDD sg13_lv_pmos w=144u l=2u ng=36 $ gm near 1.6 mS for the output pole; W/L 6x the mirror at 6x its current, so O1 sits on MIR
xrsink AGND VSS VSS rppd w=8u l=77u b=0 $ 2.5 kohm, 30 uA/um

* compensation
* Above the loop bandwidth the output stage, Rz and the sink set AGND noise against the decoupling,
* and below it the first stage sets it against Cc, so both capacitors are large.
xcc1 O1 CZ cap_cmim w=73u l=73u $ 15 x 8 pF, 120 pF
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
xrz CZ AGND VSS rppd w=4u l=6.2u b=0 $ 0.4 kohm, about 0.65/gm2; a larger Rz adds its noise on AGND

* decoupling
xcd1 AGND VSS cap_cmim w=75u l=75u $ 12 x 8.4 pF, 101 pF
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
* During the precharge O1 is shorted to AGND, so the output stage runs as a diode into the
* sink and both ends of Cc start within about 20 mV of their final values. Without it the
* first stage has to slew 1.2 V across 120 pF, and AGND missed the 4 us wake-up.
xmspn O1 PRE AGND VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ carries only the first-stage and Cc currents
xmspp O1 PREB AGND VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ l=0.5u, it holds off 1.26 V in power-down

* power-down clamps
* TAIL goes to VDD with MIR and O1, so the wide input pair sees no drain-source voltage
* and does not leak at the fast hot corner.
xmpdib IB_AGND AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdnb NBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdmi MIR AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdo1 O1 AGND_EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ recharges 120 pF of Cc in about 0.6 us at slow_cold
xmpdtl TAIL AGND_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdag AGND ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ with the sink, AGND is below 1 mV about 1 us after power-down
xmpdaq AGNDQ ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ discharges 80 pF in about 0.2 us

.ends gc_agnd
