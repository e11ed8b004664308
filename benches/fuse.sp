Fuse store: all seven links programmed with strobes, then patterns read back at a rising EN
.include benches/fuse.inc
.csparam vdd_c={vdd}
.control
* Program: pattern 127, one 0.2 us strobe for each link in turn (the logic strobes for 10 us: the
* link current settles within 30 ns, so a short strobe measures the same current), VPP from the
* tester behind 1 ohm. Each link's current is the current of its 10 mohm series resistor.
* Reads: the links stand in blown (2 kohm / 1.5) or intact at 1.5 times the kit's value; EN rises
* at 0.1 us and the outputs are sampled at 1.6 us. Pattern 127 (all blown) is read with VPP at VSS
* through the tester and pattern 0 (all intact) with VPP open: each link then meets the shared
* clamp or pin with the most current on the side that must lose (a mixed pattern shares less; 73,
* code 45 and FLOCK, was read in the design runs). Read transients take steps of at most 3 ns:
* with 5 ns steps 2 of 50 mismatch runs, and with 20 ns steps 8 of 20 reads at tt, stopped on a
* step too small at VPP as RD's driver chain switched.
let half = vdd_c / 2
let program_min = 1
let other_max = 0
let lv_max = 0
let errors = 0
let peak_max = 0
let static_max = 0
let read_max = 0
alterparam pattern = 127
alterparam phase = 0
reset
save v(VPP) @r.xdut.x0.rcut[i] @r.xdut.x1.rcut[i] @r.xdut.x2.rcut[i] @r.xdut.x3.rcut[i] @r.xdut.x4.rcut[i] @r.xdut.x5.rcut[i] @r.xdut.x6.rcut[i]
+ v(FCODE0) v(FCODE1) v(FCODE2) v(FCODE3) v(FCODE4) v(FCODE5) v(FLOCK) v(BANK0) v(BANK1) v(BANK2) v(BANK3) v(BANK4) v(BANK5)
tran 10n 2.6u 0 50n
let ilk0 = @r.xdut.x0.rcut[i]
let ilk1 = @r.xdut.x1.rcut[i]
let ilk2 = @r.xdut.x2.rcut[i]
let ilk3 = @r.xdut.x3.rcut[i]
let ilk4 = @r.xdut.x4.rcut[i]
let ilk5 = @r.xdut.x5.rcut[i]
let ilk6 = @r.xdut.x6.rcut[i]
foreach k 0 1 2 3 4 5 6
  let ta = 0.4e-6 + $k * 0.3e-6
  let tb = ta + 0.1e-6
  let te = ta + 0.2e-6
  meas tran ilink avg ilk$k from=$&tb to=$&te
  let ilink = abs(ilink)
  echo "link $k: $&ilink A"
  if ilink lt program_min
    let program_min = ilink
  end
  foreach j 0 1 2 3 4 5 6
    if $j ne $k
      let iother = abs(ilk$j)
      meas tran ioth max iother from=$&ta to=$&te
      if ioth gt other_max
        let other_max = ioth
      end
    end
  end
end
* the store's outputs are its only nets that reach sg13_lv gates (the banks' and the logic's inputs)
foreach out FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK BANK0 BANK1 BANK2 BANK3 BANK4 BANK5
  meas tran vlv max v($out) from=0 to=2.6e-6
  if vlv gt lv_max
    let lv_max = vlv
  end
end
alterparam phase = 1
foreach pattern 127 0
  alterparam pattern = $pattern
  if $pattern eq 127
    alterparam vppopen = 0
  end
  if $pattern eq 0
    alterparam vppopen = 1
  end
  reset
  save i(V_vdd) v(FCODE0) v(FCODE1) v(FCODE2) v(FCODE3) v(FCODE4) v(FCODE5) v(FLOCK)
  tran 1n 2.1u 0 3n
  * expected outputs: a blown link reads 1, except on bits 2 and 5, which hold the code xor 100100b
  let p = $pattern
  let expect = vector(7)
  let k = 0
  while k lt 7
    let expect[k] = floor(p / 2^k) - 2 * floor(p / 2^(k + 1))
    let k = k + 1
  end
  let expect[2] = 1 - expect[2]
  let expect[5] = 1 - expect[5]
  let k = 0
  foreach out FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK
    let level = 0.5 * vdd_c
    meas tran level find v($out) at=1.6e-6
    if (level gt half) ne expect[k]
      let errors = errors + 1
      echo "pattern $pattern: $out read wrong"
    end
    let k = k + 1
  end
  * read current: the largest mean over 20 ns from EN to 2 us after it; static current 1.5 to 2 us
  * after EN; the read ends when the store's current last falls through 1 uA
  let ivdd = -i(V_vdd)
  let wa = 0.1e-6
  while wa lt 2.08e-6
    let wb = wa + 20e-9
    meas tran qwin integ ivdd from=$&wa to=$&wb
    if qwin / 20e-9 gt peak_max
      let peak_max = qwin / 20e-9
    end
    let wa = wa + 10e-9
  end
  meas tran istatic avg ivdd from=1.6e-6 to=2.1e-6
  if istatic gt static_max
    let static_max = istatic
  end
  let tend = 0
  meas tran tend when ivdd=1e-6 fall=last
  let tread = tend - 0.1e-6
  if tread gt read_max
    let read_max = tread
  end
end
let program_ma = program_min * 1e3
let other_ma = other_max * 1e3
let read_us = read_max * 1e6
let peak_ua = peak_max * 1e6
let static_na = static_max * 1e9
echo "errors = $&errors"
echo "program_ma = $&program_ma"
echo "other_link_ma = $&other_ma"
echo "lv_net_max_v = $&lv_max"
echo "read_us = $&read_us"
echo "read_peak_ua = $&peak_ua"
echo "static_na = $&static_na"
.endc
.end
