Fuse store: the highest voltage on the nets of sg13_lv devices next to the high-voltage ones while programming
.include benches/fuse.inc
* pattern 73 programmed: links 0, 3 and 6 strobed in turn while the other drains sit at vpp through
* their links; the nets: each sense node, the reference node, the read source node, each isolation
* gate, the strobes' inverters, the clamp's and the references' gates, and vdd itself
.control
alterparam phase=0
alterparam pattern=73
reset
tran 20n 40u 0 0.2u
let worst = 0
foreach net xdut.is xdut.refs xdut.clamp xdut.gaten xdut.gateh xdut.gatel vdd
  meas tran vmax max v($net) from=0 to=40e-6
  if vmax gt worst
    let worst = vmax
  end
end
foreach k 0 1 2 3 4 5 6
  foreach node sf rd progb progd
    meas tran vmax max v(xdut.x$k.$node) from=0 to=40e-6
    if vmax gt worst
      let worst = vmax
    end
  end
end
echo "lv_max_v = $&worst"
.endc
.end
