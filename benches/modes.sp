efpa mode bench: clock stopped at a zero crossing, restarted, EN dropped and raised, clock stopped at a peak, 81 ns simulated

.include ../spice/efpa_driver.sp
.include ../spice/efpa_core.sp
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp
.include efpa_bias.inc

* Turn on the kit's safe-operating-area warnings. The kit's model files set SWSOA to 0 and the last
* definition wins, so this line works only below the model lines that signoff puts first.
.param SWSOA=1

* event times
* The clock's phase runs with time except in the two gaps, where the generator holds its last value:
* zero from tzero, its peak from tpeak. The stop at a peak comes last, because the held level shifts
* the input bias, which takes several nanoseconds to recover.
* Each event follows 60 periods of running, because VCAS settles through its 200 ohm source with a time
* constant of about 9 ns after every start, and the lv drain's running peak settles with it. Events that
* come sooner meet a lower swing than the amplifier's steady state and read low.
.param tper={1/f0} nrun=60
.param tzero={nrun*tper} trun={tzero+7.25*tper} tdrop={trun+(nrun+0.25)*tper} tback={tdrop+2.5*tper}
.param tpeak={tback+(nrun+0.5)*tper} tend={tpeak+5*tper}

* supplies and bias pins, VCAS through the largest source impedance allowed
vpa vdd_pa 0 {vdd}
vdr vdd_drv 0 {vdrv}
vcs vcas_src 0 {vcas}
rcs vcas_src vcas {rvcas}
vts vth_src 0 {vth}
rts vth_src vth 100

* RF clock, 0 dBm available from 50 ohm on each side
vphase phase 0 pwl(0 0 {tzero} {tzero} {trun} {tzero} {tpeak} {tpeak-trun+tzero} {tend} {tpeak-trun+tzero})
brp rfp_src 0 v=0.6325*sin(2*pi*f0*v(phase))
brn rfn_src 0 v=-0.6325*sin(2*pi*f0*v(phase))
rrp rfp_src rfin_p 50
rrn rfn_src rfin_n 50

* EN dropped for 1 ns, code 0, detector idle
ven en_src 0 pwl(0 {vdrv} {tdrop} {vdrv} {tdrop+50p} 0 {tback} 0 {tback+50p} {vdrv})
ren en_src en 100
rc3 code3 0 100
rc2 code2 0 100
rc1 code1 0 100
rc0 code0 0 100
rsb strobe 0 100
* reset pulsed at the start
vrs rs_src 0 pwl(0 0 1n 0 1.05n {vdrv})
rrs rs_src rst_n 100

xdut rfin_p rfin_n en rst_n code3 code2 code1 code0 vcas vth strobe comp rf_ok drain_p drain_n vdd_pa vdd_drv 0 efpa_core
xtp vdd_pa drain_p efpa_tank
xtn vdd_pa drain_n efpa_tank
xbal drain_p drain_n out 0 efpa_balun
rload out 0 50

* gate states for the measures
bhighp high_p 0 v=(v(xdut.gate_p)>vdrv/2)
bhighn high_n 0 v=(v(xdut.gate_n)>vdrv/2)
blast last_high 0 v=time*max(v(high_p),v(high_n))

* Measure each gate's high stretch: the node ramps 1 V a nanosecond while the gate is high and is reset
* within 10 ps when it falls. It loads nothing in the circuit.
bstretchp 0 stretch_p i=1m*v(high_p)-0.1*(1-v(high_p))*v(stretch_p)
cstretchp stretch_p 0 1p
bstretchn 0 stretch_n i=1m*v(high_n)-0.1*(1-v(high_n))*v(stretch_n)
cstretchn stretch_n 0 1p

.tran 2p {tend} 0 2p
.save v(drain_p) v(drain_n) v(xdut.xsw.mid_p) v(xdut.xsw.mid_n) v(vcas) v(high_p) v(high_n) v(last_high) v(stretch_p) v(stretch_n) v(rf_ok)
+ v(xdut.xbank.botp0) v(xdut.xbank.botp1) v(xdut.xbank.botp2) v(xdut.xbank.botp3)
+ v(xdut.xbank.botn0) v(xdut.xbank.botn1) v(xdut.xbank.botn2) v(xdut.xbank.botn3) i(vpa) i(vdr)

* peaks from the first stop on, and after each event until the next one's running window
.meas tran dpk_p max v(drain_p) from={tzero} to={tend}
.meas tran dpk_n max v(drain_n) from={tzero} to={tend}
.meas tran mpk_p max v(xdut.xsw.mid_p) from={tzero} to={tend}
.meas tran mpk_n max v(xdut.xsw.mid_n) from={tzero} to={tend}
.meas tran zero_dpk_p max v(drain_p) from={tzero} to={tdrop-4*tper}
.meas tran zero_dpk_n max v(drain_n) from={tzero} to={tdrop-4*tper}
.meas tran zero_mpk_p max v(xdut.xsw.mid_p) from={tzero} to={tdrop-4*tper}
.meas tran zero_mpk_n max v(xdut.xsw.mid_n) from={tzero} to={tdrop-4*tper}
.meas tran drop_dpk_p max v(drain_p) from={tdrop} to={tpeak-4*tper}
.meas tran drop_dpk_n max v(drain_n) from={tdrop} to={tpeak-4*tper}
.meas tran drop_mpk_p max v(xdut.xsw.mid_p) from={tdrop} to={tpeak-4*tper}
.meas tran drop_mpk_n max v(xdut.xsw.mid_n) from={tdrop} to={tpeak-4*tper}
.meas tran peak_dpk_p max v(drain_p) from={tpeak} to={tend}
.meas tran peak_dpk_n max v(drain_n) from={tpeak} to={tend}
.meas tran peak_mpk_p max v(xdut.xsw.mid_p) from={tpeak} to={tend}
.meas tran peak_mpk_n max v(xdut.xsw.mid_n) from={tpeak} to={tend}
.meas tran ppk_p0 max v(xdut.xbank.botp0) from={tzero} to={tend}
.meas tran ppk_p1 max v(xdut.xbank.botp1) from={tzero} to={tend}
.meas tran ppk_p2 max v(xdut.xbank.botp2) from={tzero} to={tend}
.meas tran ppk_p3 max v(xdut.xbank.botp3) from={tzero} to={tend}
.meas tran ppk_n0 max v(xdut.xbank.botn0) from={tzero} to={tend}
.meas tran ppk_n1 max v(xdut.xbank.botn1) from={tzero} to={tend}
.meas tran ppk_n2 max v(xdut.xbank.botn2) from={tzero} to={tend}
.meas tran ppk_n3 max v(xdut.xbank.botn3) from={tzero} to={tend}
.meas tran vcas_hi max v(vcas) from={tzero} to={tend}
.meas tran vcas_lo min v(vcas) from={tzero} to={tend}

* running peaks over the four periods before each event, to compare with pa's steady state
.meas tran zrun_dpk_p max v(drain_p) from={tzero-4*tper} to={tzero}
.meas tran zrun_dpk_n max v(drain_n) from={tzero-4*tper} to={tzero}
.meas tran zrun_mpk_p max v(xdut.xsw.mid_p) from={tzero-4*tper} to={tzero}
.meas tran zrun_mpk_n max v(xdut.xsw.mid_n) from={tzero-4*tper} to={tzero}
.meas tran drun_dpk_p max v(drain_p) from={tdrop-4*tper} to={tdrop}
.meas tran drun_dpk_n max v(drain_n) from={tdrop-4*tper} to={tdrop}
.meas tran drun_mpk_p max v(xdut.xsw.mid_p) from={tdrop-4*tper} to={tdrop}
.meas tran drun_mpk_n max v(xdut.xsw.mid_n) from={tdrop-4*tper} to={tdrop}
.meas tran prun_dpk_p max v(drain_p) from={tpeak-4*tper} to={tpeak}
.meas tran prun_dpk_n max v(drain_n) from={tpeak-4*tper} to={tpeak}
.meas tran prun_mpk_p max v(xdut.xsw.mid_p) from={tpeak-4*tper} to={tpeak}
.meas tran prun_mpk_n max v(xdut.xsw.mid_n) from={tpeak-4*tper} to={tpeak}

* gate-high stretch before each stop, which shows that the driver was switching
.meas tran hp_run_zero max v(stretch_p) from={tzero-2*tper} to={tzero}
.meas tran hn_run_zero max v(stretch_n) from={tzero-2*tper} to={tzero}
.meas tran hp_run_peak max v(stretch_p) from={tpeak-2*tper} to={tpeak-tper/4}
.meas tran hn_run_peak max v(stretch_n) from={tpeak-2*tper} to={tpeak-tper/4}

* longest gate-high stretch and release after the last edge of each event
.meas tran hp_zero max v(stretch_p) from={tzero} to={trun}
.meas tran hn_zero max v(stretch_n) from={tzero} to={trun}
.meas tran hp_drop max v(stretch_p) from={tdrop+25p} to={tback}
.meas tran hn_drop max v(stretch_n) from={tdrop+25p} to={tback}
.meas tran hp_peak max v(stretch_p) from={tpeak-tper/4} to={tend}
.meas tran hn_peak max v(stretch_n) from={tpeak-tper/4} to={tend}
.meas tran last_zero max v(last_high) from={tzero} to={trun}
.meas tran last_drop max v(last_high) from={tdrop+25p} to={tback}
.meas tran last_peak max v(last_high) from={tpeak-tper/4} to={tend}

* currents late in the zero-crossing gap
.meas tran ipa_gap avg i(vpa) from={trun-1n} to={trun}
.meas tran idr_gap avg i(vdr) from={trun-1n} to={trun}
.meas tran rfok_gap find v(rf_ok) at={trun}

* figures
.meas tran mode_drain_peak_v param='max(dpk_p,dpk_n)'
.meas tran mode_lv_peak_v param='max(mpk_p,mpk_n)'
.meas tran mode_plate_peak_v param='max(max(max(ppk_p0,ppk_p1),max(ppk_p2,ppk_p3)),max(max(ppk_n0,ppk_n1),max(ppk_n2,ppk_n3)))'
.meas tran mode_zero_drain_peak_v param='max(zero_dpk_p,zero_dpk_n)'
.meas tran mode_zero_lv_peak_v param='max(zero_mpk_p,zero_mpk_n)'
.meas tran mode_drop_drain_peak_v param='max(drop_dpk_p,drop_dpk_n)'
.meas tran mode_drop_lv_peak_v param='max(drop_mpk_p,drop_mpk_n)'
.meas tran mode_peak_drain_peak_v param='max(peak_dpk_p,peak_dpk_n)'
.meas tran mode_peak_lv_peak_v param='max(peak_mpk_p,peak_mpk_n)'
.meas tran mode_zero_run_drain_peak_v param='max(zrun_dpk_p,zrun_dpk_n)'
.meas tran mode_zero_run_lv_peak_v param='max(zrun_mpk_p,zrun_mpk_n)'
.meas tran mode_drop_run_drain_peak_v param='max(drun_dpk_p,drun_dpk_n)'
.meas tran mode_drop_run_lv_peak_v param='max(drun_mpk_p,drun_mpk_n)'
.meas tran mode_peak_run_drain_peak_v param='max(prun_dpk_p,prun_dpk_n)'
.meas tran mode_peak_run_lv_peak_v param='max(prun_mpk_p,prun_mpk_n)'
.meas tran mode_vcas_max_v param='vcas_hi'
.meas tran mode_vcas_min_v param='vcas_lo'
.meas tran mode_zero_running_ps param='1000*min(hp_run_zero,hn_run_zero)'
.meas tran mode_peak_running_ps param='1000*min(hp_run_peak,hn_run_peak)'
.meas tran mode_gate_high_ps param='1000*max(max(max(hp_peak,hn_peak),max(hp_zero,hn_zero)),max(hp_drop,hn_drop))'
.meas tran mode_zero_release_ps param='1e12*max(last_zero-tzero,0)'
.meas tran mode_drop_release_ps param='1e12*max(last_drop-tdrop-25p,0)'
.meas tran mode_peak_release_ps param='1e12*max(last_peak-tpeak+tper/4,0)'
.meas tran mode_gap_pa_ma param='-1000*ipa_gap'
.meas tran mode_gap_drv_ma param='-1000*idr_gap'
.meas tran mode_gap_rf_ok param='rfok_gap>vdrv/2'
.end
