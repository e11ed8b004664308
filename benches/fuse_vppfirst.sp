Fuse store: VPP raised to the programming supply before VDD, strobes low
.include benches/fuse.inc
* vpp from the tester ramps at 0.5 us, vdd and the loads from 0 at 3 us in 10 us, EN and every strobe
* low (their drivers sit on vdd); a link's current is its voltage over the intact link's resistance
.control
alterparam vdd0=0
alterparam tvdd=3u
alterparam phase=0
alterparam pattern=0
reset
tran 20n 16u 0 20n
let rlink = 95
let worst = 0
foreach k 0 1 2 3 4 5 6
  let drop = abs(v(VPP) - v(xdut.x$k.d))
  meas tran dmax max drop from=0 to=16e-6
  if dmax gt worst
    let worst = dmax
  end
end
let vpp_first_ma = worst / rlink * 1e3
meas tran pgmax max v(xdut.x0.pg) from=0 to=16e-6
echo "vpp_first_max_ma = $&vpp_first_ma"
echo "vpp_first_gate_v = $&pgmax"
.endc
.end
