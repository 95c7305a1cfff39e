* Eclat netlist check: the three sample cells of one netlist kind in one
* ngspice session, one transient, delays at 50% and the first transistor's
* W, L and AD as ngspice holds them after .option scale. Filled by tests/netlist_sim.rs.
.lib {{MODELS}} {{SECTION}}
{{INCLUDES}}
.temp {{TEMP}}
.param vdd={{VDD}}
.option numdgt=7

vdd vpwr 0 {vdd}
vss vgnd 0 0

* a2bb2o_1: A2_N=B1=B2=0, so X = !A1_N. A1_N rises at 1 ns and falls at 3 ns
* (full ramp 0.1 ns), load 5 fF.
va1n a1n 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xa a1n vgnd vgnd vgnd vgnd vgnd vpwr vpwr xa_x sky130_fd_sc_hd__a2bb2o_1
ca xa_x 0 5f

* clkbuf_4: A rises at 1 ns, load 5 fF.
vb bin 0 pwl(0 0 1n 0 1.1n {vdd})
xb bin vgnd vgnd vpwr vpwr xb_x sky130_fd_sc_hd__clkbuf_4
cb xb_x 0 5f

* dfxtp_1: D low, CLK edge at 1 ns sets Q low; D high at 2 ns; CLK edge at
* 4 ns launches Q high. Load 5 fF.
vclk clk 0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 4n 0 4.1n {vdd})
vd d 0 pwl(0 0 2n 0 2.1n {vdd})
xf clk d vgnd vgnd vpwr vpwr xf_q sky130_fd_sc_hd__dfxtp_1
cf xf_q 0 5f

.control
set num_threads=1
tran 1p 6n
meas tran a2bb2o_a1n_x_fall trig v(a1n) val={{HALF}} rise=1 targ v(xa_x) val={{HALF}} fall=1
meas tran a2bb2o_a1n_x_rise trig v(a1n) val={{HALF}} fall=1 targ v(xa_x) val={{HALF}} rise=1
meas tran clkbuf4_a_x_rise trig v(bin) val={{HALF}} rise=1 targ v(xb_x) val={{HALF}} rise=1
meas tran dfxtp_clk_q_rise trig v(clk) val={{HALF}} rise=2 targ v(xf_q) val={{HALF}} rise=1
let w_a_x0 = @m.xa.x0.msky130_fd_pr__{{FET0}}[w]
let l_a_x0 = @m.xa.x0.msky130_fd_pr__{{FET0}}[l]
let ad_a_x0 = @m.xa.x0.msky130_fd_pr__{{FET0}}[ad]
* Each delay (trig/targ: seven significant digits of the delay itself) is
* echoed as whole picoseconds and the fraction left (NAME_wps, NAME_fps), as
* echo prints six digits.
let a2bb2o_a1n_x_fall_w = floor(a2bb2o_a1n_x_fall*1e12)
let a2bb2o_a1n_x_fall_f = a2bb2o_a1n_x_fall*1e12 - a2bb2o_a1n_x_fall_w
let a2bb2o_a1n_x_rise_w = floor(a2bb2o_a1n_x_rise*1e12)
let a2bb2o_a1n_x_rise_f = a2bb2o_a1n_x_rise*1e12 - a2bb2o_a1n_x_rise_w
let clkbuf4_a_x_rise_w = floor(clkbuf4_a_x_rise*1e12)
let clkbuf4_a_x_rise_f = clkbuf4_a_x_rise*1e12 - clkbuf4_a_x_rise_w
let dfxtp_clk_q_rise_w = floor(dfxtp_clk_q_rise*1e12)
let dfxtp_clk_q_rise_f = dfxtp_clk_q_rise*1e12 - dfxtp_clk_q_rise_w
echo "RES a2bb2o_a1n_x_fall_wps=$&a2bb2o_a1n_x_fall_w a2bb2o_a1n_x_fall_fps=$&a2bb2o_a1n_x_fall_f a2bb2o_a1n_x_rise_wps=$&a2bb2o_a1n_x_rise_w a2bb2o_a1n_x_rise_fps=$&a2bb2o_a1n_x_rise_f clkbuf4_a_x_rise_wps=$&clkbuf4_a_x_rise_w clkbuf4_a_x_rise_fps=$&clkbuf4_a_x_rise_f dfxtp_clk_q_rise_wps=$&dfxtp_clk_q_rise_w dfxtp_clk_q_rise_fps=$&dfxtp_clk_q_rise_f w_a_x0=$&w_a_x0 l_a_x0=$&l_a_x0 ad_a_x0=$&ad_a_x0" > {{OUT}}
quit
.endc
.end
