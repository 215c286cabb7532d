* postamp: differential and common-mode gain at 1 kHz of the open-loop amplifier, 100 kOhm and 20 pF load
.param vcm=2.5 diff=1 skew=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ib 5u
Vin inp 0 dc {vcm} ac 1

* servo as in openloop; its capacitor returns to Vret, which carries the input's AC in the common-mode
* run, so that INN follows INP. skew makes INN's drive larger by that fraction and is zero in sign-off.
Lservo out inn 1e9
Cservo inn ret 1
Vret ret 0 dc 0 ac {(1 - diff) * (1 + skew)}

Rload out mid 100k
Cload out 0 20p
Vmid mid 0 {vdd / 2}

Xdut vdd vss inp inn out ib postamp

.control
op
* operating point, one unit of each: the tail pfet, the switch, a top source of the summing circuit and
* the output pfet (unit counts follow the sizes, so only the first unit is named)
let itail_unit_a = abs(@m.xdut.xmtail_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let iswitch_a = abs(@m.xdut.xmsw_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let isum_unit_a = abs(@m.xdut.xtop.xmm1_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let iout_unit_a = abs(@m.xdut.xmop_1.msky130_fd_pr__pfet_g5v0d10v5[id])
print itail_unit_a iswitch_a isum_unit_a iout_unit_a
* headroom of the summing mirrors: the right folding nodes from their rails, and PCAS below VDD
let fold_top_v = v(vdd) - v(xdut.ftr)
let fold_bottom_v = v(xdut.fbr) - v(vss)
let pcas_below_vdd_v = v(vdd) - v(xdut.pcas)
print fold_top_v fold_bottom_v pcas_below_vdd_v

* differential, then common mode
ac lin 1 1k 1k
let adm_db = db(v(out) / (v(inp) - v(inn)))
alterparam diff=0
reset
ac lin 1 1k 1k
let acm_db = db(v(out) / ((v(inp) + v(inn)) / 2))
let adm_db = ac1.adm_db
let cmrr_db = adm_db - acm_db
print adm_db acm_db cmrr_db
.endc
.end
