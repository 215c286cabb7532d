* postamp: supply rejection of the unity-gain follower at 1 kHz, AC on VDD and then on VSS
.param vcm=2.5 ondd=1 leak=0

* VSS keeps 0 V of DC in both runs
Vdd vdd 0 dc {vdd} ac {ondd}
Vss vss 0 dc 0 ac {1 - ondd}

* The bias current is an ideal source from VDD, so none of the VDD ripple reaches IBIAS, and the VDD
* figure leaves out whatever a real bias reference would pass on from its own supply.
Ibias vdd ib 5u

* leak feeds that fraction of the supplies' AC into INP (no DC) and is zero in sign-off
Vin inp in {vcm}
Bleak in 0 v={leak} * (v(vdd) - {vdd} + v(vss))

Rload out mid 100k
Cload out 0 20p
Vmid mid 0 {vdd / 2}

Xdut vdd vss inp out out ib postamp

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

ac lin 1 1k 1k
let psrr_vdd_db = -db(v(out) / v(vdd))
alterparam ondd=0
reset
ac lin 1 1k 1k
let psrr_vss_db = -db(v(out) / v(vss))
let psrr_vdd_db = ac1.psrr_vdd_db
print psrr_vdd_db psrr_vss_db
.endc
.end
