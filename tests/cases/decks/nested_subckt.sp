subckt inside a subckt
.subckt line a b
R1 a b 1k
.subckt inner c d
.ends inner
.ends line
