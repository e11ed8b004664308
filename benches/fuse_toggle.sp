Fuse store: EN dropped in the middle of a read, then raised again
.include benches/fuse.inc
.csparam vdd_c={vdd}
* pattern 73 written (code 45 and FLOCK); EN rises at 1 us, falls at 1.3 us with bits still
* unread, rises again at 1.6 us; the outputs are sampled at 3.9 us
.control
alterparam phase=1
alterparam pattern=73
alterparam vppopen=1
alterparam ton1=1u
alterparam toff1=1.3u
alterparam ton2=1.6u
alterparam toff2=100
alterparam ton3=100
reset
let half = vdd_c / 2
let expect = vector(7)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 1
tran 20n 4u 0 5n
let errors = 0
let k = 0
foreach out FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK
  meas tran level find v($out) at=3.9e-6
  let bit = level gt half
  if bit ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "toggle_errors = $&errors"
.endc
.end
