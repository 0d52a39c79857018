* Detector testbench drive: PRE and GATE from real inverters

* Start the sine at its peak so that the operating point has defined logic levels.
vdrv_bench vdd_bench 0 {vdrv}
vclk_p clk_p 0 sin({vdrv/2} {vdrv/2} 2.4G 0 0 90)
vclk_n clk_n 0 sin({vdrv/2} {vdrv/2} 2.4G 0 0 270)
rclk_p clk_p clk_p_in 50
rclk_n clk_n clk_n_in 50

* squaring stage
xsq_p clk_p_in sq_p vdd_bench 0 bench_inverter wn=48u wp=96u ng=24
xsq_n clk_n_in sq_n vdd_bench 0 bench_inverter wn=48u wp=96u ng=24

* PRE stage
xpre_p sq_p PRE_P vdd_bench 0 bench_inverter wn=120u wp=240u ng=60
xpre_n sq_n PRE_N vdd_bench 0 bench_inverter wn=120u wp=240u ng=60

* last stage into a switch-sized lv gate (0.5 pF)
xgate_p PRE_P GATE_P vdd_bench 0 bench_inverter wn=80u wp=160u ng=40
xgate_n PRE_N GATE_N vdd_bench 0 bench_inverter wn=80u wp=160u ng=40
xload_p 0 GATE_P 0 0 sg13_lv_nmos w=320u l=0.13u ng=32
xload_n 0 GATE_N 0 0 sg13_lv_nmos w=320u l=0.13u ng=32

.subckt bench_inverter in out vdd vss wn=1u wp=2u ng=1
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends bench_inverter
