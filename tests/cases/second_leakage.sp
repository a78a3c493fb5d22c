Second simulation of dipsel__plat_1 leakage in state D&!PULSE&!Q

.lib ${models} ${section}
.temp ${temperature}
.include ${netlist}

.param vdd=${vdd}

* SUPPLIES AND INPUTS
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vd d 0 {vdd}
vpulse pulse 0 0

* CELL
xdut d pulse 0 0 vpb vpwr q dipsel__plat_1

* STORED 0
* With PULSE low the loop holds either value, so every inner net is started at
* its level for Q low.
.nodeset v(xdut.s)={vdd} v(xdut.s_b)=0 v(q)=0
.nodeset v(xdut.d_b)=0 v(xdut.pulse_b)={vdd} v(xdut.fp)={vdd} v(xdut.fn)=0

.option gmin=1e-15

.control
op
print i(vvpwr) i(vvpb) i(vd) v(q) v(xdut.s)
.endc

.end
