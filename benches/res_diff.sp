* tc_res_diff: every resistor of the difference amplifier's string at the receiver's dark operating point
* Both inputs sit at VB (2.5 V), HB at VDD and LB at VSS as the receiver ties them, NA and NB at the node
* voltage that the amplifier holds them to, and HA and LA at the dark output (the pedestal), all from the
* nominal 18, 2, 342 and 19 unit values. Each resistor is the only one on its outer pin, so that pin's
* source meters its current.

.param vin = {vdd / 2}
.param vn = {(vin / 2 + vdd / 342) / (1 / 2 + 1 / 342 + 1 / 19)}
.param vped = {vn - 9 * (vin - vn)}

Vina INA 0 {vin}
Vinb INB 0 {vin}
Vna NA 0 {vn}
Vnb NB 0 {vn}
Vha HA 0 {vped}
Vla LA 0 {vped}
Vhb HB 0 {vdd}
Vlb LB 0 0

X1 INA NA INB NB LA LB HA HB 0 tc_res_diff

.control
op
* a source's current is positive flowing into its positive node
let r4a_ohm = (v(INA) - v(NA)) / (-i(Vina))
let r4b_ohm = (v(INB) - v(NB)) / (-i(Vinb))
let r3la_ohm = (v(NA) - v(LA)) / i(Vla)
let r3ha_ohm = (v(NA) - v(HA)) / i(Vha)
let r3lb_ohm = (v(NB) - v(LB)) / i(Vlb)
let r3hb_ohm = (v(HB) - v(NB)) / (-i(Vhb))
* R3 of each side is its 342 units beside its 19 units
let r3a_ohm = r3ha_ohm * r3la_ohm / (r3ha_ohm + r3la_ohm)
let r3b_ohm = r3hb_ohm * r3lb_ohm / (r3hb_ohm + r3lb_ohm)
let r3a_r4a_err_pct = 100 * (r3a_ohm / r4a_ohm / 9 - 1)
let r3b_r4b_err_pct = 100 * (r3b_ohm / r4b_ohm / 9 - 1)
let sides_err_pct = 100 * ((r3a_ohm / r4a_ohm) / (r3b_ohm / r4b_ohm) - 1)
* the pedestal fraction 19/361 of the reference leg
let ped_err_pct = 100 * (r3lb_ohm / (r3lb_ohm + r3hb_ohm) / (19 / 361) - 1)
print r4a_ohm r4b_ohm r3la_ohm r3ha_ohm r3lb_ohm r3hb_ohm r3a_r4a_err_pct r3b_r4b_err_pct sides_err_pct ped_err_pct
.endc
.end
