Rhovell read energy and standby current

* assist code
* Code 0 is the one that the model selects at tt, 1.2 V; the rows at code 3
* set it with their own parameter.
.param code=0

* supplies
* The bench's buffers and output loads have their own supply, so Vdd
* carries the macro's current alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* stimulus
* One write of the all-ones word to row 0, the clock stopped low for 2 us,
* then five reads of row 0 at 20 MHz. Inputs move mid low phase.
Vclk clk_in 0 pwl(0 0 10n 0 10.15n {vdd} 35n {vdd} 35.15n 0
+ 2100n 0 2100.15n {vdd} 2125n {vdd} 2125.15n 0
+ 2150n 0 2150.15n {vdd} 2175n {vdd} 2175.15n 0
+ 2200n 0 2200.15n {vdd} 2225n {vdd} 2225.15n 0
+ 2250n 0 2250.15n {vdd} 2275n {vdd} 2275.15n 0
+ 2300n 0 2300.15n {vdd} 2325n {vdd} 2325.15n 0)
Vcen cen_in 0 pwl(0 {vdd} 3u {vdd})
Vwen wen_in 0 pwl(0 {vdd} 2087.5n {vdd} 2087.65n 0)
Vdata d_in 0 pwl(0 {vdd} 3u {vdd})
Vaddress a_in 0 pwl(0 0 3u 0)
Vwa0 wa0_in 0 pwl(0 {vdd*(code - 2*floor(code/2))} 3u {vdd*(code - 2*floor(code/2))})
Vwa1 wa1_in 0 pwl(0 {vdd*floor(code/2)} 3u {vdd*floor(code/2)})

* input buffers, one a pin
Xbclk clk clk_in vbench 0 sg13g2_buf_2
Xbcen cen cen_in vbench 0 sg13g2_buf_2
Xbwen wen wen_in vbench 0 sg13g2_buf_2
Xba0 a0 a_in vbench 0 sg13g2_buf_2
Xba1 a1 a_in vbench 0 sg13g2_buf_2
Xba2 a2 a_in vbench 0 sg13g2_buf_2
Xba3 a3 a_in vbench 0 sg13g2_buf_2
Xbd0 d0 d_in vbench 0 sg13g2_buf_2
Xbd1 d1 d_in vbench 0 sg13g2_buf_2
Xbd2 d2 d_in vbench 0 sg13g2_buf_2
Xbd3 d3 d_in vbench 0 sg13g2_buf_2
Xbd4 d4 d_in vbench 0 sg13g2_buf_2
Xbd5 d5 d_in vbench 0 sg13g2_buf_2
Xbd6 d6 d_in vbench 0 sg13g2_buf_2
Xbd7 d7 d_in vbench 0 sg13g2_buf_2
Xbd8 d8 d_in vbench 0 sg13g2_buf_2
Xbd9 d9 d_in vbench 0 sg13g2_buf_2
Xbd10 d10 d_in vbench 0 sg13g2_buf_2
Xbd11 d11 d_in vbench 0 sg13g2_buf_2
Xbd12 d12 d_in vbench 0 sg13g2_buf_2
Xbd13 d13 d_in vbench 0 sg13g2_buf_2
Xbd14 d14 d_in vbench 0 sg13g2_buf_2
Xbd15 d15 d_in vbench 0 sg13g2_buf_2
Xbwa0 wa0 wa0_in vbench 0 sg13g2_buf_2
Xbwa1 wa1 wa1_in vbench 0 sg13g2_buf_2

* macro
Xdut clk cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wa0 wa1
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 rhovell_macro

* output loads
Xload0 q_load0 q0 vbench 0 sg13g2_inv_1
Cq0 q0 0 10f
Xload1 q_load1 q1 vbench 0 sg13g2_inv_1
Cq1 q1 0 10f
Xload2 q_load2 q2 vbench 0 sg13g2_inv_1
Cq2 q2 0 10f
Xload3 q_load3 q3 vbench 0 sg13g2_inv_1
Cq3 q3 0 10f
Xload4 q_load4 q4 vbench 0 sg13g2_inv_1
Cq4 q4 0 10f
Xload5 q_load5 q5 vbench 0 sg13g2_inv_1
Cq5 q5 0 10f
Xload6 q_load6 q6 vbench 0 sg13g2_inv_1
Cq6 q6 0 10f
Xload7 q_load7 q7 vbench 0 sg13g2_inv_1
Cq7 q7 0 10f
Xload8 q_load8 q8 vbench 0 sg13g2_inv_1
Cq8 q8 0 10f
Xload9 q_load9 q9 vbench 0 sg13g2_inv_1
Cq9 q9 0 10f
Xload10 q_load10 q10 vbench 0 sg13g2_inv_1
Cq10 q10 0 10f
Xload11 q_load11 q11 vbench 0 sg13g2_inv_1
Cq11 q11 0 10f
Xload12 q_load12 q12 vbench 0 sg13g2_inv_1
Cq12 q12 0 10f
Xload13 q_load13 q13 vbench 0 sg13g2_inv_1
Cq13 q13 0 10f
Xload14 q_load14 q14 vbench 0 sg13g2_inv_1
Cq14 q14 0 10f
Xload15 q_load15 q15 vbench 0 sg13g2_inv_1
Cq15 q15 0 10f

* initial state
* Every cell starts at 0 and row 0 flips to 1 on the write. The latch states
* are set because an operating point can leave a latch balanced, drawing
* crowbar current.
.include power_state.inc

.include ../cells/rhovell_macro.spice
.include ../cells/rhovell_core.spice

.option method=gear reltol=1e-4 klu
.csparam supply={vdd}

.control
save i(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 100p 2.35u 0 5n

* idle current, late in the stopped-clock window
* The earlier half-window shows that the current has settled.
meas tran i_early avg i(vdd) from=0.5u to=1u
meas tran i_idle avg i(vdd) from=1u to=2u

* charge of the five reads, one cycle each
meas tran charge_reads integ i(vdd) from=2.1u to=2.35u

* outputs at the end of the last read
let read_errors = 0
let last = length(time) - 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let output = v(q$bit)[last]
  if output < supply / 2
    let read_errors = read_errors + 1
  end
end

* report
let standby = -1e9 * i_idle
let early = -1e9 * i_early
let energy = -1e12 * charge_reads * supply / 5
let dynamic = energy + 1e12 * i_idle * 50n * supply
echo "i_standby_na = $&standby"
echo "i_standby_early_na = $&early"
echo "e_read_pj = $&energy"
echo "e_read_dynamic_pj = $&dynamic"
echo "read_errors = $&read_errors"
.endc

.end
