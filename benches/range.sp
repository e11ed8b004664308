Bacora trim range: frequency at codes 2 and 61
.include benches/macro.inc
.control
save v(CLK)
alterparam code=2
reset
tran 0.1u 280u 0 0.1u
wrdata range_2.txt v(CLK)
alterparam code=61
reset
tran 0.1u 280u 0 0.1u
wrdata range_61.txt v(CLK)
.endc
.end
