* efpa_tank
* Three-element E/F2,3 supply tank, one per side (Kee's thesis, Section 6.5.2).
* L2 parallel C2 resonates at 2.58 f0, so the branch is inductive at 2f0,
* where it resonates 0.65 pF of drain capacitance to an open, and capacitive
* at 3f0, where L1 series-resonates it to a short. It carries the drain DC
* current and replaces the choke. Inductors are models with Q = 10 at 2.4 GHz
* as a series resistor, so the same resistor drops the DC current.
.subckt efpa_tank VDD_PA DRAIN

* 0.902 nH, 1.36 ohm
l1 VDD_PA n1 0.902n
r1 n1 n2 1.360

* 0.316 nH, 0.476 ohm
l2 n2 n3 0.316n
r2 n3 DRAIN 0.476

* 2.09 pF
xc2 n2 DRAIN cap_cmim w=37.27u l=37.27u
.ends efpa_tank
