brace expression
V1 in 0 1
R1 in 0 {rval}
