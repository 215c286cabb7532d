* postamp: open-loop gain with OUT held 0.15 V below VDD and 0.15 V above VSS, 100 kOhm and 20 pF load
.param vcm=2.5 edge=0.15 high=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ib 5u
Vin inp 0 dc {vcm} ac 1

* servo as in openloop, with a DC source in series so that OUT settles at the edge while INP stays at vcm
Lservo out shift 1e9
Vshift shift inn {high * (vdd - edge - vcm) + (1 - high) * (edge - vcm)}
Cservo inn 0 1

Rload out mid 100k
Cload out 0 20p
Vmid mid 0 {vdd / 2}

Xdut vdd vss inp inn out ib postamp

.control
* high edge
op
let out_high_v = v(out)
* one unit of each output device, read through @m names, which only the schematic has; [id] is the
* channel current and leaves out the substrate current of impact ionization
let iop_high_a = abs(@m.xdut.xmop_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let ion_high_a = abs(@m.xdut.xmon_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let gmop_high_s = @m.xdut.xmop_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gdsop_high_s = @m.xdut.xmop_1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gmon_high_s = @m.xdut.xmon_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gdson_high_s = @m.xdut.xmon_1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print out_high_v iop_high_a ion_high_a gmop_high_s gdsop_high_s gmon_high_s gdson_high_s

* stage1 is the gain to the gate of the output device that the edge drives into its linear region
ac dec 20 0.5 100meg
let gain_high = db(v(out) / (v(inp) - v(inn)))
let stage1_high = db(v(xdut.gp) / (v(inp) - v(inn)))
meas ac gain_high_db find gain_high at=1
meas ac stage1_high_db find stage1_high at=1
meas ac ugf_high_hz when gain_high=0

* low edge
alterparam high=0
reset
op
let out_low_v = v(out)
let iop_low_a = abs(@m.xdut.xmop_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let ion_low_a = abs(@m.xdut.xmon_1.msky130_fd_pr__nfet_g5v0d10v5[id])
let gmop_low_s = @m.xdut.xmop_1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gdsop_low_s = @m.xdut.xmop_1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gmon_low_s = @m.xdut.xmon_1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gdson_low_s = @m.xdut.xmon_1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print out_low_v iop_low_a ion_low_a gmop_low_s gdsop_low_s gmon_low_s gdson_low_s

ac dec 20 0.5 100meg
let gain_low = db(v(out) / (v(inp) - v(inn)))
let stage1_low = db(v(xdut.gn) / (v(inp) - v(inn)))
meas ac gain_low_db find gain_low at=1
meas ac stage1_low_db find stage1_low at=1
meas ac ugf_low_hz when gain_low=0
.endc
.end
