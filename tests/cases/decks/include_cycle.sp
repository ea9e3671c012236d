include cycle
V1 in 0 1
.include include_cycle_back.sp
