Fuse store: two patterns written with program strobes, then read back at a rising EN
.include benches/fuse.inc
.csparam vdd_c={vdd}
.control
set errors_list = ""
let errors = 0
let program_min = 1
let other_max = 0
let read_max = 0
let peak_max = 0
let static_max = 0
let mean_max = 0
let half = vdd_c / 2
* pattern 73: code 45 (45 xor 36 = 9, links 0 and 3) and FLOCK; pattern 54: code 18 (links 1, 2, 4, 5)
foreach pattern 73 54
  alterparam pattern = $pattern
  alterparam phase = 0
  reset
  if $pattern eq 73
    set strobed = ( 0 3 6 )
    let expect = vector(7)
    let expect[0] = 1
    let expect[1] = 0
    let expect[2] = 1
    let expect[3] = 1
    let expect[4] = 0
    let expect[5] = 1
    let expect[6] = 1
    let tstop = 40e-6
  else
    set strobed = ( 1 2 4 5 )
    let expect = vector(7)
    let expect[0] = 0
    let expect[1] = 1
    let expect[2] = 0
    let expect[3] = 0
    let expect[4] = 1
    let expect[5] = 0
    let expect[6] = 0
    let tstop = 52e-6
  end
  save v(VPP) i(V_pp) v(xdut.x0.d) v(xdut.x1.d) v(xdut.x2.d) v(xdut.x3.d) v(xdut.x4.d) v(xdut.x5.d) v(xdut.x6.d)
  tran 20n $&tstop 0 0.2u
  let ipp = -i(V_pp)
  let d0 = v(xdut.x0.d)
  let d1 = v(xdut.x1.d)
  let d2 = v(xdut.x2.d)
  let d3 = v(xdut.x3.d)
  let d4 = v(xdut.x4.d)
  let d5 = v(xdut.x5.d)
  let d6 = v(xdut.x6.d)
  * each strobe: the selected link's current is the pin's current over the strobe's second half less
  * the pin's current just before it; any other link's is its voltage over the selected link's resistance
  let n = 0
  foreach k $strobed
    let ta = 2e-6 + n * 12e-6
    let tb = ta - 0.2e-6
    let tc = ta - 1e-6
    let td = ta + 5e-6
    let te = ta + 10e-6
    meas tran ibase avg ipp from=$&tc to=$&tb
    meas tran ilink avg ipp from=$&td to=$&te
    let dsel = v(vpp) - d$k
    meas tran vlink avg dsel from=$&td to=$&te
    let iprog = ilink - ibase
    let rlink = vlink / iprog
    echo "link $k: $&iprog A, $&rlink ohm"
    if iprog lt program_min
      let program_min = iprog
    end
    foreach j 0 1 2 3 4 5 6
      if $j ne $k
        let dother = abs(v(vpp) - d$j)
        meas tran vother max dother from=$&ta to=$&te
        if vother / rlink gt other_max
          let other_max = vother / rlink
        end
      end
    end
    let n = n + 1
  end
  * read back: the links stand in blown or at 1.5 times, EN rises at 1 us, outputs sampled at 3.9 us
  alterparam phase = 1
  if $pattern eq 73
    alterparam vppopen = 1
  else
    alterparam vppopen = 0
  end
  reset
  save v(EN) v(xdut.next6) i(V_vdd) v(FCODE0) v(FCODE1) v(FCODE2) v(FCODE3) v(FCODE4) v(FCODE5) v(FLOCK)
  * steps of at most 5 ns: longer ones across the slow ramps end in a step too small at sf_cold
  tran 20n 4u 0 5n
  let k = 0
  foreach out FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK
    meas tran level find v($out) at=3.9e-6
    let bit = level gt half
    if bit ne expect[k]
      let errors = errors + 1
      echo "pattern $pattern: $out read wrong"
    end
    let k = k + 1
  end
  meas tran tread trig v(EN) val=$&half rise=1 targ v(xdut.next6) val=$&half rise=1
  if tread gt read_max
    let read_max = tread
  end
  * read current: the largest mean over 20 ns from EN to 2 us after, and the mean from EN to the last decision
  let ivdd = -i(V_vdd)
  let wa = 1e-6
  while wa lt 3e-6
    let wb = wa + 20e-9
    meas tran qwin integ ivdd from=$&wa to=$&wb
    if qwin / 20e-9 gt peak_max
      let peak_max = qwin / 20e-9
    end
    let wa = wb
  end
  let tdone = 1e-6 + tread
  meas tran qread integ ivdd from=1e-6 to=$&tdone
  if qread / tread gt mean_max
    let mean_max = qread / tread
  end
  meas tran istatic avg ivdd from=3.4e-6 to=3.9e-6
  if istatic gt static_max
    let static_max = istatic
  end
end
let program_ma = program_min * 1e3
let other_ma = other_max * 1e3
let read_us = read_max * 1e6
let peak_ua = peak_max * 1e6
let static_na = static_max * 1e9
let mean_ua = mean_max * 1e6
echo "errors = $&errors"
echo "program_ma = $&program_ma"
echo "other_link_ma = $&other_ma"
echo "read_us = $&read_us"
echo "read_peak_ua = $&peak_ua"
echo "read_mean_ua = $&mean_ua"
echo "static_na = $&static_na"
.endc
.end
