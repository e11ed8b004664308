Bacora clock at the reset code, with the drawn core
.include benches/macro.inc
.include spice/bias.spice
.include spice/vgnd.spice
.include spice/ampctl.spice
.include spice/start.spice
.include spice/comp.spice
.control
save v(CLK)
tran 0.1u 280u 0 0.1u
wrdata clock.txt v(CLK)
.endc
.end
