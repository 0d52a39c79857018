* efpa_tank
* Three-element E/F2,3 supply tank, one per side (Kee's thesis, Section 6.5.2).
* L2 parallel C2 resonates at 2.58 f0, so the branch is inductive at 2f0,
* where it resonates 0.70 pF of drain capacitance to an open, and capacitive
* at 3f0, where L1 series-resonates it to a short. It carries the drain DC
* current and replaces the choke. Inductors are models with Q = 10 at 2.4 GHz
* as a series resistor, so the same resistor drops the DC current.
.subckt efpa_tank VDD_PA DRAIN

* 0.838 nH, 1.263 ohm
l1 VDD_PA n1 0.838n
r1 n1 n2 1.263

* 0.293 nH, 0.442 ohm
l2 n2 n3 0.293n
r2 n3 DRAIN 0.442

* 2.25 pF
xc2 n2 DRAIN cap_cmim w=38.67u l=38.67u
.ends efpa_tank
