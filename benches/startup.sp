Bacora start-up from enable, then again after 1 us of enable low
.include benches/macro.inc
.control
alterparam toff=305u
reset
save v(CLK) v(xdut.V2) v(xdut.V1) v(xdut.X3) v(xdut.N1) v(xdut.X2) v(xdut.VG) v(xdut.HOLD)
tran 0.1u 606u 0 0.1u
wrdata startup.txt v(CLK) v(xdut.V2) v(xdut.V1) v(xdut.X3) v(xdut.N1) v(xdut.X2) v(xdut.VG) v(xdut.HOLD)
.endc
.end
