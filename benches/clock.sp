Bacora clock at the reset code
.include benches/macro.inc
.control
save v(CLK)
tran 0.2u 320u 0 0.2u
wrdata clock.txt v(CLK)
.endc
.end
