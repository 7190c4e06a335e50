* gc_clockgen: non-overlapping reset, integrate and hold phases from CLK

* gates used below, minimum length unless they set a delay
.subckt gc_clockgen_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends gc_clockgen_inv

* output driver for the switch phases, about 60 fF of gates and wire each
.subckt gc_clockgen_drv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends gc_clockgen_drv

.subckt gc_clockgen_nor2 A B Y VDD VSS
xpa mid A VDD VDD sg13_lv_pmos w=1.68u l=0.13u
xpb Y B mid VDD sg13_lv_pmos w=1.68u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends gc_clockgen_nor2

.subckt gc_clockgen_nor3 A B C Y VDD VSS
xpa mida A VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xpb midb B mida VDD sg13_lv_pmos w=2.5u l=0.13u
xpc Y C midb VDD sg13_lv_pmos w=2.5u l=0.13u
xna Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xnc Y C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends gc_clockgen_nor3

.subckt gc_clockgen_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xna Y A mid VSS sg13_lv_nmos w=0.84u l=0.13u
xnb mid B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
.ends gc_clockgen_nand2

* delay cell: two long-channel inverters, each into a MOS gate load, then two fast ones
* L = 2 um sets about 5 ns at typical, still over 2 ns at ff and well under 30 ns at ss.
* The stage count must stay even, or the delayed copy of a phase comes out inverted.
.subckt gc_clockgen_delay A Y VDD VSS
xp1 n1 A VDD VDD sg13_lv_pmos w=0.6u l=2u
xn1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=2u
xc1 VSS n1 VSS VSS sg13_lv_nmos w=2u l=2u
xp2 n2 n1 VDD VDD sg13_lv_pmos w=0.6u l=2u
xn2 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=2u
xc2 VSS n2 VSS VSS sg13_lv_nmos w=2u l=2u
xp3 n3 n2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn3 n3 n2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xp4 Y n3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn4 Y n3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends gc_clockgen_delay

.subckt gc_clockgen VDD VSS CLK BIAS_EN HOLD RST RSTB RSTD RSTDB INT INTB SHE SHEB

* clock gate: CLK stops at this first gate in power-down and under HOLD
xenb BIAS_EN ENB VDD VSS gc_clockgen_inv
xgate CLK HOLD ENB IREQ VDD VSS gc_clockgen_nor3
xireqd IREQ IREQD VDD VSS gc_clockgen_delay

* reset: falls at once on IREQ, rises tn after INT has fallen
xrst IREQ INTD RST0 VDD VSS gc_clockgen_nor2
xrstd_delay RST0 RST0_D VDD VSS gc_clockgen_delay

* delayed reset: falls td after RST, rises with it
xrstd RST0 RST0_D RSTD0_B VDD VSS gc_clockgen_nor2
xrstd_inv RSTD0_B RSTD0 VDD VSS gc_clockgen_inv
xrstdd RSTD0 RSTD0_D VDD VSS gc_clockgen_delay

* integrate: rises tn after RSTD has fallen, falls td after IREQ
xireqdb IREQD IREQDB VDD VSS gc_clockgen_inv
xint IREQDB RSTD0_D INT0 VDD VSS gc_clockgen_nor2
xintd INT0 INTD VDD VSS gc_clockgen_delay

* hold switch: rises with INT, falls at once on IREQ
xshe IREQ INT0 SHE0_B VDD VSS gc_clockgen_nand2

* phase drivers and complements
xrb1 RST0 RSTB_I VDD VSS gc_clockgen_inv
xrb2 RSTB_I RST VDD VSS gc_clockgen_drv
xrb3 RST0 RSTB VDD VSS gc_clockgen_drv
xdb1 RSTD0 RSTDB_I VDD VSS gc_clockgen_inv
xdb2 RSTDB_I RSTD VDD VSS gc_clockgen_drv
xdb3 RSTD0 RSTDB VDD VSS gc_clockgen_drv
xib1 INT0 INTB_I VDD VSS gc_clockgen_inv
xib2 INTB_I INT VDD VSS gc_clockgen_drv
xib3 INT0 INTB VDD VSS gc_clockgen_drv
xsb1 SHE0_B SHE VDD VSS gc_clockgen_drv
xsb2 SHE0_B SHE_I VDD VSS gc_clockgen_inv
xsb3 SHE_I SHEB VDD VSS gc_clockgen_drv

* phase wire loads
xwrst RST VSS cparasitic c=30f
xwrstb RSTB VSS cparasitic c=30f
xwrstd RSTD VSS cparasitic c=30f
xwrstdb RSTDB VSS cparasitic c=30f
xwint INT VSS cparasitic c=30f
xwintb INTB VSS cparasitic c=30f
xwshe SHE VSS cparasitic c=30f
xwsheb SHEB VSS cparasitic c=30f
.ends gc_clockgen
