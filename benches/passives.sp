efpa passives bench: drains driven in phase at 2f0, one .ac point
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp

vpa vdd_pa 0 {vdd}
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

* equal 1 A currents into both drains
ip 0 drain_p dc 0 ac 1
in 0 drain_n dc 0 ac 1

.control
ac lin 1 4.8g 4.8g
let cm2_p_ohm = mag(v(drain_p))
let cm2_n_ohm = mag(v(drain_n))
let cm2_asym_pct = 100*mag(v(drain_p) - v(drain_n))/mag(v(drain_p))
print cm2_p_ohm cm2_n_ohm cm2_asym_pct
.endc
.end
