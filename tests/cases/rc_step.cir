rc step for the raw-file reader
vvin in 0 pwl(0 0 1n 0 1.001n 2)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n
write rc_step.raw v(out) v(in) i(vvin)
set filetype=ascii
write rc_step_ascii.raw v(out) v(in) i(vvin)
.endc
.end
