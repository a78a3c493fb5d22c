DICE pair strikes

* Shows which 100 fC double strikes upset the dplat_1 DICE storage at tt, for the
* same-value pairs and for adjacent nodes of opposite value, against single strikes.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

.param supply=1.8
.param charge=100f collect_rise=5p collect_fall=50p strike_at=1n

* STORAGE
.subckt dice x0 x1 x2 x3 d d_b pulse vpwr vgnd width_p=0.42
XP0 x0 x3 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={width_p} l=0.15
XN0 x0 x1 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 x1 x0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={width_p} l=0.15
XN1 x1 x2 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 x2 x1 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={width_p} l=0.15
XN2 x2 x3 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 x3 x2 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={width_p} l=0.15
XN3 x3 x0 vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ACCESS
XA0 x0 pulse d vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1 x1 pulse d_b vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2 x2 pulse d vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3 x3 pulse d_b vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* STORAGE WITH STRIKES
* An up strike carries current from VPWR into a node at 0 (p drain), a down strike
* carries it from a node at 1 to VGND (n drain).
.subckt struck_dice x0 x1 x2 x3 d d_b pulse shape vpwr vgnd width_p=0.42
+ up0=0 up1=0 up2=0 up3=0 down0=0 down1=0 down2=0 down3=0
Xcell x0 x1 x2 x3 d d_b pulse vpwr vgnd dice width_p={width_p}
Gup0 vpwr x0 shape 0 {up0}
Gup1 vpwr x1 shape 0 {up1}
Gup2 vpwr x2 shape 0 {up2}
Gup3 vpwr x3 shape 0 {up3}
Gdown0 x0 vgnd shape 0 {down0}
Gdown1 x1 vgnd shape 0 {down1}
Gdown2 x2 vgnd shape 0 {down2}
Gdown3 x3 vgnd shape 0 {down3}
.ends

* SUPPLY AND WRITE
* PULSE writes the state for 0.3 ns and then holds the access devices off.
Vpwr vpwr 0 {supply}
Vgnd vgnd 0 0
Vpulse pulse 0 pwl(0 {supply} 0.3n {supply} 0.35n 0)

* COLLECTION CURRENT
* The shape node carries the current in amperes as volts, and every strike is a
* VCCS of 1 A/V on it, so all strikes carry the same current.
Bshape shape 0 V = time < {strike_at} ? 0 : {charge/(collect_fall-collect_rise)}*(exp(-(time-{strike_at})/{collect_fall}) - exp(-(time-{strike_at})/{collect_rise}))
Rshape shape 0 1meg

* PFET 0.42 UM, X0 X2 AT 0
Xw42_up0 w42_up0_0 w42_up0_1 w42_up0_2 w42_up0_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 up0=1
Xw42_down1 w42_down1_0 w42_down1_1 w42_down1_2 w42_down1_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 down1=1
Xw42_up2 w42_up2_0 w42_up2_1 w42_up2_2 w42_up2_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 up2=1
Xw42_down3 w42_down3_0 w42_down3_1 w42_down3_2 w42_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 down3=1
Xw42_up0_up2 w42_up0_up2_0 w42_up0_up2_1 w42_up0_up2_2 w42_up0_up2_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 up0=1 up2=1
Xw42_down1_down3 w42_down1_down3_0 w42_down1_down3_1 w42_down1_down3_2 w42_down1_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 down1=1 down3=1
Xw42_up0_down1 w42_up0_down1_0 w42_up0_down1_1 w42_up0_down1_2 w42_up0_down1_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 up0=1 down1=1
Xw42_up0_down3 w42_up0_down3_0 w42_up0_down3_1 w42_up0_down3_2 w42_up0_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 up0=1 down3=1
Xw42_up2_down1 w42_up2_down1_0 w42_up2_down1_1 w42_up2_down1_2 w42_up2_down1_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 up2=1 down1=1
Xw42_up2_down3 w42_up2_down3_0 w42_up2_down3_1 w42_up2_down3_2 w42_up2_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.42 up2=1 down3=1

* PFET 0.42 UM, X1 X3 AT 0
Xw42_down0 w42_down0_0 w42_down0_1 w42_down0_2 w42_down0_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 down0=1
Xw42_up1 w42_up1_0 w42_up1_1 w42_up1_2 w42_up1_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 up1=1
Xw42_down2 w42_down2_0 w42_down2_1 w42_down2_2 w42_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 down2=1
Xw42_up3 w42_up3_0 w42_up3_1 w42_up3_2 w42_up3_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 up3=1
Xw42_up1_up3 w42_up1_up3_0 w42_up1_up3_1 w42_up1_up3_2 w42_up1_up3_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 up1=1 up3=1
Xw42_down0_down2 w42_down0_down2_0 w42_down0_down2_1 w42_down0_down2_2 w42_down0_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 down0=1 down2=1
Xw42_up1_down0 w42_up1_down0_0 w42_up1_down0_1 w42_up1_down0_2 w42_up1_down0_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 up1=1 down0=1
Xw42_up1_down2 w42_up1_down2_0 w42_up1_down2_1 w42_up1_down2_2 w42_up1_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 up1=1 down2=1
Xw42_up3_down0 w42_up3_down0_0 w42_up3_down0_1 w42_up3_down0_2 w42_up3_down0_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 up3=1 down0=1
Xw42_up3_down2 w42_up3_down2_0 w42_up3_down2_1 w42_up3_down2_2 w42_up3_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.42 up3=1 down2=1

* PFET 0.63 UM, X0 X2 AT 0
Xw63_up0 w63_up0_0 w63_up0_1 w63_up0_2 w63_up0_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 up0=1
Xw63_down1 w63_down1_0 w63_down1_1 w63_down1_2 w63_down1_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 down1=1
Xw63_up2 w63_up2_0 w63_up2_1 w63_up2_2 w63_up2_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 up2=1
Xw63_down3 w63_down3_0 w63_down3_1 w63_down3_2 w63_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 down3=1
Xw63_up0_up2 w63_up0_up2_0 w63_up0_up2_1 w63_up0_up2_2 w63_up0_up2_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 up0=1 up2=1
Xw63_down1_down3 w63_down1_down3_0 w63_down1_down3_1 w63_down1_down3_2 w63_down1_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 down1=1 down3=1
Xw63_up0_down1 w63_up0_down1_0 w63_up0_down1_1 w63_up0_down1_2 w63_up0_down1_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 up0=1 down1=1
Xw63_up0_down3 w63_up0_down3_0 w63_up0_down3_1 w63_up0_down3_2 w63_up0_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 up0=1 down3=1
Xw63_up2_down1 w63_up2_down1_0 w63_up2_down1_1 w63_up2_down1_2 w63_up2_down1_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 up2=1 down1=1
Xw63_up2_down3 w63_up2_down3_0 w63_up2_down3_1 w63_up2_down3_2 w63_up2_down3_3 vgnd vpwr pulse shape vpwr vgnd struck_dice width_p=0.63 up2=1 down3=1

* PFET 0.63 UM, X1 X3 AT 0
Xw63_down0 w63_down0_0 w63_down0_1 w63_down0_2 w63_down0_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 down0=1
Xw63_up1 w63_up1_0 w63_up1_1 w63_up1_2 w63_up1_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 up1=1
Xw63_down2 w63_down2_0 w63_down2_1 w63_down2_2 w63_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 down2=1
Xw63_up3 w63_up3_0 w63_up3_1 w63_up3_2 w63_up3_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 up3=1
Xw63_up1_up3 w63_up1_up3_0 w63_up1_up3_1 w63_up1_up3_2 w63_up1_up3_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 up1=1 up3=1
Xw63_down0_down2 w63_down0_down2_0 w63_down0_down2_1 w63_down0_down2_2 w63_down0_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 down0=1 down2=1
Xw63_up1_down0 w63_up1_down0_0 w63_up1_down0_1 w63_up1_down0_2 w63_up1_down0_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 up1=1 down0=1
Xw63_up1_down2 w63_up1_down2_0 w63_up1_down2_1 w63_up1_down2_2 w63_up1_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 up1=1 down2=1
Xw63_up3_down0 w63_up3_down0_0 w63_up3_down0_1 w63_up3_down0_2 w63_up3_down0_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 up3=1 down0=1
Xw63_up3_down2 w63_up3_down2_0 w63_up3_down2_1 w63_up3_down2_2 w63_up3_down2_3 vpwr vgnd pulse shape vpwr vgnd struck_dice width_p=0.63 up3=1 down2=1

.tran 1p 3.05n 0 2p

.control
run

* CHARGE CHECK
meas tran collected integ v(shape) from=0 to=3.05n
meas tran x0_peak max v(w42_up0_0) from=1n to=1.5n
meas tran x1_dip min v(w42_down1_1) from=1n to=1.5n

* NODES 0.05 NS BEFORE AND 2 NS AFTER THE STRIKE
let half = v(vpwr)[0]/2
foreach width w42 w63
  foreach strike up0 down1 up2 down3 up0_up2 down1_down3 up0_down1 up0_down3 up2_down1 up2_down3 down0 up1 down2 up3 up1_up3 down0_down2 up1_down0 up1_down2 up3_down0 up3_down2
    set case = {$width}_{$strike}
    set before = ""
    set after = ""
    let flipped = 0
    foreach i 0 1 2 3
      meas tran held find v({$case}_$i) at=0.95n
      meas tran judged find v({$case}_$i) at=3n
      let bit_held = held gt half
      let bit_judged = judged gt half
      let flipped = flipped + (bit_held ne bit_judged)
      set before = "$before$&bit_held"
      set after = "$after$&bit_judged"
    end
    if flipped gt 0
      echo "RESULT $case before $before after $after upset"
    else
      echo "RESULT $case before $before after $after holds"
    end
  end
end
.endc

.end
