* Butterfly of two ideal inverters with tanh transfer curves, for the noise-margin tests.
* Left inverter: trip point 0.80 V; right inverter: trip point 0.95 V; both with gain 10/V
* (transfer curve 0.9*(1 - tanh(10*(vin - vm))) at a 1.8 V supply).
vin in 0 0
bl vout_l 0 v = 0.9*(1 - tanh(10*(v(in) - 0.80)))
br vout_r 0 v = 0.9*(1 - tanh(10*(v(in) - 0.95)))
.control
set wr_singlescale
set wr_vecnames
dc vin 0 1.8 0.01
wrdata butterfly_tanh.dat v(vout_l) v(vout_r)
.endc
.end
