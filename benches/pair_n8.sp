* tc_pair_n8: transconductance of one side at 5 uA, tail 10 uA
.param vcm=2.5

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vg1 G1 cm dc 0 ac 0.5
Vg2 G2 cm dc 0 ac 0.5 180
Vd1 vdd D1 0
Vd2 vdd D2 0
Itail S 0 10u

X1 G1 G2 D1 D2 S 0 tc_pair_n8

.control
op
let id_a = i(Vd1)
print id_a
ac lin 1 1k 1k
let gm_s = 2 * mag(i(Vd1))
print gm_s
.endc
.end
