* shunts to ground at both ends of the line
Rleak mid 0 1meg
Rshunt far 0 3.3e3k
