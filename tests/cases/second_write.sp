Second simulation of the shortest writing pulses

* Each copy first stores the old value through a fast pulse, D then moves, and a pulse whose 50% width
* is width and whose 20% to 80% edges are rise and fall must write the new value. The pulse is a
* trapezoid clipped at the rails, so one narrower than its ramps is a triangle. Q is read once, at the
* time given to each copy.
.lib $models $section
.temp $temperature
.param supply=$vdd rise=$rise fall=$fall
.include $plat
.include $dplat

* ONE WRITE
.subckt write_plat q vpwr vgnd width=0.5n value=1
.param start=2.8n stop={start+width} up={rise/0.6} down={fall/0.6}
Vd d vgnd pwl(0 {supply*(1-value)} 1.6n {supply*(1-value)} 1.61n {supply*value})
Bpulse pulse vgnd V = time < 1.3n ? supply*(time > 0.2n && time < 1.2n) :
+ supply*max(0, min(1, min((time-start)/up+0.5, (stop-time)/down+0.5)))
Xlatch d pulse vgnd vgnd vpwr vpwr q dipsel__plat_1
Cq q vgnd 1f
.ends

.subckt write_dplat q vpwr vgnd width=0.5n value=1
.param start=2.8n stop={start+width} up={rise/0.6} down={fall/0.6}
Vd d vgnd pwl(0 {supply*(1-value)} 1.6n {supply*(1-value)} 1.61n {supply*value})
Bpulse pulse vgnd V = time < 1.3n ? supply*(time > 0.2n && time < 1.2n) :
+ supply*max(0, min(1, min((time-start)/up+0.5, (stop-time)/down+0.5)))
Xlatch d pulse vgnd vgnd vpwr vpwr q dipsel__dplat_1
Cq q vgnd 1f
.ends

Vpwr vpwr 0 {supply}
Vgnd vgnd 0 0

* COPIES
$copies

.option method=gear reltol=1e-4
.tran 1p $stop 0 2p

.control
run
$measures
.endc

.end
