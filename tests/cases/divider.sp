Divider case, generator of divider_ascii.raw and divider_binary.raw
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
R2 b 0 1k
.control
tran 0.25n 1n
set filetype=ascii
write divider_ascii.raw v(a) v(b) i(v1)
set filetype=binary
write divider_binary.raw v(a) v(b) i(v1)
.endc
.end
