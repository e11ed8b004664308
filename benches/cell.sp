Bacora conveyor cell: current and voltage transfer, offset
.include spice/iccii_n.spice
V_vdd VDD 0 {vdd}
V_ref REF 0 10
R_ref REF IREF 9.7meg
V_en en_s 0 {vdd}
R_en en_s EN 1k
XBIAS IREF EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD 0 bias
XVGND VG VGG VGG EN IB4 VDD 0 vgnd
V_y y_s VG 0
R_y y_s Y 10k
XDUT Y X X Z VG IB1 EN VDD 0 iccii_n
V_x X XR 0
XR XR VG 0 rppd w=0.5u l=38.68u b=19
V_z Z VG 0
.control
dc V_y -0.12 0.12 0.005
let vy = v(Y) - v(VG)
let vx = v(X) - v(VG)
let ix = -i(V_x)
let iz = -i(V_z)
let current_gain = deriv(iz) / deriv(ix)
let voltage_gain = deriv(vx) / deriv(vy)
meas dc iz_ix find current_gain at=0
meas dc iz_ix_peak find current_gain at=0.1
meas dc vx_vy find voltage_gain at=0
meas dc vx_vy_peak find voltage_gain at=0.1
meas dc vx_vy_trough find voltage_gain at=-0.1
meas dc offset_current find iz at=0
meas dc offset_voltage find vx at=0
let offset_na = (offset_current + 0) * 1e9
let offset_mv = offset_voltage * 1e3
echo "offset_na = $&offset_na"
echo "offset_mv = $&offset_mv"
.endc
.end
