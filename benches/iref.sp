Bacora clock at the reset code with the reference at 0.8, 1.0 and 1.2 uA
.include benches/macro.inc
* each current through the same 9.7 Mohm: the source is 9.7 Mohm times it plus about 0.28 V at IREF;
* the run's own mean current is printed beside its frequency
.control
save v(CLK) i(V_ref)
alterparam vref=8.04
reset
tran 0.1u 280u 0 0.1u
wrdata iref_0p8.txt v(CLK) i(V_ref)
alterparam vref=9.98
reset
tran 0.1u 280u 0 0.1u
wrdata iref_1p0.txt v(CLK) i(V_ref)
alterparam vref=11.92
reset
tran 0.1u 280u 0 0.1u
wrdata iref_1p2.txt v(CLK) i(V_ref)
.endc
.end
