* efpa design biases

* VCAS and VTH pins, VTH referred to the detector tap
.param vcas=1.8 rvcas=200 vth=0.02 f0=2.4g

* turn-on threshold of the lv switch at 100 nA x W/L, on node vt
xvt vt vt 0 0 sg13_lv_nmos w=720u l=0.13u ng=72
ivt 0 vt 554u
