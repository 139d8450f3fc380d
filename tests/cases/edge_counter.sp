edge counter behind the controller's input bridge
* 32 rising edges of 2 ns at 25 ns, stepped at most 50 ps so that points fall inside each edge

* CLOCK
vclk clk 0 pulse(0 1.2 10n 2n 2n 10.5n 25n)

* BRIDGE UNDER TEST
ain [clk] [dclk] golds_ctrl_in
@BRIDGE@

* COUNTER
acount [dclk] [d0 d1 d2 d3 d4 d5 d6] counter
.model counter d_cosim simulation="ivlng" sim_args=["@IMAGE@"]
aout [d0 d1 d2 d3 d4 d5 d6] [q0 q1 q2 q3 q4 q5 q6] counter_out
.model counter_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.control
tran 10p 810n 0 50p
let last = length(time) - 1
print v(q0)[last] v(q1)[last] v(q2)[last] v(q3)[last] v(q4)[last] v(q5)[last] v(q6)[last]
.endc
.end
