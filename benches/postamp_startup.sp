* postamp: start-up of the unity-gain follower from a discharged circuit, VDD ramped from 0 V
.param ramp=10e-6 ibias_first=1 settle=20e-6
.param t_vdd={ibias_first * 5e-6 + 1e-6} t_ibias={ramp * (1 - ibias_first) + 1e-6 + (1 - ibias_first) * 5e-6}
.param t_check={max(t_vdd + ramp, t_ibias + 1e-6) + settle}

* the DC values give the settled operating point, the waveforms the ramp from zero
Vdd vdd 0 dc {vdd} pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd})
Vss vss 0 0
Ibias vdd ib dc 5u pwl(0 0 {t_ibias} 0 {t_ibias + 1e-6} 5u)
Ein inp 0 vdd 0 0.5
Cload out 0 20p

Vcheck check 0 {t_check}
Vstop stop 0 {t_check + 1e-6}

* With trapezoidal integration the settled supply current alternates from one time step to the next (up to
* 9 % at ss_cold), which is numerical ringing, so the bench integrates by Gear's method.
.option method=gear

Xdut vdd vss inp out out ib postamp

.control
op
let idd_settled_a = -i(Vdd)
let out_settled_v = v(out)
let check_s = v(check)
let stop_s = v(stop)
set tcheck = $&check_s
set tstop = $&stop_s
print idd_settled_a out_settled_v check_s
tran 50n $tstop 0 0.5u uic
meas tran out_end_v find v(out) at=$tcheck
meas tran in_end_v find v(inp) at=$tcheck
meas tran idd_end_a find i(Vdd) at=$tcheck
let out_error_v = abs(out_end_v - in_end_v)
let idd_error_pct = 100 * abs(-idd_end_a / op1.idd_settled_a - 1)
print out_error_v idd_error_pct
.endc
.end
