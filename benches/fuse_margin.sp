Fuse store: every link at 300, 550 and 1000 ohm, read at the normal, high and low margin references
.include benches/fuse.inc
.csparam vdd_c={vdd}
* all seven links stand in as plain resistors; EN rises at 1, 4 and 7 us with MREAD 00, 01 and 10;
* each figure is the number of the seven bits read blown
.control
alterparam phase=1
alterparam pattern=127
alterparam vppopen=0
alterparam ton1=1u
alterparam toff1=3.5u
alterparam ton2=4u
alterparam toff2=6.5u
alterparam ton3=7u
alterparam mread1=0
alterparam mread2=1
alterparam mread3=2
reset
let half = vdd_c / 2
foreach ohm 300 550 1000
  alterparam rblown = $ohm
  reset
  tran 20n 9.5u 0 5n
  let n = 0
  foreach tsample 3.4e-6 6.4e-6 9.4e-6
    let blown = 0
    foreach out FCODE0 FCODE1 FCODE3 FCODE4 FLOCK
      meas tran level find v($out) at=$tsample
      if level gt half
        let blown = blown + 1
      end
    end
    foreach out FCODE2 FCODE5
      meas tran level find v($out) at=$tsample
      if level lt half
        let blown = blown + 1
      end
    end
    if $ohm eq 300
      if n eq 0
        echo "blown_of_7_at_300_normal = $&blown"
      end
    end
    if $ohm eq 300
      if n eq 1
        echo "blown_of_7_at_300_high = $&blown"
      end
    end
    if $ohm eq 300
      if n eq 2
        echo "blown_of_7_at_300_low = $&blown"
      end
    end
    if $ohm eq 550
      if n eq 0
        echo "blown_of_7_at_550_normal = $&blown"
      end
    end
    if $ohm eq 550
      if n eq 1
        echo "blown_of_7_at_550_high = $&blown"
      end
    end
    if $ohm eq 550
      if n eq 2
        echo "blown_of_7_at_550_low = $&blown"
      end
    end
    if $ohm eq 1000
      if n eq 0
        echo "blown_of_7_at_1000_normal = $&blown"
      end
    end
    if $ohm eq 1000
      if n eq 1
        echo "blown_of_7_at_1000_high = $&blown"
      end
    end
    if $ohm eq 1000
      if n eq 2
        echo "blown_of_7_at_1000_low = $&blown"
      end
    end
    let n = n + 1
  end
end
.endc
.end
