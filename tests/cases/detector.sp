* Detector decision point against a synthetic drain

* vth, ton (phase of the GATE_P threshold crossing) and vtlv come from the test.
* The drain humps while the switch is off and sits at the trial turn-on voltage for the
* last 73 ps before ton, so that the sampler reads the trial and not the hump. It rings
* below zero for a negative trial and falls to the switch's own drop after turn-on.
.param per=416.6667p tau=5p von_on=0.08 vpk={3.4*vdd} pi=3.14159265 thh={0.65*pi}
.func phase(t) {(t-ton)/per - floor((t-ton)/per)}
.func angle(t) {(phase(t)-0.5)*2*pi}
.func hump(x) {x < thh ? vpk*pow(sin(pi*x/thh), x < thh/2 ? 1.5 : 3) : 0}
.func ramp(x) {x < thh ? pow(sin(pi*x/(2*thh)), 2) : 1}
.func drain(p, x, v) {p < 0.5 ? v*exp(-p*per/tau) + von_on*sin(2*pi*p) : hump(x) + v*ramp(x)}

* trial turn-on voltage, smoothed like a code change through the tank
vtrial trial 0 dc 0.08
rtrial trial von 1k
ctrial von 0 1p

* drains through the tank and switch impedance
bdrain_p src_p 0 v = drain(phase(time), angle(time), v(von))
bdrain_n src_n 0 v = drain(phase(time+per/2), angle(time+per/2), v(von))
rsrc_p src_p DRAIN_P 25
rsrc_n src_n DRAIN_N 25

* threshold, and a strobe 7.5 ns after each trial that stays high for 2.5 ns
vvth vth_src 0 {vth}
rvth vth_src VTH 100
vstrobe strobe_src 0 pwl(0 0 7.475n 0 7.525n {vdrv} 9.975n {vdrv} 10.025n 0
+ 17.475n 0 17.525n {vdrv} 19.975n {vdrv} 20.025n 0
+ 27.475n 0 27.525n {vdrv} 29.975n {vdrv} 30.025n 0
+ 37.475n 0 37.525n {vdrv} 39.975n {vdrv} 40.025n 0
+ 47.475n 0 47.525n {vdrv} 49.975n {vdrv} 50.025n 0)
rstrobe strobe_src STROBE 100

* reset at power-up, so the latch starts with COMP low
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdrv})
rrst rst_src RST_N 100

xdet DRAIN_P DRAIN_N PRE_P PRE_N VTH STROBE COMP RST_N vdd_bench 0 efpa_detector

.csparam vth = {vth}
.csparam vtlv = {vtlv}
.csparam vdrv = {vdrv}
.options method=gear reltol=1e-4 rshunt=1e12

.control
* Bisect the turn-on voltage over 4*VTH +- 64 mV. The run stops 2.5 ns after each
* strobe, where the trim logic would apply its next code, reads COMP and sets the next
* trial. The first trial follows the settling from the operating point.
let below = 4*vth - 64m
let above = 4*vth + 64m
let guess = 4*vth
let half = 0.5*vdrv
let k = 0
alter vtrial dc = $&guess
let tstop = 10n
stop when time > $&tstop
tran 5p 50.1n
while k < 5
  let tstrobe = 7.5n + 10n*k
  let tbefore = tstrobe - 0.5n
  let tread = tstrobe + 1n
  let tlate = tstrobe + 2.4n
  meas tran vdrain$&k find v(DRAIN_P) when v(GATE_P)=$&vtlv rise=1 td=$&tbefore
  meas tran comp$&k find v(COMP) at=$&tread
  meas tran late$&k find v(COMP) at=$&tlate
  echo "trial$&k = $&guess"
  if v(COMP)[length(v(COMP))-1] > half
    let above = guess
  else
    let below = guess
  end
  let guess = (below + above)/2
  alter vtrial dc = $&guess
  let k = k + 1
  if k < 5
    let tstop = 10n + 10n*k
    delete all
    stop when time > $&tstop
    resume
  end
end
.endc
