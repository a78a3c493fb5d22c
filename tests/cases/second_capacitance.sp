Second simulation of dipsel__plat_1 input charge on D and PULSE rising edges

.lib ${models} ${section}
.temp ${temperature}
.include ${netlist}

.param vdd=${vdd} ramp=${ramp} load=${light_load}
.param d_edge=0.5n pulse_edge=3n settle=1n

* SUPPLIES
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}

* CELL
xdut d pulse 0 0 vpb vpwr q dipsel__plat_1
cload q 0 {load}

* STIMULUS
* The latch stores a 0 and closes. D rises and falls with PULSE low, then PULSE
* rises with D low, which leaves Q low.
vd d 0 pwl(0 0 {d_edge} 0 {d_edge+ramp} {vdd} 2n {vdd} {2n+ramp} 0)
vpulse pulse 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+ramp} 0 {pulse_edge} 0 {pulse_edge+ramp} {vdd})

.tran 1p {pulse_edge+ramp+settle+0.1n} 0 5p

* MEASURES
* Each window runs 1 ns past the ramp, because D_B and PULSE_B still move after
* a fast ramp ends and their Miller charge belongs to the pin.
.meas tran d_charge integ i(vd) from={d_edge} to={d_edge+ramp+settle}
.meas tran pulse_charge integ i(vpulse) from={pulse_edge} to={pulse_edge+ramp+settle}
.meas tran q_highest max v(q) from={d_edge} to={pulse_edge+ramp+settle}

.end
