* postamp: open-loop unity-gain frequency over the input common mode, and the current switch's hand-over
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ib 5u
Vmid mid 0 {vdd / 2}

* common mode: Vcm sets each AC point, Vramp adds the AC drive and the transient's ramp
Vcm cm 0 dc 2.5
Vramp inp cm dc 0 ac 1 pwl(0 0 5m 5)

* servo: 1 GOhm into 1 F closes the follower at DC and opens the loop at every AC frequency. Eshift
* offsets the fed-back output by the common mode's distance from mid-supply, so OUT stays at mid-supply
* and only the input stage sees the common mode.
Eshift x out inp mid 1
Rservo x inn 1e9
Cservo inn 0 1

Rload out mid 100k
Cload out 0 20p

Xdut vdd vss inp inn out ib postamp

.control
* unity-gain frequency from 0 V to 5 V in 0.25 V steps, with OUT's distance from mid-supply
let vcm_points = 0.25 * vector(21)
let ugf_points = vector(21)
let out_points = vector(21)
let point = 0
while point < 21
  alter Vcm dc = vcm_points[point]
  op
  let out_points[point] = v(out) - v(mid)
  ac dec 20 0.5 100meg
  let gain_db_vec = db(v(out) / (v(inp) - v(inn)))
  meas ac ugf_at_vcm when gain_db_vec=0
  let ugf_points[point] = ugf_at_vcm
  let point = point + 1
end

* Switch current over a 1 V/ms ramp of the common mode, read in 10 mV steps. A DC sweep of the closed
* loop needs gmin stepping at every point and takes minutes, so the servo is closed hard instead
* (1 Ohm, 1 fF). The @m name reaches the switch on the schematic netlist only.
alter Vcm dc = 0
alter Rservo = 1
alter Cservo = 1e-15
save all @m.xdut.xmsw_1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10u 5m 0 10u
linearize
let vcm_v = v(inp)
let iswitch_a = abs(@m.xdut.xmsw_1.msky130_fd_pr__pfet_g5v0d10v5[id])
let out_error_v = v(out) - v(mid)
setscale vcm_v
set wr_singlescale
set wr_vecnames
wrdata switch.txt iswitch_a out_error_v

setplot new
let vcm_v = const.vcm_points
let ugf_hz = const.ugf_points
let out_error_v = const.out_points
setscale vcm_v
wrdata ugf.txt ugf_hz out_error_v
.endc
.end
