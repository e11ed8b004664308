Bacora supply current, oscillator running at the reset code
.include benches/macro.inc
.control
save v(CLK) i(V_vdd)
tran 0.1u 280u 0 0.1u
wrdata current.txt v(CLK) i(V_vdd)
.endc
.end
