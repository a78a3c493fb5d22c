Second simulation of a register bank with D from buf_1

* CLK through clkbuf_1 into pgen_1, whose PULSE drives four latches and 10 fF of wire. Each D comes
* from its own buf_1 and each Q drives an inv_1 and 2 fF. The data source stores 0, then 1, 0, 1, 0, and
* moves half a period before each rising CLK. Q is read just before each rising CLK after the first, and
* the least D of the first latch is taken while its PULSE is above half of the supply.
.lib $models tt
.temp 25
.param supply=1.8 period=4n ramp={20p/0.6} first=2.5n
.include $latch
.include $extracted/dipsel__pgen_1.spice
.include $extracted/sky130_fd_sc_hd__clkbuf_1.spice
.include $extracted/sky130_fd_sc_hd__buf_1.spice
.include $extracted/sky130_fd_sc_hd__inv_1.spice

Vpwr vpwr 0 {supply}
Vclk clk 0 pulse(0 {supply} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
Vdata data 0 pulse(0 {supply} {first+period/2-ramp/2} {ramp} {ramp} {period-ramp} {2*period})

Xclock clk 0 0 vpwr vpwr clock sky130_fd_sc_hd__clkbuf_1
Xgen clock 0 0 vpwr vpwr pulse dipsel__pgen_1
Cwire pulse 0 10f

.subckt bit data pulse q d vpwr
Xdrive data 0 0 vpwr vpwr d sky130_fd_sc_hd__buf_1
Xlatch d pulse 0 0 vpwr vpwr q $cell
Xload q 0 0 vpwr vpwr qb sky130_fd_sc_hd__inv_1
Cq q 0 2f
.ends

Xbit1 data pulse q1 d1 vpwr bit
Xbit2 data pulse q2 d2 vpwr bit
Xbit3 data pulse q3 d3 vpwr bit
Xbit4 data pulse q4 d4 vpwr bit

.option method=gear reltol=1e-4
.tran 1p 22.5n 0 2p

.control
run
meas tran q_0 find v(q1) at=6.49n
meas tran q_1 find v(q1) at=10.49n
meas tran q_2 find v(q1) at=14.49n
meas tran q_3 find v(q1) at=18.49n
meas tran q_4 find v(q1) at=22.49n
meas tran opened when v(pulse)=0.9 rise=2
meas tran closed when v(pulse)=0.9 fall=2
meas tran d_least min v(d1) from=$$&opened to=$$&closed
.endc

.end
