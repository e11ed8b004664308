Fuse store: power-up with VPP open and every link intact, then a read at enable
.include benches/fuse.inc
.csparam vdd_c={vdd}
* vdd and the loads ramp from 0 in 10 us, EN rises at 12 us, the outputs are sampled at 15 us
.control
alterparam vdd0=0
alterparam phase=1
alterparam pattern=0
alterparam vppopen=1
alterparam ton1=12u
alterparam toff1=100
alterparam fselon=0
reset
let half = vdd_c / 2
tran 20n 15.5u 0 5n
let code = 0
let weight = 1
foreach out FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5
  meas tran level find v($out) at=15e-6
  if level gt half
    let code = code + weight
  end
  let weight = weight * 2
end
meas tran lock find v(FLOCK) at=15e-6
let flock = lock gt half
echo "powerup_code = $&code"
echo "powerup_flock = $&flock"
.endc
.end
