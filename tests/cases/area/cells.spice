* small hierarchy with known footprints for the area estimate
.subckt leaf A B VSS
xm1 A B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
xc1 A VSS cap_cmim w=10u l=10u $ inline comment
.ends leaf

.subckt pair A B VSS
x1 A B VSS leaf
x2 A B VSS leaf
xr1 A B VSS rppd w=1u l=10u b=1
+ m=1
.ends pair

.subckt gibbous_cap A B VSS
xp A B VSS pair
xi A VSS sg13g2_inv_1
.ends gibbous_cap
