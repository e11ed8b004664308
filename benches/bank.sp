Bacora trim bank: resistance at every code, each step and the largest
.include spice/rbank.spice
V_vdd VDD 0 {vdd}
V_ground VG 0 {vdd/2}
V_sense A VG 50m
XBANK A VG T0 T1 T2 T3 T4 T5 VDD 0 rbank
* the code as a swept voltage, decoded into cmos levels, through 1 kohm into the trim inputs
V_code CODE 0 0
R_t0 T0_s T0 1k
B_t0 T0_s 0 V = {vdd} * (floor(v(CODE) + 0.5) - 2 * floor((v(CODE) + 0.5) / 2))
R_t1 T1_s T1 1k
B_t1 T1_s 0 V = {vdd} * (floor((v(CODE) + 0.5) / 2) - 2 * floor((v(CODE) + 0.5) / 4))
R_t2 T2_s T2 1k
B_t2 T2_s 0 V = {vdd} * (floor((v(CODE) + 0.5) / 4) - 2 * floor((v(CODE) + 0.5) / 8))
R_t3 T3_s T3 1k
B_t3 T3_s 0 V = {vdd} * (floor((v(CODE) + 0.5) / 8) - 2 * floor((v(CODE) + 0.5) / 16))
R_t4 T4_s T4 1k
B_t4 T4_s 0 V = {vdd} * (floor((v(CODE) + 0.5) / 16) - 2 * floor((v(CODE) + 0.5) / 32))
R_t5 T5_s T5 1k
B_t5 T5_s 0 V = {vdd} * (floor((v(CODE) + 0.5) / 32) - 2 * floor((v(CODE) + 0.5) / 64))
.control
* two drives of opposite sign: the switches' gate leakage into the chain cancels
dc V_code 0 63 1
alter V_sense dc = -50m
dc V_code 0 63 1
let ohms = 0.1 / (dc2.i(V_sense) - dc1.i(V_sense))
let steps = 100 * (ohms[0,62] - ohms[1,63]) / ohms[1,63]
let largest = vecmax(steps)
let smallest = vecmin(steps)
let r0 = ohms[0] / 1000
let r36 = ohms[36] / 1000
let r63 = ohms[63] / 1000
let span = ohms[2] / ohms[61]
echo "r_code0_kohm = $&r0"
echo "r_code36_kohm = $&r36"
echo "r_code63_kohm = $&r63"
echo "span_2_61 = $&span"
echo "largest_step_pct = $&largest"
echo "smallest_step_pct = $&smallest"
.endc
.end
