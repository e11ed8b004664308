Bacora clock at the reset code
.include benches/macro.inc
.control
save v(CLK)
tran 0.1u 280u 0 0.1u
wrdata clock.txt v(CLK)
.endc
.end
