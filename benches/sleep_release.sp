* Bidrow sleep release delay

* supplies
Vvdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* SLEEP through a bench buffer, falling at 5 ns
Vsleep_in sleep_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Xbsleep sleep_in 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2

* power gate with the macro's loads
* 3 pF of periphery on VDDP, and SLPL's wire with its 16 clamps, selects, latches and ctrl
Xpg sleep slp slpl vddp vdd 0 pgate
Cvddp vddp 0 3p
Cslpl slpl 0 40f

.control
tran 0.05n 40n

* delay from SLEEP to SLPL, both at half supply
meas tran t_sleep when v(sleep)={vdd/2} fall=1
meas tran t_slpl when v(slpl)={vdd/2} fall=1
let delay = (t_slpl - t_sleep)*1e9
echo "slpl_delay_ns = $&delay"

* report the analysis time for the CPU table
rusage time
.endc

.end
