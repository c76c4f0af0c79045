* ring_bands -- band table at vreg = 0.72 V: frequency of every band (MHz), Kvco/f (1/V), bare and wired speed of band 0
* Kvco/f is (f(0.74) - f(0.70)) / 0.04 V / f(0.72) and, as the plan reads it, (f(0.77) - f(0.72)) / 0.05 V / f(0.72).
* The bare speed is band 0 with the ring's three wire-load capacitors set to zero.
* Step budget: maxstep 10 ps (>= 50 steps a cycle below 2 GHz), 45 ns a point, 4500 steps x 66 points.
.include header.spice
.include cells.spice
.param vreg_mv=720 band=0
.param vreg_v={vreg_mv/1000}
.param b0={floor(band)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
VREG vreg 0 {vreg_v}
VDD vdd 0 {vdd}
VB0 band0 0 {vdd*b0}
VB1 band1 0 {vdd*b1}
VB2 band2 0 {vdd*b2}
VB3 band3 0 {vdd*b3}
XR vreg band0 band1 band2 band3 ck vdd 0 ring
CL ck 0 15f
* half-vdd reference for the edge measurements
VHALF vhalf 0 {vdd/2}
.ic v(xr.p1)=0
.option method=trap
.control
* values are kept in shell variables: a vector lives only in the plot of its own run
* --- band 0, wired and bare ---
alterparam vreg_mv=720
alterparam band=0
reset
tran 2p 45n 0 10p
meas tran wa when v(ck)=v(vhalf) rise=4
meas tran wb when v(ck)=v(vhalf) rise=14
let f_wired = 10/(wb-wa)/1e6
set fw = "$&f_wired"
alter c.xr.cw1 0
alter c.xr.cw2 0
alter c.xr.cw3 0
tran 2p 45n 0 10p
meas tran ba when v(ck)=v(vhalf) rise=4
meas tran bb when v(ck)=v(vhalf) rise=14
let f_bare = 10/(bb-ba)/1e6
let wired_ratio = $fw/f_bare
echo "f_bare_b0_mhz = $&f_bare"
echo "f_wired_b0_mhz = $fw"
echo "wired_over_bare = $&wired_ratio"
* --- every band at 0.70, 0.72, 0.74, 0.77 V ---
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach v 700 720 740 770
    alterparam vreg_mv=$v
    alterparam band=$b
    reset
    tran 2p 45n 0 10p
    meas tran ta when v(ck)=v(vhalf) rise=4
    meas tran tb when v(ck)=v(vhalf) rise=14
    let fv = 10/(tb-ta)/1e6
    set f{$v} = "$&fv"
  end
  let kf = ($f740 - $f700)/0.04/$f720
  let kf_hi = ($f770 - $f720)/0.05/$f720
  echo "f_b{$b}_mhz = $f720"
  echo "kvcof_b{$b}_per_v = $&kf"
  echo "kvcof_hi_b{$b}_per_v = $&kf_hi"
end
.endc
.end
