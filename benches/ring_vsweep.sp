* ring_vsweep -- tuning curves of bands 0, 5, 10, 15: frequency (MHz), ck duty (%), vreg and vdd current (uA) at vreg 0.30..0.84 V
* Frequency and currents over ck edges 3..9 (six whole periods); duty from the last of them.
* Step budget: maxstep about 1/60 of band 0's period at each vreg; at most 7000 steps a point, 24 points.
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
* per vreg: stop time and max step
compose tsl values 14u 700n 100n 40n 30n 30n
compose msl values 2n 200p 30p 10p 10p 10p
let k = 0
foreach v 300 450 600 720 770 840
  let tst = tsl[k]
  let mst = msl[k]
  let tsp = mst/5
  foreach b 0 5 10 15
    alterparam vreg_mv=$v
    alterparam band=$b
    reset
    tran $&tsp $&tst 0 $&mst
    meas tran ta when v(ck)=v(vhalf) rise=3
    meas tran tb when v(ck)=v(vhalf) rise=9
    meas tran tf when v(ck)=v(vhalf) fall=9
    meas tran iva avg i(vreg) from=ta to=tb
    meas tran ida avg i(vdd) from=ta to=tb
    let f = 6/(tb-ta)/1e6
    let duty = 100*(tf-tb)*6/(tb-ta)
    let ivr = -1e6*iva
    let idd = -1e6*ida
    let pw = 1.2e-3*(ivr+idd)
    echo "f_b{$b}_{$v}mv_mhz = $&f"
    echo "duty_b{$b}_{$v}mv_pct = $&duty"
    echo "ivreg_b{$b}_{$v}mv_ua = $&ivr"
    echo "ivdd_b{$b}_{$v}mv_ua = $&idd"
    echo "power_b{$b}_{$v}mv_mw = $&pw"
  end
  let k = k + 1
end
.endc
.end
