* gc_refarray: 2.8 pF fixed plus 5-bit binary array of 50 fF cap_cmim units, the EXC driver and the bridge top
.subckt gc_refarray VDD VSS AGND CODE0 CODE1 CODE2 CODE3 CODE4 RSTD RSTDB INT INTB BRIDGE_EN BRG_HOLD
+ TOP EXC BRG BTOP

* unit capacitor, 50 fF: 1.5 fF/um2 area plus 0.04 fF/um edge

* mode select
xm1_p BRN BRIDGE_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xm1_n BRN BRIDGE_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm2_p BRP BRN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xm2_n BRP BRN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm3_p BHB BRG_HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xm3_n BHB BRG_HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* fixed part, 56 units in two halves of 28
* capacitive mode, both halves from AGND to VSS
* bridge mode, both from BRG, then half A to VDD and half B to VSS
xc0 TOP PFA cap_cmim w=5.72u l=5.72u
xc1 TOP PFA cap_cmim w=5.72u l=5.72u
xc2 TOP PFA cap_cmim w=5.72u l=5.72u
xc3 TOP PFA cap_cmim w=5.72u l=5.72u
xc4 TOP PFA cap_cmim w=5.72u l=5.72u
xc5 TOP PFA cap_cmim w=5.72u l=5.72u
xc6 TOP PFA cap_cmim w=5.72u l=5.72u
xc7 TOP PFA cap_cmim w=5.72u l=5.72u
xc8 TOP PFA cap_cmim w=5.72u l=5.72u
xc9 TOP PFA cap_cmim w=5.72u l=5.72u
xc10 TOP PFA cap_cmim w=5.72u l=5.72u
xc11 TOP PFA cap_cmim w=5.72u l=5.72u
xc12 TOP PFA cap_cmim w=5.72u l=5.72u
xc13 TOP PFA cap_cmim w=5.72u l=5.72u
xc14 TOP PFA cap_cmim w=5.72u l=5.72u
xc15 TOP PFA cap_cmim w=5.72u l=5.72u
xc16 TOP PFA cap_cmim w=5.72u l=5.72u
xc17 TOP PFA cap_cmim w=5.72u l=5.72u
xc18 TOP PFA cap_cmim w=5.72u l=5.72u
xc19 TOP PFA cap_cmim w=5.72u l=5.72u
xc20 TOP PFA cap_cmim w=5.72u l=5.72u
xc21 TOP PFA cap_cmim w=5.72u l=5.72u
xc22 TOP PFA cap_cmim w=5.72u l=5.72u
xc23 TOP PFA cap_cmim w=5.72u l=5.72u
xc24 TOP PFA cap_cmim w=5.72u l=5.72u
xc25 TOP PFA cap_cmim w=5.72u l=5.72u
xc26 TOP PFA cap_cmim w=5.72u l=5.72u
xc27 TOP PFA cap_cmim w=5.72u l=5.72u
xc28 TOP PFB cap_cmim w=5.72u l=5.72u
xc29 TOP PFB cap_cmim w=5.72u l=5.72u
xc30 TOP PFB cap_cmim w=5.72u l=5.72u
xc31 TOP PFB cap_cmim w=5.72u l=5.72u
xc32 TOP PFB cap_cmim w=5.72u l=5.72u
xc33 TOP PFB cap_cmim w=5.72u l=5.72u
xc34 TOP PFB cap_cmim w=5.72u l=5.72u
xc35 TOP PFB cap_cmim w=5.72u l=5.72u
xc36 TOP PFB cap_cmim w=5.72u l=5.72u
xc37 TOP PFB cap_cmim w=5.72u l=5.72u
xc38 TOP PFB cap_cmim w=5.72u l=5.72u
xc39 TOP PFB cap_cmim w=5.72u l=5.72u
xc40 TOP PFB cap_cmim w=5.72u l=5.72u
xc41 TOP PFB cap_cmim w=5.72u l=5.72u
xc42 TOP PFB cap_cmim w=5.72u l=5.72u
xc43 TOP PFB cap_cmim w=5.72u l=5.72u
xc44 TOP PFB cap_cmim w=5.72u l=5.72u
xc45 TOP PFB cap_cmim w=5.72u l=5.72u
xc46 TOP PFB cap_cmim w=5.72u l=5.72u
xc47 TOP PFB cap_cmim w=5.72u l=5.72u
xc48 TOP PFB cap_cmim w=5.72u l=5.72u
xc49 TOP PFB cap_cmim w=5.72u l=5.72u
xc50 TOP PFB cap_cmim w=5.72u l=5.72u
xc51 TOP PFB cap_cmim w=5.72u l=5.72u
xc52 TOP PFB cap_cmim w=5.72u l=5.72u
xc53 TOP PFB cap_cmim w=5.72u l=5.72u
xc54 TOP PFB cap_cmim w=5.72u l=5.72u
xc55 TOP PFB cap_cmim w=5.72u l=5.72u

* fixed-part gating
* AGND switches: reset, capacitive mode
xfag_p1 FAGB RSTD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfag_p2 FAGB BRN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfag_n1 FAGB RSTD FAGM VSS sg13_lv_nmos w=0.6u l=0.13u
xfag_n2 FAGM BRN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xfag_ip FAG FAGB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xfag_in FAG FAGB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* BRG switches: reset, bridge mode
xfbr_p1 FBRB RSTD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfbr_p2 FBRB BRP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfbr_n1 FBRB RSTD FBRM VSS sg13_lv_nmos w=0.6u l=0.13u
xfbr_n2 FBRM BRP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xfbr_ip FBR FBRB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xfbr_in FBR FBRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* half A to VSS: integrate, capacitive mode
xfav_p1 FAVB INT VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfav_p2 FAVB BRN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfav_n1 FAVB INT FAVM VSS sg13_lv_nmos w=0.6u l=0.13u
xfav_n2 FAVM BRN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xfav_ip FAV FAVB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xfav_in FAV FAVB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* half A to VDD: integrate, bridge mode (FADB low turns the PMOS on)
xfad_p1 FADB INT VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfad_p2 FADB BRP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfad_n1 FADB INT FADM VSS sg13_lv_nmos w=0.6u l=0.13u
xfad_n2 FADM BRP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* half B to VSS: integrate in either mode, or the BRG hold
xfbv_p1 FBV INTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xfbv_p2 FBV BHB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xfbv_n1 FBV INTB FBVM VSS sg13_lv_nmos w=0.6u l=0.13u
xfbv_n2 FBVM BHB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* fixed-part plate switches, each half sized for its 28 units
* AGND pairs: half of the 4u/8u pair that settles 2.8 pF at mid-rail at slow_cold
xsPFA_an PFA FAG AGND VSS sg13_lv_nmos w=2.0u l=0.13u
xsPFA_ap PFA FAGB AGND VDD sg13_lv_pmos w=4.0u l=0.13u
xsPFB_an PFB FAG AGND VSS sg13_lv_nmos w=2.0u l=0.13u
xsPFB_ap PFB FAGB AGND VDD sg13_lv_pmos w=4.0u l=0.13u
* BRG pairs: 5.5 kohm at 0.6 V at slow_cold, 8 ns on a half, far below the bridge's 130 ns
xsPFA_bn PFA FBR BRG VSS sg13_lv_nmos w=4.0u l=0.13u
xsPFA_bp PFA FBRB BRG VDD sg13_lv_pmos w=8.0u l=0.13u
xsPFB_bn PFB FBR BRG VSS sg13_lv_nmos w=4.0u l=0.13u
xsPFB_bp PFB FBRB BRG VDD sg13_lv_pmos w=8.0u l=0.13u
* rail steps, each a few ns on a half's 1.4 pF
* Half B's NMOS also sinks the bridge's current (up to 86 uA at 14 kohm) while BRG_HOLD
* holds BRG at VSS.
xsPFA_v PFA FAV VSS VSS sg13_lv_nmos w=1.25u l=0.13u
xsPFA_d PFA FADB VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xsPFB_v PFB FBV VSS VSS sg13_lv_nmos w=1.25u l=0.13u

* bit 0, 1 unit
xc56 TOP PB0 cap_cmim w=5.72u l=5.72u
* The AGND switch is closed in reset or while the bit is clear, and the VSS switch
* only in integrate with the bit set, so a CODE change in reset moves no charge.
* bit 0 gating
xl0_ip CODEB0 CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl0_in CODEB0 CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl0_ap1 AON0 RSTDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl0_ap2 AON0 CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl0_an1 AON0 RSTDB AMID0 VSS sg13_lv_nmos w=0.3u l=0.13u
xl0_an2 AMID0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl0_bp AOFF0 AON0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl0_bn AOFF0 AON0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl0_vp1 VMID0 INTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl0_vp2 VON0 CODEB0 VMID0 VDD sg13_lv_pmos w=0.6u l=0.13u
xl0_vn1 VON0 INTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl0_vn2 VON0 CODEB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 0 plate switches, minimum size
xsPB0_an PB0 AON0 AGND VSS sg13_lv_nmos w=0.3u l=0.13u
xsPB0_ap PB0 AOFF0 AGND VDD sg13_lv_pmos w=0.6u l=0.13u
xsPB0_v PB0 VON0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 1, 2 units
xc57 TOP PB1 cap_cmim w=5.72u l=5.72u
xc58 TOP PB1 cap_cmim w=5.72u l=5.72u
* bit 1 gating
xl1_ip CODEB1 CODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl1_in CODEB1 CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl1_ap1 AON1 RSTDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl1_ap2 AON1 CODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl1_an1 AON1 RSTDB AMID1 VSS sg13_lv_nmos w=0.3u l=0.13u
xl1_an2 AMID1 CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl1_bp AOFF1 AON1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl1_bn AOFF1 AON1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl1_vp1 VMID1 INTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl1_vp2 VON1 CODEB1 VMID1 VDD sg13_lv_pmos w=0.6u l=0.13u
xl1_vn1 VON1 INTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl1_vn2 VON1 CODEB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 1 plate switches, minimum size
xsPB1_an PB1 AON1 AGND VSS sg13_lv_nmos w=0.3u l=0.13u
xsPB1_ap PB1 AOFF1 AGND VDD sg13_lv_pmos w=0.6u l=0.13u
xsPB1_v PB1 VON1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 2, 4 units
xc59 TOP PB2 cap_cmim w=5.72u l=5.72u
xc60 TOP PB2 cap_cmim w=5.72u l=5.72u
xc61 TOP PB2 cap_cmim w=5.72u l=5.72u
xc62 TOP PB2 cap_cmim w=5.72u l=5.72u
* bit 2 gating
xl2_ip CODEB2 CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl2_in CODEB2 CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl2_ap1 AON2 RSTDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl2_ap2 AON2 CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl2_an1 AON2 RSTDB AMID2 VSS sg13_lv_nmos w=0.3u l=0.13u
xl2_an2 AMID2 CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl2_bp AOFF2 AON2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl2_bn AOFF2 AON2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl2_vp1 VMID2 INTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl2_vp2 VON2 CODEB2 VMID2 VDD sg13_lv_pmos w=0.6u l=0.13u
xl2_vn1 VON2 INTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl2_vn2 VON2 CODEB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 2 plate switches, minimum size
xsPB2_an PB2 AON2 AGND VSS sg13_lv_nmos w=0.3u l=0.13u
xsPB2_ap PB2 AOFF2 AGND VDD sg13_lv_pmos w=0.6u l=0.13u
xsPB2_v PB2 VON2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 3, 8 units
xc63 TOP PB3 cap_cmim w=5.72u l=5.72u
xc64 TOP PB3 cap_cmim w=5.72u l=5.72u
xc65 TOP PB3 cap_cmim w=5.72u l=5.72u
xc66 TOP PB3 cap_cmim w=5.72u l=5.72u
xc67 TOP PB3 cap_cmim w=5.72u l=5.72u
xc68 TOP PB3 cap_cmim w=5.72u l=5.72u
xc69 TOP PB3 cap_cmim w=5.72u l=5.72u
xc70 TOP PB3 cap_cmim w=5.72u l=5.72u
* bit 3 gating
xl3_ip CODEB3 CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl3_in CODEB3 CODE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl3_ap1 AON3 RSTDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl3_ap2 AON3 CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl3_an1 AON3 RSTDB AMID3 VSS sg13_lv_nmos w=0.3u l=0.13u
xl3_an2 AMID3 CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl3_bp AOFF3 AON3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl3_bn AOFF3 AON3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl3_vp1 VMID3 INTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl3_vp2 VON3 CODEB3 VMID3 VDD sg13_lv_pmos w=0.6u l=0.13u
xl3_vn1 VON3 INTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl3_vn2 VON3 CODEB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 3 plate switches
xsPB3_an PB3 AON3 AGND VSS sg13_lv_nmos w=0.6u l=0.13u
xsPB3_ap PB3 AOFF3 AGND VDD sg13_lv_pmos w=1.2u l=0.13u
xsPB3_v PB3 VON3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* bit 4, 16 units
xc71 TOP PB4 cap_cmim w=5.72u l=5.72u
xc72 TOP PB4 cap_cmim w=5.72u l=5.72u
xc73 TOP PB4 cap_cmim w=5.72u l=5.72u
xc74 TOP PB4 cap_cmim w=5.72u l=5.72u
xc75 TOP PB4 cap_cmim w=5.72u l=5.72u
xc76 TOP PB4 cap_cmim w=5.72u l=5.72u
xc77 TOP PB4 cap_cmim w=5.72u l=5.72u
xc78 TOP PB4 cap_cmim w=5.72u l=5.72u
xc79 TOP PB4 cap_cmim w=5.72u l=5.72u
xc80 TOP PB4 cap_cmim w=5.72u l=5.72u
xc81 TOP PB4 cap_cmim w=5.72u l=5.72u
xc82 TOP PB4 cap_cmim w=5.72u l=5.72u
xc83 TOP PB4 cap_cmim w=5.72u l=5.72u
xc84 TOP PB4 cap_cmim w=5.72u l=5.72u
xc85 TOP PB4 cap_cmim w=5.72u l=5.72u
xc86 TOP PB4 cap_cmim w=5.72u l=5.72u
* bit 4 gating
xl4_ip CODEB4 CODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl4_in CODEB4 CODE4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl4_ap1 AON4 RSTDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl4_ap2 AON4 CODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xl4_an1 AON4 RSTDB AMID4 VSS sg13_lv_nmos w=0.3u l=0.13u
xl4_an2 AMID4 CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl4_bp AOFF4 AON4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl4_bn AOFF4 AON4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xl4_vp1 VMID4 INTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xl4_vp2 VON4 CODEB4 VMID4 VDD sg13_lv_pmos w=0.6u l=0.13u
xl4_vn1 VON4 INTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xl4_vn2 VON4 CODEB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* bit 4 plate switches
xsPB4_an PB4 AON4 AGND VSS sg13_lv_nmos w=1.2u l=0.13u
xsPB4_ap PB4 AOFF4 AGND VDD sg13_lv_pmos w=2.4u l=0.13u
xsPB4_v PB4 VON4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* sensor excitation, AGND in reset and VDD in integrate, AGND only in bridge mode
* 3.2 pF settles in a few ns through about 1 kohm
xexc_p EXC FAVB VDD VDD sg13_lv_pmos w=4u l=0.13u
xeag_p1 EAG RSTDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xeag_p2 EAG BRN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xeag_n1 EAG RSTDB EAGM VSS sg13_lv_nmos w=0.6u l=0.13u
xeag_n2 EAGM BRN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xeag_ip EAGB EAG VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xeag_in EAGB EAG VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xexc_agn EXC EAG AGND VSS sg13_lv_nmos w=4u l=0.13u
xexc_agp EXC EAGB AGND VDD sg13_lv_pmos w=8u l=0.13u

* bridge top: VDD while awake in bridge mode, VSS otherwise
* 80 um of PMOS is 31 ohm at slow_cold with the bridge's 27 uA, under the 44 ohm that keeps
* the bridge within 0.1 % of ratiometric.
xbt1_p BTG BRP VDD VDD sg13_lv_pmos w=4u l=0.13u
xbt1_n BTG BRP VSS VSS sg13_lv_nmos w=2u l=0.13u
xbt_p BTOP BTG VDD VDD sg13_lv_pmos w=80u l=0.13u ng=8
* the pull-down only holds BTOP at VSS and carries no current
xbt_n BTOP BTG VSS VSS sg13_lv_nmos w=1u l=0.13u

* wire loads of the array
xwtop TOP VSS cparasitic c=30f
xwexc EXC VSS cparasitic c=20f
xwbrg BRG VSS cparasitic c=40f
xwbtop BTOP VSS cparasitic c=40f
.ends gc_refarray
