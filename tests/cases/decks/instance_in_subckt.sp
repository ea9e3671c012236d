instance inside a subckt
V1 in 0 1
.subckt line a b
X1 a b other
.ends line
