Write pulses at ss

* Shortest PULSE that writes the extracted plat_1 and a schematic DICE latch of the
* dplat_1 plan at ss, with the edges that pgen_1 gives at its rated load: 432 ps
* rising and 192 ps falling (20% to 80%), as straight ramps. Run from tests/cases
* after signoff extract has written plat_1's netlist.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100

.param supply=1.6
.param rise=432p fall=192p
.include ../../build/extracted/dipsel__plat_1.spice

* DICE STORAGE, ACCESS AND D_B
.subckt dice d pulse vpwr vgnd x0 x1 x2 x3
XP0 x0 x3 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN0 x0 x1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 x1 x0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 x1 x2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 x2 x1 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 x2 x3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 x3 x2 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 x3 x0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD d_b d vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XND d_b d vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA0 x0 pulse d vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1 x1 pulse d_b vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2 x2 pulse d vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3 x3 pulse d_b vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQ q_b x0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNQ q_b x0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* ONE WIDTH
* A fast pulse first stores the opposite value. D then moves, and a pulse whose 50% width
* is width must write the new value: Q, X0 and X1 within 10% of their rails 5 ns after it.
* The pulse is clipped at supply, so a pulse narrower than its ramps is a triangle.
.subckt write x0 x1 q vpwr vgnd width=0.5n value=1
.param start=2n stop={start+width} up={rise/0.6} down={fall/0.6}
Vd d vgnd pwl(0 {supply*(1-value)} 1.5n {supply*(1-value)} 1.51n {supply*value})
Bpulse pulse vgnd V = time < 1.1n ? supply*(time > 0.2n && time < 1n) :
+ supply*max(0, min(1, min((time-start)/up+0.5, (stop-time)/down+0.5)))
Xcell d pulse vpwr vgnd x0 x1 x2 x3 dice
Xlatch d pulse vgnd vgnd vpwr vpwr q dipsel__plat_1
.ends

Vpwr vpwr 0 {supply}
Vgnd vgnd 0 0

* WIDTHS FROM 150 TO 450 PS, WRITING 1 AND 0
Xw1_150 x0_1_150 x1_1_150 q_1_150 vpwr vgnd write width=0.15n value=1
Xw1_160 x0_1_160 x1_1_160 q_1_160 vpwr vgnd write width=0.16n value=1
Xw1_170 x0_1_170 x1_1_170 q_1_170 vpwr vgnd write width=0.17n value=1
Xw1_180 x0_1_180 x1_1_180 q_1_180 vpwr vgnd write width=0.18n value=1
Xw1_190 x0_1_190 x1_1_190 q_1_190 vpwr vgnd write width=0.19n value=1
Xw1_200 x0_1_200 x1_1_200 q_1_200 vpwr vgnd write width=0.2n value=1
Xw1_210 x0_1_210 x1_1_210 q_1_210 vpwr vgnd write width=0.21n value=1
Xw1_220 x0_1_220 x1_1_220 q_1_220 vpwr vgnd write width=0.22n value=1
Xw1_230 x0_1_230 x1_1_230 q_1_230 vpwr vgnd write width=0.23n value=1
Xw1_240 x0_1_240 x1_1_240 q_1_240 vpwr vgnd write width=0.24n value=1
Xw1_250 x0_1_250 x1_1_250 q_1_250 vpwr vgnd write width=0.25n value=1
Xw1_260 x0_1_260 x1_1_260 q_1_260 vpwr vgnd write width=0.26n value=1
Xw1_270 x0_1_270 x1_1_270 q_1_270 vpwr vgnd write width=0.27n value=1
Xw1_280 x0_1_280 x1_1_280 q_1_280 vpwr vgnd write width=0.28n value=1
Xw1_290 x0_1_290 x1_1_290 q_1_290 vpwr vgnd write width=0.29n value=1
Xw1_300 x0_1_300 x1_1_300 q_1_300 vpwr vgnd write width=0.3n value=1
Xw1_310 x0_1_310 x1_1_310 q_1_310 vpwr vgnd write width=0.31n value=1
Xw1_320 x0_1_320 x1_1_320 q_1_320 vpwr vgnd write width=0.32n value=1
Xw1_330 x0_1_330 x1_1_330 q_1_330 vpwr vgnd write width=0.33n value=1
Xw1_340 x0_1_340 x1_1_340 q_1_340 vpwr vgnd write width=0.34n value=1
Xw1_350 x0_1_350 x1_1_350 q_1_350 vpwr vgnd write width=0.35n value=1
Xw1_360 x0_1_360 x1_1_360 q_1_360 vpwr vgnd write width=0.36n value=1
Xw1_370 x0_1_370 x1_1_370 q_1_370 vpwr vgnd write width=0.37n value=1
Xw1_380 x0_1_380 x1_1_380 q_1_380 vpwr vgnd write width=0.38n value=1
Xw1_390 x0_1_390 x1_1_390 q_1_390 vpwr vgnd write width=0.39n value=1
Xw1_400 x0_1_400 x1_1_400 q_1_400 vpwr vgnd write width=0.4n value=1
Xw1_410 x0_1_410 x1_1_410 q_1_410 vpwr vgnd write width=0.41n value=1
Xw1_420 x0_1_420 x1_1_420 q_1_420 vpwr vgnd write width=0.42n value=1
Xw1_430 x0_1_430 x1_1_430 q_1_430 vpwr vgnd write width=0.43n value=1
Xw1_440 x0_1_440 x1_1_440 q_1_440 vpwr vgnd write width=0.44n value=1
Xw1_450 x0_1_450 x1_1_450 q_1_450 vpwr vgnd write width=0.45n value=1
Xw0_150 x0_0_150 x1_0_150 q_0_150 vpwr vgnd write width=0.15n value=0
Xw0_160 x0_0_160 x1_0_160 q_0_160 vpwr vgnd write width=0.16n value=0
Xw0_170 x0_0_170 x1_0_170 q_0_170 vpwr vgnd write width=0.17n value=0
Xw0_180 x0_0_180 x1_0_180 q_0_180 vpwr vgnd write width=0.18n value=0
Xw0_190 x0_0_190 x1_0_190 q_0_190 vpwr vgnd write width=0.19n value=0
Xw0_200 x0_0_200 x1_0_200 q_0_200 vpwr vgnd write width=0.2n value=0
Xw0_210 x0_0_210 x1_0_210 q_0_210 vpwr vgnd write width=0.21n value=0
Xw0_220 x0_0_220 x1_0_220 q_0_220 vpwr vgnd write width=0.22n value=0
Xw0_230 x0_0_230 x1_0_230 q_0_230 vpwr vgnd write width=0.23n value=0
Xw0_240 x0_0_240 x1_0_240 q_0_240 vpwr vgnd write width=0.24n value=0
Xw0_250 x0_0_250 x1_0_250 q_0_250 vpwr vgnd write width=0.25n value=0
Xw0_260 x0_0_260 x1_0_260 q_0_260 vpwr vgnd write width=0.26n value=0
Xw0_270 x0_0_270 x1_0_270 q_0_270 vpwr vgnd write width=0.27n value=0
Xw0_280 x0_0_280 x1_0_280 q_0_280 vpwr vgnd write width=0.28n value=0
Xw0_290 x0_0_290 x1_0_290 q_0_290 vpwr vgnd write width=0.29n value=0
Xw0_300 x0_0_300 x1_0_300 q_0_300 vpwr vgnd write width=0.3n value=0
Xw0_310 x0_0_310 x1_0_310 q_0_310 vpwr vgnd write width=0.31n value=0
Xw0_320 x0_0_320 x1_0_320 q_0_320 vpwr vgnd write width=0.32n value=0
Xw0_330 x0_0_330 x1_0_330 q_0_330 vpwr vgnd write width=0.33n value=0
Xw0_340 x0_0_340 x1_0_340 q_0_340 vpwr vgnd write width=0.34n value=0
Xw0_350 x0_0_350 x1_0_350 q_0_350 vpwr vgnd write width=0.35n value=0
Xw0_360 x0_0_360 x1_0_360 q_0_360 vpwr vgnd write width=0.36n value=0
Xw0_370 x0_0_370 x1_0_370 q_0_370 vpwr vgnd write width=0.37n value=0
Xw0_380 x0_0_380 x1_0_380 q_0_380 vpwr vgnd write width=0.38n value=0
Xw0_390 x0_0_390 x1_0_390 q_0_390 vpwr vgnd write width=0.39n value=0
Xw0_400 x0_0_400 x1_0_400 q_0_400 vpwr vgnd write width=0.4n value=0
Xw0_410 x0_0_410 x1_0_410 q_0_410 vpwr vgnd write width=0.41n value=0
Xw0_420 x0_0_420 x1_0_420 q_0_420 vpwr vgnd write width=0.42n value=0
Xw0_430 x0_0_430 x1_0_430 q_0_430 vpwr vgnd write width=0.43n value=0
Xw0_440 x0_0_440 x1_0_440 q_0_440 vpwr vgnd write width=0.44n value=0
Xw0_450 x0_0_450 x1_0_450 q_0_450 vpwr vgnd write width=0.45n value=0

.option method=gear reltol=1e-4
.tran 1p 8n 0 5p

.control
run
let shortest = 0
let shortest_latch = 0
foreach width 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 310 320 330 340 350 360 370 380 390 400 410 420 430 440 450
  meas tran high_1 find v(x0_1_$width) at=7.5n
  meas tran low_1 find v(x1_1_$width) at=7.5n
  meas tran low_0 find v(x0_0_$width) at=7.5n
  meas tran high_0 find v(x1_0_$width) at=7.5n
  let one = (high_1 gt 0.9*v(vpwr)[0]) and (low_1 lt 0.1*v(vpwr)[0])
  let zero = (low_0 lt 0.1*v(vpwr)[0]) and (high_0 gt 0.9*v(vpwr)[0])
  meas tran latch_1 find v(q_1_$width) at=7.5n
  meas tran latch_0 find v(q_0_$width) at=7.5n
  let latch = (latch_1 gt 0.9*v(vpwr)[0]) and (latch_0 lt 0.1*v(vpwr)[0])
  echo "RESULT width_ps $width dice_writes_1 $&one dice_writes_0 $&zero plat_1_writes $&latch"
  if (one eq 1) and (zero eq 1) and (shortest eq 0)
    let shortest = $width
  end
  if (latch eq 1) and (shortest_latch eq 0)
    let shortest_latch = $width
  end
end
echo "dice_shortest_write_ps = $&shortest"
echo "plat_1_shortest_write_ps = $&shortest_latch"
.endc

.end
