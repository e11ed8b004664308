Bacora clock duty cycle at the reset code
.include benches/macro.inc
.control
save v(CLK)
tran 0.2u 320u 0 0.2u
wrdata duty.txt v(CLK)
.endc
.end
