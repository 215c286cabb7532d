* tc_cap_pair2: C1 and C2 from the AC current at 1 MHz, one top plate driven at a time, every other port grounded

Vt1 C1T 0 dc 0 ac 1
Vt2 C2T 0 dc 0 ac 0

* current meters on the bottom plates
Vb1 C1B 0 0
Vb2 C2B 0 0

X1 C1T C1B C2T C2B 0 tc_cap_pair2

.control
ac lin 1 1meg 1meg
let c1_f = imag(i(Vb1)) / (2 * pi * 1e6)
print c1_f

alter @Vt1[acmag] = 0
alter @Vt2[acmag] = 1
ac lin 1 1meg 1meg
let c2_f = imag(i(Vb2)) / (2 * pi * 1e6)
let c1_c2_err_pct = 100 * (ac1.c1_f / c2_f - 1)
print c2_f c1_c2_err_pct
.endc
.end
