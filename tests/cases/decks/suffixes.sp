scale suffixes, one element per case
Rref a 0 1
Cfemto a 0 2f
Cpico a 0 10pF
Cnano a 0 3n
Cmicro a 0 4.7u
Cmilli a 0 1m
Cmilliupper a 0 1M
Cmeg a 0 1meg
Cmegupper a 0 2.5MEG
Cmil a 0 1mil
Cmilupper a 0 2MIL
Rkilo a 0 1kOhm
Cgiga a 0 1g
Ctera a 0 1t
Cexponent a 0 1e-12
Cexponentkilo a 0 3.3e3k
Cexponentfarad a 0 1e-12F
Rohm a 0 5ohm
Cleadingpoint a 0 .5
Ctrailingpoint a 0 5.
Cplus a 0 +2p
.end
