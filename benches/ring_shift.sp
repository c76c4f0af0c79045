ring_shift -- ring level shifter: delay from the p1/p2 crossing to ck and its move per mV of vdd, band 0 on a held vreg at vmid
* vdd steps 20 mV either side of the corner's value while vreg stays put, so only the shifter moves
.param dv=0
vdd vdd 0 {vdd+dv}
vddb vddb 0 {vdd}
ven en 0 {vdd}
xb en ib_cp ib_st ib_reg vmid vmid_hi vst vddb 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
ereg vreg 0 vmid 0 1
xr vreg 0 0 0 0 ck vdd 0 ring
cl ck 0 15f
vhalf half 0 {(vdd+dv)/2}
.ic v(xr.p1)=0

.control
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
  tran 1p 20n 0 5p
  meas tran tx when v(xr.p1)=v(xr.p2) cross=15
  meas tran tck when v(ck)=v(half) td=tx rise=1
  meas tran tx2 when v(xr.p1)=v(xr.p2) cross=16
  meas tran tckf when v(ck)=v(half) td=tx2 fall=1
  let dr = 1e12*(tck-tx)
  let df = 1e12*(tckf-tx2)
  set dr{$k} = "$&dr"
  set df{$k} = "$&df"
end
let rise_per_mv = ($dr3 - $dr1)/40
let fall_per_mv = ($df3 - $df1)/40
let worst = abs(rise_per_mv)
if abs(fall_per_mv) > worst
  let worst = abs(fall_per_mv)
end
echo "delay_rise_ps = $dr2"
echo "delay_fall_ps = $df2"
echo "delay_rise_ps_per_mv = $&rise_per_mv"
echo "delay_fall_ps_per_mv = $&fall_per_mv"
echo "supply_ps_per_mv = $&worst"
.endc
.end
