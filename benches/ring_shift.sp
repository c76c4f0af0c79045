* ring_shift -- level-shifter delay (ps) from the p1/p2 crossing to ck rise and its vdd sensitivity (ps/mV), band 0 near 1 GHz
* vdd is stepped by +-20 mV about its corner value; the ring (on an ideal vreg) keeps its period, so only the shifter moves.
* Step budget: maxstep 5 ps (200 steps a cycle at 1 GHz), 30 ns a point, 6000 steps x 3 points.
.include header.spice
.include cells.spice
.param vreg_v=0.755 dv=0
VREG vreg 0 {vreg_v}
VDD vdd 0 {vdd+dv}
VB0 band0 0 0
VB1 band1 0 0
VB2 band2 0 0
VB3 band3 0 0
XR vreg band0 band1 band2 band3 ck vdd 0 ring
CL ck 0 15f
VHALF vhalf 0 {(vdd+dv)/2}
.ic v(xr.p1)=0
.option method=trap
.control
* k = 1, 2, 3: vdd - 20 mV, vdd, vdd + 20 mV
foreach k 1 2 3
  if $k = 1
    alterparam dv=-0.02
  end
  if $k = 2
    alterparam dv=0
  end
  if $k = 3
    alterparam dv=0.02
  end
  reset
  tran 1p 30n 0 5p
  meas tran tx when v(xr.p1)=v(xr.p2) cross=21
  meas tran tck when v(ck)=v(vhalf) td=tx rise=1
  meas tran tx2 when v(xr.p1)=v(xr.p2) cross=22
  meas tran tckf when v(ck)=v(vhalf) td=tx2 fall=1
  let dr = 1e12*(tck-tx)
  let df = 1e12*(tckf-tx2)
  set dr{$k} = "$&dr"
  set df{$k} = "$&df"
end
let sr = ($dr3 - $dr1)/40
let sf = ($df3 - $df1)/40
echo "shift_delay_rise_ps = $dr2"
echo "shift_delay_fall_ps = $df2"
echo "shift_dly_rise_per_mv_ps = $&sr"
echo "shift_dly_fall_per_mv_ps = $&sf"
.endc
.end
