* rc step for the raw file reader
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set filetype=FILETYPE
op
write rc_step.raw all
set appendwrite
tran 10n 5u 0 10n
write rc_step.raw v(out)
.endc
.end
