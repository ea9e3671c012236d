* far-end load
Cfar far 0 1e-12
.include shunts.sp
