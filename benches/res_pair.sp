* tc_res_pair: R1 and R2 with 0.4 V across each, the M ends held at mid-supply as VB holds them

Vvb vb 0 {vdd / 2}
Vp1 R1P 0 {vdd / 2 + 0.4}
Vp2 R2P 0 {vdd / 2 + 0.4}

* current meters
Vm1 R1M vb 0
Vm2 R2M vb 0

X1 R1P R1M R2P R2M 0 tc_res_pair

.control
op
let r1_ohm = (v(R1P) - v(R1M)) / i(Vm1)
let r2_ohm = (v(R2P) - v(R2M)) / i(Vm2)
let r1_r2_err_pct = 100 * (r1_ohm / r2_ohm - 1)
print r1_ohm r2_ohm r1_r2_err_pct
.endc
.end
