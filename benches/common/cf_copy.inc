* bench copy of Cf, 24 units, charged by a 1 V ramp for the leakage current

xcf1 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf2 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf3 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf4 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf5 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf6 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf7 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf8 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf9 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf10 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf11 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf12 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf13 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf14 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf15 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf16 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf17 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf18 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf19 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf20 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf21 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf22 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf23 cfcopy 0 cap_cmim w=5.72u l=5.72u
xcf24 cfcopy 0 cap_cmim w=5.72u l=5.72u
vcfcopy cfcopy 0 pwl(0 0 0.2u 0 1.2u 1)
