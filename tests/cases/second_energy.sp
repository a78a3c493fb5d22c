Second simulation of dipsel__plat_1 supply energy on PULSE rising edges

.lib ${models} ${section}
.temp ${temperature}
.include ${netlist}

.param vdd=${vdd} ramp=${ramp} load=${load}
.param rise_edge=1n window=9n
.param fall_edge={rise_edge+window+1.5n}

* SUPPLIES
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}

* CELL
xdut d pulse 0 0 vpb vpwr q dipsel__plat_1
cload q 0 {load}

* STIMULUS
* PULSE starts high with D low, so the operating point holds a 0. The edge at
* rise_edge writes a 1 into the load and the edge at fall_edge writes a 0.
vd d 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd}
+ {fall_edge-0.8n} {vdd} {fall_edge-0.8n+ramp} 0)
vpulse pulse 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+ramp} 0
+ {rise_edge} 0 {rise_edge+ramp} {vdd}
+ {rise_edge+window+0.2n} {vdd} {rise_edge+window+0.2n+ramp} 0
+ {fall_edge} 0 {fall_edge+ramp} {vdd})

.tran 1p {fall_edge+window+0.1n} 0 5p

* MEASURES
* Each window runs from the start of the PULSE ramp until Q has settled.
.meas tran vpwr_rise integ i(vvpwr) from={rise_edge} to={rise_edge+window}
.meas tran vpb_rise integ i(vvpb) from={rise_edge} to={rise_edge+window}
.meas tran q_rise_start find v(q) at={rise_edge}
.meas tran q_rise_end find v(q) at={rise_edge+window}
.meas tran vpwr_fall integ i(vvpwr) from={fall_edge} to={fall_edge+window}
.meas tran vpb_fall integ i(vvpb) from={fall_edge} to={fall_edge+window}
.meas tran q_fall_start find v(q) at={fall_edge}
.meas tran q_fall_end find v(q) at={fall_edge+window}

.end
