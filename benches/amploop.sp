Bacora amplitude loop: envelope, detector ground and the amplitude device's gate at codes 2, 36 and 61
.include benches/macro.inc
.control
save v(CLK) v(xdut.V2) v(xdut.VG) v(xdut.xamp.g)
alterparam code=2
reset
* code 2 runs longer: at ss_cold its 60 kHz leaves fewer than ten settled cycles in 280 us
tran 0.1u 400u 0 0.1u
wrdata amploop_2.txt v(CLK) v(xdut.V2) v(xdut.VG) v(xdut.xamp.g)
alterparam code=36
reset
tran 0.1u 280u 0 0.1u
wrdata amploop_36.txt v(CLK) v(xdut.V2) v(xdut.VG) v(xdut.xamp.g)
alterparam code=61
reset
tran 0.1u 280u 0 0.1u
wrdata amploop_61.txt v(CLK) v(xdut.V2) v(xdut.VG) v(xdut.xamp.g)
.endc
.end
