Bacora oscillation condition and the amplitude device's reach at codes 0, 36 and 63
.include benches/macro.inc

* mp's gate to vss from the settled oscillation on: a kit nmos, driven through 1 kohm, 10 ns edge
* held at -0.3 V while off: 10 pA at ff and 85 C against the detector's 80 nA tails
V_tie tie_s 0 pwl(0 -0.3 280u -0.3 280.01u {vdd})
R_tie tie_s TIE 1k
XMTIE xdut.xamp.g TIE 0 0 sg13_lv_nmos w=4u l=0.13u  $ 180 ohm on: gate within 0.1 mV of vss

.control
save v(xdut.V2) v(xdut.T3) v(xdut.VG) v(xdut.xamp.g)
alterparam code=0
reset
tran 0.1u 360u 0 0.1u
wrdata oscillation_0.txt v(xdut.V2) v(xdut.T3) v(xdut.VG) v(xdut.xamp.g)
alterparam code=36
reset
tran 0.1u 360u 0 0.1u
wrdata oscillation_36.txt v(xdut.V2) v(xdut.T3) v(xdut.VG) v(xdut.xamp.g)
alterparam code=63
reset
tran 0.1u 360u 0 0.1u
wrdata oscillation_63.txt v(xdut.V2) v(xdut.T3) v(xdut.VG) v(xdut.xamp.g)
.endc
.end
