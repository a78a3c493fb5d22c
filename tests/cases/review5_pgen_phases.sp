Pulse generator clock phases

* Shows at ss how a short CLK high phase cuts PULSE and how a short low phase
* shortens or drops the next pulse of a pgen_1 schematic into 20 fF.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100

.param supply=1.6
.param ramp=0.1n first_rise=1n

* PULSE GENERATOR
* Only the middle chain stage is long-channel. Three L = 0.8 um stages gave a
* 1.35 ns pulse at ss, and short outer stages also keep the CLK pin small.
.subckt pgen_1 CLK VGND VNB VPB VPWR PULSE
* DELAY CHAIN
XP1 CLK_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 CLK_B CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CLK_D CLK_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
XN2 CLK_D CLK_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
XP3 CLK_D_B CLK_D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 CLK_D_B CLK_D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* NAND2
XP4 PULSE_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 PULSE_B CLK_D_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 PULSE_B CLK STACK VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN5 STACK CLK_D_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

* OUTPUT INVERTER
XP6 PULSE PULSE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN6 PULSE PULSE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* CLOCKED COPY
* CLK rises at first_rise, stays high for high and low for low (both between 50%
* points) and rises again. Ramps are straight, 0 to 100% in ramp.
.subckt clocked_pgen clk pulse vpwr vgnd high=5n low=5n
Vclk clk vgnd pwl(0 0 {first_rise-ramp/2} 0 {first_rise+ramp/2} {supply}
+ {first_rise+high-ramp/2} {supply} {first_rise+high+ramp/2} 0
+ {first_rise+high+low-ramp/2} 0 {first_rise+high+low+ramp/2} {supply})
Xcell clk vgnd vgnd vpwr vpwr pulse pgen_1
Cload pulse vgnd 20f
.ends

Vpwr vpwr 0 {supply}
Vgnd vgnd 0 0

* LONG CLOCK
Xlong long_clk long_pulse vpwr vgnd clocked_pgen high=5n low=5n

* SHORT HIGH PHASES
Xhigh_150 high_150_clk high_150_pulse vpwr vgnd clocked_pgen high=0.15n low=5n
Xhigh_200 high_200_clk high_200_pulse vpwr vgnd clocked_pgen high=0.2n low=5n
Xhigh_250 high_250_clk high_250_pulse vpwr vgnd clocked_pgen high=0.25n low=5n
Xhigh_300 high_300_clk high_300_pulse vpwr vgnd clocked_pgen high=0.3n low=5n
Xhigh_350 high_350_clk high_350_pulse vpwr vgnd clocked_pgen high=0.35n low=5n
Xhigh_400 high_400_clk high_400_pulse vpwr vgnd clocked_pgen high=0.4n low=5n
Xhigh_450 high_450_clk high_450_pulse vpwr vgnd clocked_pgen high=0.45n low=5n
Xhigh_500 high_500_clk high_500_pulse vpwr vgnd clocked_pgen high=0.5n low=5n
Xhigh_525 high_525_clk high_525_pulse vpwr vgnd clocked_pgen high=0.525n low=5n
Xhigh_550 high_550_clk high_550_pulse vpwr vgnd clocked_pgen high=0.55n low=5n
Xhigh_575 high_575_clk high_575_pulse vpwr vgnd clocked_pgen high=0.575n low=5n
Xhigh_600 high_600_clk high_600_pulse vpwr vgnd clocked_pgen high=0.6n low=5n
Xhigh_625 high_625_clk high_625_pulse vpwr vgnd clocked_pgen high=0.625n low=5n
Xhigh_650 high_650_clk high_650_pulse vpwr vgnd clocked_pgen high=0.65n low=5n
Xhigh_700 high_700_clk high_700_pulse vpwr vgnd clocked_pgen high=0.7n low=5n
Xhigh_800 high_800_clk high_800_pulse vpwr vgnd clocked_pgen high=0.8n low=5n
Xhigh_1000 high_1000_clk high_1000_pulse vpwr vgnd clocked_pgen high=1n low=5n

* SHORT LOW PHASES AFTER 2 NS HIGH
Xlow_150 low_150_clk low_150_pulse vpwr vgnd clocked_pgen high=2n low=0.15n
Xlow_200 low_200_clk low_200_pulse vpwr vgnd clocked_pgen high=2n low=0.2n
Xlow_250 low_250_clk low_250_pulse vpwr vgnd clocked_pgen high=2n low=0.25n
Xlow_275 low_275_clk low_275_pulse vpwr vgnd clocked_pgen high=2n low=0.275n
Xlow_300 low_300_clk low_300_pulse vpwr vgnd clocked_pgen high=2n low=0.3n
Xlow_325 low_325_clk low_325_pulse vpwr vgnd clocked_pgen high=2n low=0.325n
Xlow_350 low_350_clk low_350_pulse vpwr vgnd clocked_pgen high=2n low=0.35n
Xlow_375 low_375_clk low_375_pulse vpwr vgnd clocked_pgen high=2n low=0.375n
Xlow_400 low_400_clk low_400_pulse vpwr vgnd clocked_pgen high=2n low=0.4n
Xlow_425 low_425_clk low_425_pulse vpwr vgnd clocked_pgen high=2n low=0.425n
Xlow_450 low_450_clk low_450_pulse vpwr vgnd clocked_pgen high=2n low=0.45n
Xlow_475 low_475_clk low_475_pulse vpwr vgnd clocked_pgen high=2n low=0.475n
Xlow_500 low_500_clk low_500_pulse vpwr vgnd clocked_pgen high=2n low=0.5n
Xlow_550 low_550_clk low_550_pulse vpwr vgnd clocked_pgen high=2n low=0.55n
Xlow_600 low_600_clk low_600_pulse vpwr vgnd clocked_pgen high=2n low=0.6n
Xlow_700 low_700_clk low_700_pulse vpwr vgnd clocked_pgen high=2n low=0.7n
Xlow_800 low_800_clk low_800_pulse vpwr vgnd clocked_pgen high=2n low=0.8n
Xlow_1000 low_1000_clk low_1000_pulse vpwr vgnd clocked_pgen high=2n low=1n
Xlow_1500 low_1500_clk low_1500_pulse vpwr vgnd clocked_pgen high=2n low=1.5n

.tran 1p 12n 0 5p

.control
run
let half = v(vpwr)[0]/2
let full_width = 0

* EACH COPY, PULSE BEFORE AND AFTER THE SECOND RISING EDGE
* The long copy comes first and sets the full width.
foreach case long
+ high_150 high_200 high_250 high_300 high_350 high_400 high_450 high_500 high_525
+ high_550 high_575 high_600 high_625 high_650 high_700 high_800 high_1000
+ low_150 low_200 low_250 low_275 low_300 low_325 low_350 low_375 low_400 low_425
+ low_450 low_475 low_500 low_550 low_600 low_700 low_800 low_1000 low_1500
  meas tran clock_rise when v({$case}_clk)=$&half rise=1
  meas tran clock_fall when v({$case}_clk)=$&half fall=1
  meas tran clock_next when v({$case}_clk)=$&half rise=2
  let high = (clock_fall - clock_rise)*1e9
  let low = (clock_next - clock_fall)*1e9

  let up = -1
  let down = -1
  meas tran up when v({$case}_pulse)=$&half rise=1
  if up gt 0
    meas tran down when v({$case}_pulse)=$&half fall=1 td=$&up
  end
  meas tran peak max v({$case}_pulse) from=0 to=$&clock_next
  let width = 0
  if (up gt 0) and (up lt clock_next) and (down gt up)
    let width = (down - up)*1e9
  end

  let up = -1
  let down = -1
  meas tran up when v({$case}_pulse)=$&half rise=1 td=$&clock_next
  if up gt 0
    meas tran down when v({$case}_pulse)=$&half fall=1 td=$&up
  end
  meas tran peak_next max v({$case}_pulse) from=$&clock_next to=12n
  let width_next = 0
  if (up gt 0) and (down gt up)
    let width_next = (down - up)*1e9
  end

  if full_width eq 0
    let full_width = width
  end
  let fraction = width/full_width
  let fraction_next = width_next/full_width
  let swing = peak/v(vpwr)[0]
  let swing_next = peak_next/v(vpwr)[0]
  let kept = (fraction ge 0.95) and (swing ge 0.9) and (fraction_next ge 0.95) and (swing_next ge 0.9)
  echo "RESULT $case high_ns $&high low_ns $&low width_ns $&width of_full $&fraction peak_of_vpwr $&swing next_width_ns $&width_next next_of_full $&fraction_next next_peak_of_vpwr $&swing_next kept $&kept"
end
.endc

.end
