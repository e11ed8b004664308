Bacora trim range's top end: frequency at code 61 from enable, settled
.include benches/macro.inc
.control
save v(CLK)
alterparam code=61
reset
tran 0.1u 320u 0 0.1u
wrdata range_top.txt v(CLK)
.endc
.end
