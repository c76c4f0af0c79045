ring_bands -- ring on a held vreg at vmid: Kvco/f of bands 0 and 15 as slope and as the plan's secant, and bare against wired speed of band 0
* Kvco/f is (f(vmid + 20 mV) - f(vmid - 20 mV)) / 40 mV / f(vmid), and as the plan reads it over the
* preset step, (f(vmid + 50 mV) - f(vmid)) / 50 mV / f(vmid). The bare ring has its three wire loads
* at zero. Every band's frequency at vmid with the regulator is the model bench's.
.param dv=0 band=0
.param b0={floor(band)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
vdd vdd 0 {vdd}
ven en 0 {vdd}
xb en ib_cp ib_st ib_reg vmid vmid_hi vst vdd 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
ereg vreg 0 vol='v(vmid)+dv'
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}
vb3 band3 0 {vdd*b3}
xr vreg band0 band1 band2 band3 ck vdd 0 ring
cl ck 0 15f
vhalf half 0 {vdd/2}
.ic v(xr.p1)=0

.control
* a vector lives only in its run's plot, so results are kept in shell variables
alterparam dv=0
alterparam band=0
reset
tran 2p 30n 0 10p
meas tran wa when v(ck)=v(half) rise=3
meas tran wb when v(ck)=v(half) rise=13
let f_wired = 10/(wb-wa)/1e6
set fw = "$&f_wired"
alter c.xr.cw1 0
alter c.xr.cw2 0
alter c.xr.cw3 0
tran 2p 30n 0 10p
meas tran ba when v(ck)=v(half) rise=3
meas tran bb when v(ck)=v(half) rise=13
let f_bare = 10/(bb-ba)/1e6
let wired_over_bare = $fw / f_bare
echo "f_bare_b0_mhz = $&f_bare"
echo "f_wired_b0_mhz = $fw"
echo "wired_over_bare = $&wired_over_bare"
alter c.xr.cw1 48f
alter c.xr.cw2 48f
alter c.xr.cw3 48f

foreach b 0 15
  foreach k 1 2 3 4
    if $k = 1
      alterparam dv=-0.02
    end
    if $k = 2
      alterparam dv=0
    end
    if $k = 3
      alterparam dv=0.02
    end
    if $k = 4
      alterparam dv=0.05
    end
    alterparam band=$b
    reset
    tran 2p 30n 0 10p
    meas tran ta when v(ck)=v(half) rise=3
    meas tran tb when v(ck)=v(half) rise=13
    let fk = 10/(tb-ta)/1e6
    set f{$k} = "$&fk"
  end
  let kf = ($f3 - $f1)/0.04/$f2
  let kf_secant = ($f4 - $f2)/0.05/$f2
  echo "f_b{$b}_mhz = $f2"
  echo "kvcof_b{$b}_per_v = $&kf"
  echo "kvcof_secant_b{$b}_per_v = $&kf_secant"
end
.endc
.end
