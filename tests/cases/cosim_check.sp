Trim logic co-simulation check
* One search at 200 MHz against a comparator whose boundary is code 10, so
* the trials are 8, 12, 10 and 11 and the search ends at code 10. The start
* waits three clock edges after reset, while RF_OK passes its synchroniser.

.include "$ROOT/benches/efpa_trim_logic.inc"

* Supply the logic
vdrv VDD_DRV 0 {vdrv}

* Clock at 200 MHz, first rising edge at 2.5 ns
vclk clk_src 0 pulse(0 {vdrv} 2.5n 50p 50p 2.45n 5n)
rclk clk_src TRIM_CLK 50

* Release reset at 4 ns, start on the edge at 17.5 ns
vrst rst_src 0 pwl(0 0 4n 0 4.05n {vdrv})
rrst rst_src RST_N 1k
ven en_src 0 pwl(0 0 1n 0 1.05n {vdrv})
ren en_src EN 1k
vstart start_src 0 pwl(0 0 15n 0 15.05n {vdrv} 20n {vdrv} 20.05n 0)
rstart start_src TRIM_START 1k

* Hold CODE_IN and CODE_LOAD low
vlow low_src 0 0
rin3 low_src CODE_IN3 1k
rin2 low_src CODE_IN2 1k
rin1 low_src CODE_IN1 1k
rin0 low_src CODE_IN0 1k
rload low_src CODE_LOAD 1k

* Report the RF clock present
vok ok_src 0 {vdrv}
rok ok_src RF_OK 1k

* Model the comparator, high above code 10
bcomp comp_src 0 v={vdrv}/2*(1+tanh(20*((8*v(CODE3)+4*v(CODE2)+2*v(CODE1)+v(CODE0))/{vdrv}-10.5)))
rcomp comp_src COMP 1k

* Place the logic
xlogic TRIM_CLK RST_N EN TRIM_START COMP CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE_LOAD RF_OK
+ CODE3 CODE2 CODE1 CODE0 STROBE TRIM_DONE TRIM_FAULT VDD_DRV 0 efpa_trim_logic

* Load the outputs
ccode3 CODE3 0 20f
ccode2 CODE2 0 20f
ccode1 CODE1 0 20f
ccode0 CODE0 0 20f
cstrobe STROBE 0 10f
cdone TRIM_DONE 0 10f
cfault TRIM_FAULT 0 10f

.tran 10p 60n

* Measure the search
.meas tran t_strobe when v(STROBE)={vdrv/2} rise=1
.meas tran t_done when v(TRIM_DONE)={vdrv/2} rise=1
.meas tran t_settle trig v(CODE2) val={vdrv/2} rise=1 targ v(STROBE) val={vdrv/2} rise=2
.meas tran v_code3 find v(CODE3) at=59n
.meas tran v_code2 find v(CODE2) at=59n
.meas tran v_code1 find v(CODE1) at=59n
.meas tran v_code0 find v(CODE0) at=59n
.meas tran v_done find v(TRIM_DONE) at=59n
.meas tran v_fault find v(TRIM_FAULT) at=59n
.meas tran code param='8*(v_code3 > vdrv/2) + 4*(v_code2 > vdrv/2) + 2*(v_code1 > vdrv/2) + (v_code0 > vdrv/2)'
.meas tran done param='v_done > vdrv/2'
.meas tran fault param='v_fault > vdrv/2'
.meas tran strobe_ns param='t_strobe*1e9'
.meas tran done_ns param='t_done*1e9'
.meas tran settle_ns param='t_settle*1e9'

.end
