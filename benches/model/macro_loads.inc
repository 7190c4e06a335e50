* sensor, loads and the macro

csensor exc sns ${sensor_pf}p
cpar sns 0 ${parasitic_pf}p
cadc vout 0 2p
cready ready 0 50f

xdut vdd 0 iref clk en mode code0 code1 code2 code3 code4 exc sns brg btop vout ready gibbous_cap
