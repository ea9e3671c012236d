include of a file that is not there
V1 in 0 1
.include no_such_file.sp
R1 in 0 1k
