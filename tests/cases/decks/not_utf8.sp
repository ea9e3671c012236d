not utf-8 text
V1 in 0 1
C1 in 0 1µF
