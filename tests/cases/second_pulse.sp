Second simulation of dipsel__pgen_1 pulse width into a lumped load

.lib ${models} ${section}
.temp ${temperature}
.include ${netlist}

.param vdd=${vdd} clock_ramp=${clock_ramp} load=${load}
.param middle=0.5n stop={middle+5n}

* SUPPLIES
vvpwr vpwr 0 {vdd}

* CLK
* CLK starts low and rises once in a straight ramp, its 50% point at middle, then stays high.
vclk clk 0 pwl(0 0 {middle-clock_ramp/2} 0 {middle+clock_ramp/2} {vdd})

* PULSE GENERATOR
* Ports in the order CLK VGND VNB VPB VPWR PULSE, which the test checks in the netlist.
xdut clk 0 0 vpwr vpwr pulse dipsel__pgen_1
cload pulse 0 {load}

.tran 1p {stop} 0 5p

* MEASURES
.meas tran width trig v(pulse) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} fall=1
.meas tran rise_delay trig v(clk) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} rise=1
.meas tran fall_delay trig v(clk) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} fall=1
.meas tran peak max v(pulse) from=0 to={stop}

.end
