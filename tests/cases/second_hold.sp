Second simulation of dipsel__plat_1 hold of a rising D around PULSE falling

.lib ${models} ${section}
.temp ${temperature}
.include ${netlist}

.param vdd=${vdd} clock_ramp=${clock_ramp} data_ramp=${data_ramp} load=${light_load}
.param hold=${hold} spare=10p short=15p
.param open=0.6n close=1.6n stop={close+2n}
.param late={close+hold+spare} early={close+hold-short}

* SUPPLIES
vvpwr vpwr 0 {vdd}

* PULSE
* PULSE starts high with D low and closes, then a pulse with D low shows the
* old value before the pulse that closes at close (50% points).
vpulse pulse 0 pwl(0 {vdd} 0.2n {vdd} {0.2n+clock_ramp} 0
+ {open-clock_ramp/2} 0 {open+clock_ramp/2} {vdd}
+ {close-clock_ramp/2} {vdd} {close+clock_ramp/2} 0)

* D 10 PS AFTER THE HOLD LIMIT
xlate d_late pulse 0 0 vpwr vpwr q_late dipsel__plat_1
vlate d_late 0 pwl(0 0 {late-data_ramp/2} 0 {late+data_ramp/2} {vdd})
clate q_late 0 {load}

* D 15 PS BEFORE THE HOLD LIMIT
xearly d_early pulse 0 0 vpwr vpwr q_early dipsel__plat_1
vearly d_early 0 pwl(0 0 {early-data_ramp/2} 0 {early+data_ramp/2} {vdd})
cearly q_early 0 {load}

.tran 1p {stop+0.1n} 0 5p

* MEASURES
.meas tran late_old find v(q_late) at={late}
.meas tran late_highest max v(q_late) from={open} to={stop}
.meas tran early_old find v(q_early) at={early}
.meas tran early_highest max v(q_early) from={open} to={stop}

.end
