* stand-in of the post amplifier for the start-up bench: a follower and a supply current that are live in the
* operating point, and in the transient come alive at t_live with the case's output offset and current level
.subckt postamp VDD VSS INP INN OUT IBIAS
Vout_on on_out 0 dc 1 pwl(0 0 {t_live} 0 {t_live + 1e-6} {out_level})
Vidd_on on_idd 0 dc 1 pwl(0 0 {t_live} 0 {t_live + 1e-6} {idd_level})
Bout OUT 0 V = v(on_out) * v(INP) + {offset}
Bdd VDD VSS I = 100u * v(on_idd)
Rbias IBIAS VSS 100k
.ends
