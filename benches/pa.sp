efpa pa bench: whole amplifier with its trim search, 71 ns simulated

.include ../spice/efpa_driver.sp
.include ../spice/efpa_core.sp
.include ../spice/passives/efpa_tank.sp
.include ../spice/passives/efpa_balun.sp
.include efpa_trim_logic.inc
.include efpa_pa_fixture.inc

* tester pins through 100 ohm, a search started at 20.5 ns
vck ck_src 0 pulse(0 {vdrv} 2.5n 50p 50p 2.45n 5n)
rck ck_src trim_clk 100
vst st_src 0 pwl(0 0 20.5n 0 20.55n {vdrv} 25.5n {vdrv} 25.55n 0)
rst st_src trim_start 100
rci3 code_in3 0 100
rci2 code_in2 0 100
rci1 code_in1 0 100
rci0 code_in0 0 100
rcl code_load 0 100

* the logic strobes the detector
rsb sar_strobe strobe_det 1

* fundamental and second harmonic at the load
bc1 oc1 0 v=v(out)*cos(2*pi*f0*time)
bs1 os1 0 v=v(out)*sin(2*pi*f0*time)
bc2 oc2 0 v=v(out)*cos(4*pi*f0*time)
bs2 os2 0 v=v(out)*sin(4*pi*f0*time)

.tran 1p 71n 0 1p
.save v(out) v(drain_p) v(drain_n) v(xdut.gate_p) v(xdut.gate_n) v(vt) v(xdut.xsw.mid_p) v(xdut.xsw.mid_n) v(code3) v(code2) v(code1) v(code0) v(trim_done) v(trim_fault) v(xdut.xdet.hold) v(xdut.xdet.tap) i(vpa) i(vdr) v(oc1) v(os1) v(oc2) v(os2) v(vdd_pa) v(vcas)

* window at code 8, before the search
.meas tran ic1u integ v(oc1) from=16.6667n to=20.0000n
.meas tran is1u integ v(os1) from=16.6667n to=20.0000n
.meas tran ipau avg i(vpa) from=16.6667n to=20.0000n
.meas tran poutu param='((2*ic1u/3.3333n)^2+(2*is1u/3.3333n)^2)/100'
.meas tran pdcu param='-ipau*vdd'
* window after the search
.meas tran ic1t integ v(oc1) from=67.4667n to=70.8000n
.meas tran is1t integ v(os1) from=67.4667n to=70.8000n
.meas tran ipat avg i(vpa) from=67.4667n to=70.8000n
.meas tran poutt param='((2*ic1t/3.3333n)^2+(2*is1t/3.3333n)^2)/100'
.meas tran pdct param='-ipat*vdd'
.meas tran ic2t integ v(oc2) from=67.4667n to=70.8000n
.meas tran is2t integ v(os2) from=67.4667n to=70.8000n
.meas tran idrt avg i(vdr) from=67.4667n to=70.8000n

* turn-on instants, each side, trimmed window
.meas tran onp1 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=1 td=67.4667n
.meas tran onp2 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=2 td=67.4667n
.meas tran onp3 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=3 td=67.4667n
.meas tran onp4 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=4 td=67.4667n
.meas tran onp5 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=5 td=67.4667n
.meas tran onp6 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=6 td=67.4667n
.meas tran onp7 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=7 td=67.4667n
.meas tran onp8 find v(drain_p) when v(xdut.gate_p)=v(vt) rise=8 td=67.4667n
.meas tran onn1 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=1 td=67.4667n
.meas tran onn2 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=2 td=67.4667n
.meas tran onn3 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=3 td=67.4667n
.meas tran onn4 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=4 td=67.4667n
.meas tran onn5 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=5 td=67.4667n
.meas tran onn6 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=6 td=67.4667n
.meas tran onn7 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=7 td=67.4667n
.meas tran onn8 find v(drain_n) when v(xdut.gate_n)=v(vt) rise=8 td=67.4667n
.meas tran tapv avg v(xdut.xdet.hold) from=67.4667n to=70.8000n

* switch gate edges through the driver, 10 to 90%, trimmed window
* The second crossing after the window opens is used, and the 90% crossing of the
* same edge is taken one later when the window opened inside an edge.
.meas tran grp10 when v(xdut.gate_p)='0.1*vdrv' rise=2 td=67.4667n
.meas tran grp90a when v(xdut.gate_p)='0.9*vdrv' rise=2 td=67.4667n
.meas tran grp90b when v(xdut.gate_p)='0.9*vdrv' rise=3 td=67.4667n
.meas tran gfp90 when v(xdut.gate_p)='0.9*vdrv' fall=2 td=67.4667n
.meas tran gfp10a when v(xdut.gate_p)='0.1*vdrv' fall=2 td=67.4667n
.meas tran gfp10b when v(xdut.gate_p)='0.1*vdrv' fall=3 td=67.4667n
.meas tran grn10 when v(xdut.gate_n)='0.1*vdrv' rise=2 td=67.4667n
.meas tran grn90a when v(xdut.gate_n)='0.9*vdrv' rise=2 td=67.4667n
.meas tran grn90b when v(xdut.gate_n)='0.9*vdrv' rise=3 td=67.4667n
.meas tran gfn90 when v(xdut.gate_n)='0.9*vdrv' fall=2 td=67.4667n
.meas tran gfn10a when v(xdut.gate_n)='0.1*vdrv' fall=2 td=67.4667n
.meas tran gfn10b when v(xdut.gate_n)='0.1*vdrv' fall=3 td=67.4667n
.meas tran gate_rise_p_ps param='1e12*((grp90a > grp10) ? grp90a - grp10 : grp90b - grp10)'
.meas tran gate_fall_p_ps param='1e12*((gfp10a > gfp90) ? gfp10a - gfp90 : gfp10b - gfp90)'
.meas tran gate_rise_n_ps param='1e12*((grn90a > grn10) ? grn90a - grn10 : grn90b - grn10)'
.meas tran gate_fall_n_ps param='1e12*((gfn10a > gfn90) ? gfn10a - gfn90 : gfn10b - gfn90)'

* peaks in the trimmed window
.meas tran dpk_p max v(drain_p) from=67.4667n to=70.8000n
.meas tran dpk_n max v(drain_n) from=67.4667n to=70.8000n
.meas tran mpk_p max v(xdut.xsw.mid_p) from=67.4667n to=70.8000n
.meas tran mpk_n max v(xdut.xsw.mid_n) from=67.4667n to=70.8000n
.meas tran vcas_max max v(vcas) from=67.4667n to=70.8000n
.meas tran vcas_min min v(vcas) from=67.4667n to=70.8000n

* code and flags after the search
.meas tran c0 find v(code0) at=70.8000n
.meas tran c1 find v(code1) at=70.8000n
.meas tran c2 find v(code2) at=70.8000n
.meas tran c3 find v(code3) at=70.8000n
.meas tran done find v(trim_done) at=70.8000n
.meas tran fault find v(trim_fault) at=70.8000n

* figures
.meas tran pout_dbm param='10*log10(poutt*1000)'
.meas tran eff_pct param='100*poutt/pdct'
.meas tran eff_untrimmed_pct param='100*poutu/pdcu'
* power-added efficiency over both supplies, 0 dBm available on each input
.meas tran pae_pct param='100*(poutt-0.002)/(pdct-idrt*vdrv)'
.meas tran ipa_ma param='-1000*ipat'
.meas tran idrv_ma param='-1000*idrt'
.meas tran gate_edge_ps param='max(max(gate_rise_p_ps,gate_fall_p_ps),max(gate_rise_n_ps,gate_fall_n_ps))'
.meas tran h2_dbc param='10*log10((ic2t^2+is2t^2)/(ic1t^2+is1t^2))'
.meas tran von_pct param='100*max(abs(onp1),max(abs(onp2),max(abs(onp3),max(abs(onp4),max(abs(onp5),max(abs(onp6),max(abs(onp7),max(abs(onp8),max(abs(onn1),max(abs(onn2),max(abs(onn3),max(abs(onn4),max(abs(onn5),max(abs(onn6),max(abs(onn7),abs(onn8))))))))))))))))/vdd'
.meas tran von_mean_v param='(onp1+onp2+onp3+onp4+onp5+onp6+onp7+onp8+onn1+onn2+onn3+onn4+onn5+onn6+onn7+onn8)/16'
.meas tran hold_tap_v param='tapv'
.meas tran vdrain_peak_v param='max(dpk_p,dpk_n)'
.meas tran vlv_peak_v param='max(mpk_p,mpk_n)'
.meas tran vcas_swing_mv param='1000*(vcas_max-vcas_min)'
.meas tran ptotal_mw param='1000*(pdct-idrt*vdrv)'
.meas tran code param='8*(c3>vdrv/2)+4*(c2>vdrv/2)+2*(c1>vdrv/2)+(c0>vdrv/2)'
.meas tran trim_done_flag param='done>vdrv/2'
.meas tran trim_fault_flag param='fault>vdrv/2'
.end
