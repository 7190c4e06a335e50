* kT/C check: a kit resistor samples onto a kit capacitor through a switch, treated as the noise bench treats a frozen state
.param sample=1

* the source side rests at mid-rail through 10 kohm of rppd, the switch is closed
vdd vdd 0 {vdd}
vmid src 0 dc {vdd/2} ac 1
xr src mid 0 rppd w=0.5u l=10u b=0
xs hold vdd mid 0 sg13_lv_nmos w=1u l=0.13u
xc hold 0 cap_cmim w=25.77u l=25.77u

* a copy of the capacitor, driven at 1 MHz, to read its value at this corner
vac drive 0 dc 0 ac 1
xcopy drive 0 cap_cmim w=25.77u l=25.77u

.control
set filetype=ascii
noise v(hold) vmid dec 10 1 100g 1
setplot noise2
write ktc_noise.raw
ac lin 1 1meg 1meg
let cap_f = abs(i(vac)) / (2 * pi * 1e6)
print cap_f
print cap_f > ktc_cap.txt
.endc
.end
