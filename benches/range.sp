Bacora trim range: frequency at code 2, then at code 61 after the trim inputs step at 280 us
.include benches/macro.inc
.control
save v(CLK)
alterparam code=2
alterparam code2=61
alterparam tcode2=280u
reset
tran 0.1u 520u 0 0.1u
wrdata range.txt v(CLK)
.endc
.end
