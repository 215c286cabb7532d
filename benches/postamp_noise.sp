* postamp: input-referred noise of the unity-gain follower at 2.5 V, 100 kOhm and 20 pF load
.param vcm=2.5

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ib 5u
Vin inp 0 dc {vcm} ac 1

Rload out mid 100k
Cload out 0 20p
Vmid mid 0 {vdd / 2}

Xdut vdd vss inp out out ib postamp

.control
op
* operating point, one unit of each: the tail pfet, the switch, a top source of the summing circuit and
* the output pfet (unit counts follow the sizes, so only the first unit is named). The @m names reach
* into the schematic's devices and will not exist in an extracted netlist.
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
* gm of one unit of the active pfet pair, which refers the hand figure's source noise to the input
let gm_pair_unit_s = @m.xdut.xpp.xm1_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
print gm_pair_unit_s

* densities in V^2/Hz, so that a negative contribution stays visible instead of turning into nan
set sqrnoise

* spectrum on a 1 Hz grid, integrated by ngspice over the band
noise v(out) Vin lin 2000 1 2000
setplot noise2
let vn_rms_v = sqrt(inoise_total)
print vn_rms_v

* every device's contribution at 1 kHz, for the post script's check and contributor list
noise v(out) Vin lin 1 1k 1k 1
setplot noise3
let vn_1k_v_rthz = sqrt(inoise_spectrum)
print vn_1k_v_rthz
set filetype=ascii
write contributions.raw all
.endc
.end
