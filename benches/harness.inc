* Bench harness for the whole macro

* KLU solves the whole macro about 10 % faster than Sparse. It is kept out of any deck that
* runs .noise, which it breaks.
.option klu

* macro and bench supplies
Vvdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

Xdut clk we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 sleep vdd 0 bidrow

* pin drivers on the bench supply
Xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xbwe we_in 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
Xba0 a0_in 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
Xba1 a1_in 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
Xba2 a2_in 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
Xba3 a3_in 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
Xba4 a4_in 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_2
Xbd0 d0_in 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
Xbd1 d1_in 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
Xbd2 d2_in 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
Xbd3 d3_in 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
Xbd4 d4_in 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
Xbd5 d5_in 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
Xbd6 d6_in 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
Xbd7 d7_in 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
Xbsleep sleep_in 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2

* output loads on the bench supply
Xl0 q0 0 0 vbench vbench ql0 sky130_fd_sc_hd__inv_2
Xl1 q1 0 0 vbench vbench ql1 sky130_fd_sc_hd__inv_2
Xl2 q2 0 0 vbench vbench ql2 sky130_fd_sc_hd__inv_2
Xl3 q3 0 0 vbench vbench ql3 sky130_fd_sc_hd__inv_2
Xl4 q4 0 0 vbench vbench ql4 sky130_fd_sc_hd__inv_2
Xl5 q5 0 0 vbench vbench ql5 sky130_fd_sc_hd__inv_2
Xl6 q6 0 0 vbench vbench ql6 sky130_fd_sc_hd__inv_2
Xl7 q7 0 0 vbench vbench ql7 sky130_fd_sc_hd__inv_2
Cl0 q0 0 10f
Cl1 q1 0 10f
Cl2 q2 0 10f
Cl3 q3 0 10f
Cl4 q4 0 10f
Cl5 q5 0 10f
Cl6 q6 0 10f
Cl7 q7 0 10f
