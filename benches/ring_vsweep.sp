ring_vsweep -- ring on a held vreg at vmid and 0.1 V either side, bands 0 and 15: frequency, ck duty cycle, vreg and vdd current, power
* frequency and currents over ck edges 3 to 11, duty cycle from the last of them
.param dv=0 band=0
.param b0={floor(band)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
vddb vddb 0 {vdd}
ven en 0 {vdd}
xb en ib_cp ib_st ib_reg vmid vmid_hi vst vddb 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
ereg vreg_e 0 vol='v(vmid)+dv'
vreg vreg_e vreg 0
vdd vdd 0 {vdd}
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}
vb3 band3 0 {vdd*b3}
xr vreg band0 band1 band2 band3 ck vdd 0 ring
cl ck 0 15f
vhalf half 0 {vdd/2}
.ic v(xr.p1)=0

.control
set dmin = 100
set dmax = 0
set pmax = 0
foreach k 1 2 3
  if $k = 1
    alterparam dv=-0.1
    set point = low
  end
  if $k = 2
    alterparam dv=0
    set point = mid
  end
  if $k = 3
    alterparam dv=0.1
    set point = high
  end
  foreach b 0 15
    alterparam band=$b
    reset
    tran 2p 50n 0 10p
    meas tran ta when v(ck)=v(half) rise=3
    meas tran tb when v(ck)=v(half) rise=11
    meas tran tf when v(ck)=v(half) fall=11
    meas tran iva avg i(vreg) from=ta to=tb
    meas tran ida avg i(vdd) from=ta to=tb
    meas tran vddv avg v(vdd) from=ta to=tb
    let f = 8/(tb-ta)/1e6
    let duty = 100*(tf-tb)*8/(tb-ta)
    let ivr = 1e6*iva
    let idd = -1e6*ida
    let pw = 1e-3*vddv*(ivr+idd)
    echo "f_b{$b}_{$point}_mhz = $&f"
    echo "duty_b{$b}_{$point}_pct = $&duty"
    echo "ivreg_b{$b}_{$point}_ua = $&ivr"
    echo "ivdd_b{$b}_{$point}_ua = $&idd"
    echo "power_b{$b}_{$point}_mw = $&pw"
    if duty < $dmin
      set dmin = "$&duty"
    end
    if duty > $dmax
      set dmax = "$&duty"
    end
    if pw > $pmax
      set pmax = "$&pw"
    end
  end
end
echo "duty_min_pct = $dmin"
echo "duty_max_pct = $dmax"
echo "power_max_mw = $pmax"
.endc
.end
