Rhovell March C- self-test on the macro

.include ../cells/rhovell_core.spice
.include ../cells/rhovell_macro.spice

.param t_stop=8300n

* initial state
* Every cell starts at 1, so that the first w0 flips it, and every latch
* starts at the parked pins.
.include march_state.inc

* supplies
* The input buffers sit on their own rail, so VDD carries the macro alone.
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* clock, reset and test enable
* Reset is pulsed after time zero so that the logic sees its falling edge.
Vclk clk_src 0 pulse(0 {vdd} 49.925n 0.15n 0.15n 24.85n 50n)
Vrst rst_src 0 pwl(0 {vdd} 4.925n {vdd} 5.075n 0 39.925n 0 40.075n {vdd})
Vtest test_src 0 pwl(0 0 99.925n 0 100.075n {vdd})

* assist code 3
Vwa wa_src 0 {vdd}

* bridges
* A single threshold at mid-supply keeps unknowns out of the logic, because a
* clock passing through X would be seen as two falling edges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
* The 100 ps output delay stands for the controller's clock to output. It also
* leaves d_cosim room to end the analog step at each output change, which it
* can't do within 1 ps, and then the logic runs ahead of the analog time.
.model bist_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/bist/bist_cosim.vvp"] delay=100p

* self-test controller
* Each vector lists its most significant bit first, as the wrapper packs it:
* inputs {CLK, RST_N, TEST, Q[15:0]}, outputs {CEN, WEN, A[3:0], D[15:0], DONE,
* FAIL, FAIL_ADDR[3:0]}.
Asense [clk rst_src test_src q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [lclk lrst ltest lq15 lq14 lq13 lq12 lq11 lq10 lq9 lq8 lq7 lq6 lq5 lq4 lq3 lq2 lq1 lq0] to_logic
Abist [lclk lrst ltest lq15 lq14 lq13 lq12 lq11 lq10 lq9 lq8 lq7 lq6 lq5 lq4 lq3 lq2 lq1 lq0]
+ [lcen lwen la3 la2 la1 la0 ld15 ld14 ld13 ld12 ld11 ld10 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ ldone lfail lfail_addr3 lfail_addr2 lfail_addr1 lfail_addr0] bist_cosim
Adrive [lcen lwen la3 la2 la1 la0 ld15 ld14 ld13 ld12 ld11 ld10 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0]
+ [cen_src wen_src a3_src a2_src a1_src a0_src d15_src d14_src d13_src d12_src d11_src d10_src
+ d9_src d8_src d7_src d6_src d5_src d4_src d3_src d2_src d1_src d0_src] to_pin
Astatus [ldone lfail lfail_addr3 lfail_addr2 lfail_addr1 lfail_addr0] [test_done test_fail fail_addr3 fail_addr2 fail_addr1 fail_addr0] to_pin

* input buffers
Xbclk clk clk_src vio 0 sg13g2_buf_2
Xbcen cen cen_src vio 0 sg13g2_buf_2
Xbwen wen wen_src vio 0 sg13g2_buf_2
Xba0 a0 a0_src vio 0 sg13g2_buf_2
Xba1 a1 a1_src vio 0 sg13g2_buf_2
Xba2 a2 a2_src vio 0 sg13g2_buf_2
Xba3 a3 a3_src vio 0 sg13g2_buf_2
Xbd0 d0 d0_src vio 0 sg13g2_buf_2
Xbd1 d1 d1_src vio 0 sg13g2_buf_2
Xbd2 d2 d2_src vio 0 sg13g2_buf_2
Xbd3 d3 d3_src vio 0 sg13g2_buf_2
Xbd4 d4 d4_src vio 0 sg13g2_buf_2
Xbd5 d5 d5_src vio 0 sg13g2_buf_2
Xbd6 d6 d6_src vio 0 sg13g2_buf_2
Xbd7 d7 d7_src vio 0 sg13g2_buf_2
Xbd8 d8 d8_src vio 0 sg13g2_buf_2
Xbd9 d9 d9_src vio 0 sg13g2_buf_2
Xbd10 d10 d10_src vio 0 sg13g2_buf_2
Xbd11 d11 d11_src vio 0 sg13g2_buf_2
Xbd12 d12 d12_src vio 0 sg13g2_buf_2
Xbd13 d13 d13_src vio 0 sg13g2_buf_2
Xbd14 d14 d14_src vio 0 sg13g2_buf_2
Xbd15 d15 d15_src vio 0 sg13g2_buf_2
Xbwa0 wa0 wa_src vio 0 sg13g2_buf_2
Xbwa1 wa1 wa_src vio 0 sg13g2_buf_2

* macro
Xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wa0 wa1 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rhovell_macro

* output loads: a kit inverter and 10 fF each
Xl0 ql0 q0 vio 0 sg13g2_inv_1
Xl1 ql1 q1 vio 0 sg13g2_inv_1
Xl2 ql2 q2 vio 0 sg13g2_inv_1
Xl3 ql3 q3 vio 0 sg13g2_inv_1
Xl4 ql4 q4 vio 0 sg13g2_inv_1
Xl5 ql5 q5 vio 0 sg13g2_inv_1
Xl6 ql6 q6 vio 0 sg13g2_inv_1
Xl7 ql7 q7 vio 0 sg13g2_inv_1
Xl8 ql8 q8 vio 0 sg13g2_inv_1
Xl9 ql9 q9 vio 0 sg13g2_inv_1
Xl10 ql10 q10 vio 0 sg13g2_inv_1
Xl11 ql11 q11 vio 0 sg13g2_inv_1
Xl12 ql12 q12 vio 0 sg13g2_inv_1
Xl13 ql13 q13 vio 0 sg13g2_inv_1
Xl14 ql14 q14 vio 0 sg13g2_inv_1
Xl15 ql15 q15 vio 0 sg13g2_inv_1
Cl0 q0 0 10f
Cl1 q1 0 10f
Cl2 q2 0 10f
Cl3 q3 0 10f
Cl4 q4 0 10f
Cl5 q5 0 10f
Cl6 q6 0 10f
Cl7 q7 0 10f
Cl8 q8 0 10f
Cl9 q9 0 10f
Cl10 q10 0 10f
Cl11 q11 0 10f
Cl12 q12 0 10f
Cl13 q13 0 10f
Cl14 q14 0 10f
Cl15 q15 0 10f

.option method=gear reltol=1e-3 klu
.csparam stop={t_stop}
.csparam half={vdd/2}

.control
save v(clk) v(cen) v(wen) v(a0) v(d0) v(q0) v(q15) v(test_done) v(test_fail) v(fail_addr0) v(fail_addr1) v(fail_addr2) v(fail_addr3)

* keep the usual time-step control
* Any XSPICE device makes ngspice drop trtol to 1 for the whole circuit, which
* makes this run 1.6 times longer. The benches without bridges run at 7.
set xtrtol=7
tran 1n $&stop

* read the status pins at the end of the run
let last = length(time) - 1
let done = v(test_done)[last] gt half
let fail = v(test_fail)[last] gt half
let fail_addr = (v(fail_addr0)[last] gt half) + 2*(v(fail_addr1)[last] gt half)
+ + 4*(v(fail_addr2)[last] gt half) + 8*(v(fail_addr3)[last] gt half)
print done fail fail_addr

* time DONE only if it rose
if done gt 0.5
  meas tran done_time when v(test_done)=$&half rise=1
  let done_ns = done_time * 1e9
  print done_ns
end
.endc

.end
