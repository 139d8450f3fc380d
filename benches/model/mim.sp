GOLDS model, flying and output capacitance at the corner
.include $SIGNOFF_HEADER
.include model_core.sp

VFLY fly 0 dc 0 ac 1
XCFLY fly 0 sky130_fd_pr__cap_mim_m3_1 w={cfly_w} l={cfly_l}
VOUT out 0 dc 0 ac 1
XCOUT out 0 sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}

.ac lin 1 1meg 1meg
.control
set num_threads=1
run
let cfly = abs(imag(i(vfly))) / (2 * pi * 1meg)
let cout = abs(imag(i(vout))) / (2 * pi * 1meg)
echo "cfly_f = $&cfly"
echo "cout_f = $&cout"
.endc
.end
