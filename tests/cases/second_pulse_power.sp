Second simulation of dipsel__pgen_1 CLK charge and supply energy

.lib ${models} ${section}
.temp ${temperature}
.include ${netlist}

.param vdd=${vdd} clock_ramp=${clock_ramp} load=${load}
.param rise_edge=1n window=6n
.param fall_edge={rise_edge+window}

* SUPPLIES
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}

* CELL
xdut clk 0 0 vpb vpwr pulse dipsel__pgen_1
cload pulse 0 {load}

* CLK
* CLK rises at rise_edge, which makes one pulse into the load, and falls at fall_edge, which
* makes none. Each window runs from the start of its ramp until the cell has settled.
vclk clk 0 pwl(0 0 {rise_edge} 0 {rise_edge+clock_ramp} {vdd} {fall_edge} {vdd} {fall_edge+clock_ramp} 0)

.tran 1p {fall_edge+window} 0 5p

* MEASURES
.meas tran vpwr_rise integ i(vvpwr) from={rise_edge} to={rise_edge+window}
.meas tran vpb_rise integ i(vvpb) from={rise_edge} to={rise_edge+window}
.meas tran clk_rise integ i(vclk) from={rise_edge} to={rise_edge+window}
.meas tran vpwr_fall integ i(vvpwr) from={fall_edge} to={fall_edge+window}
.meas tran vpb_fall integ i(vvpb) from={fall_edge} to={fall_edge+window}
.meas tran clk_fall integ i(vclk) from={fall_edge} to={fall_edge+window}
.meas tran peak max v(pulse) from={rise_edge} to={fall_edge}
.meas tran after max v(pulse) from={fall_edge} to={fall_edge+window}

.end
