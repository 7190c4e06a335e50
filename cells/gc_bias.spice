* gc_bias: cascoded 10 uA sinks mirrored from IREF
.subckt gc_bias VDD VSS IREF BIAS_EN IB_OTA IB_AGND IB_SH

* enable inverter
xinvp ENB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xinvn ENB BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* IREF entry gate
* It opens in power-down, so the current into IREF stops instead of flowing to VSS.
xsw_n IREF BIAS_EN CASC VSS sg13_lv_nmos w=4u l=0.13u
xsw_p IREF ENB CASC VDD sg13_lv_pmos w=8u l=0.13u

* reference branch, self-biased cascode
* 20 kohm: the mirror devices get about 0.2 V of VDS at 10 uA
xrcas CASC MIRR VSS rppd w=0.5u l=39u
xmcas0 MIRR CASC TAIL0 VSS sg13_lv_nmos w=2u l=0.5u
xmref TAIL0 MIRR VSS VSS sg13_lv_nmos w=2u l=2u

* client sinks, copies of the reference pair
xmcas1 IB_OTA CASC TAIL1 VSS sg13_lv_nmos w=2u l=0.5u
xmout1 TAIL1 MIRR VSS VSS sg13_lv_nmos w=2u l=2u
xmcas2 IB_AGND CASC TAIL2 VSS sg13_lv_nmos w=2u l=0.5u
xmout2 TAIL2 MIRR VSS VSS sg13_lv_nmos w=2u l=2u
xmcas3 IB_SH CASC TAIL3 VSS sg13_lv_nmos w=2u l=0.5u
xmout3 TAIL3 MIRR VSS VSS sg13_lv_nmos w=2u l=2u

* power-down clamps
xoffc CASC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xoffm MIRR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends gc_bias
