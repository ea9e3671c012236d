* includes the deck that includes it
.include include_cycle.sp
R1 in 0 1k
