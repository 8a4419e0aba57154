Rhovell checkerboard write and read at 20 MHz

.include ../cells/rhovell_core.spice
.include ../cells/rhovell_macro.spice
.include trimmed_array_stimulus.inc

* assist code, which benches/trimmed_array.py sets from the model
.param code=3
.param code_from_model=0
.param code0={code - 2*floor(code/2)}
.param code1={floor(code/2)}

* supplies
* The input buffers sit on their own rail, so VDD carries the macro alone.
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* assist code pins
Vwa0 wa0_src 0 {vdd*code0}
Vwa1 wa1_src 0 {vdd*code1}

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
Xbwa0 wa0 wa0_src vio 0 sg13g2_buf_2
Xbwa1 wa1 wa1_src vio 0 sg13g2_buf_2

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

* solver
* Every cell and latch starts from .ic (see the stimulus), so that no
* operating point leaves one near its metastable point. Looser charge
* tolerances and the trapezoidal method saved a fifth to two fifths of the
* iterations, but both stopped with 'timestep too small' in a bench buffer at
* ss, 0.75 V, so the default tolerances are kept.
.option method=gear reltol=1e-3 klu
.csparam code_used={code}
.csparam code_source={code_from_model}
.csparam stop={t_stop}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 1n $&stop
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata trimmed_array_waves.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
echo "code = $&code_used"
echo "code_from_model = $&code_source"
.endc

.end
