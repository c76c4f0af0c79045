reg_ring -- regulator driving the ring at vmid, band 0, with 40 mV p-p at 10 MHz on vdd: vreg error and drift, ring current, frequency, vdd to vreg at 10 MHz and supply-to-frequency gain
* the ripple runs from the start and the regulator settles for 400 ns with the ring running (300-450 ns at
* slow after a load step); means are taken over whole ripple periods, the frequency over 8-cycle windows
* every 5 ns from 500 to 590 ns, and vdd to vreg from the 10 MHz terms of both over 500-600 ns. The
* regulator's step response is reg_tb's into a resistor and the model bench's with the ring.
vsup vdd 0 dc {vdd} sin({vdd} 20m 10meg 0 0 0)
vsupb vddb 0 {vdd}
vbias_en bias_en 0 {vdd}
xb bias_en ib_cp ib_st ib_reg vmid vmid_hi vst vddb 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
ven en 0 {vdd}
xreg vmid vreg en ib_reg vdd 0 reg
vmeas vreg vr 0
xring vr 0 0 0 0 ck vdd 0 ring
cl ck 0 15f
vhalf half 0 {vdd/2}
* the ring's dc point is a balanced state that it leaves only slowly
.ic v(xring.p1)=0 v(xring.p2)=0.7

.control
tran 20p 600n 0 20p
meas tran vreg_early avg v(vreg) from=300n to=400n
meas tran vreg_mean avg v(vreg) from=400n to=500n
meas tran vmid_mean avg v(vmid) from=400n to=500n
meas tran iring avg i(vmeas) from=400n to=500n
let error_mv = 1e3*(vreg_mean - vmid_mean)
let drift_mv = 1e3*(vreg_mean - vreg_early)
let ring_ua = 1e6*iring
echo "error_mv = $&error_mv"
echo "drift_mv = $&drift_mv"
echo "ring_ua = $&ring_ua"

* frequency over 8-cycle windows through one ripple period
let fmax = 0
let fmin = 1e12
let fsum = 0
let nw = 0
let t0 = 500e-9
while t0 < 592e-9
  meas tran tw1 when v(ck)=v(half) rise=1 from=$&t0
  meas tran tw9 when v(ck)=v(half) rise=9 from=$&t0
  let fw = 8/(tw9 - tw1)
  let fsum = fsum + fw
  let nw = nw + 1
  if fw > fmax
    let fmax = fw
  end
  if fw < fmin
    let fmin = fw
  end
  let t0 = t0 + 5e-9
end
let f_mhz = fsum/nw/1e6
let df_pp_mhz = (fmax - fmin)/1e6
let supply_mhz_per_v = df_pp_mhz/0.04
let supply_per_v = supply_mhz_per_v/f_mhz
echo "f_mhz = $&f_mhz"
echo "df_pp_mhz = $&df_pp_mhz"
echo "supply_mhz_per_v = $&supply_mhz_per_v"
echo "supply_per_v = $&supply_per_v"

* 10 MHz terms of vreg and vdd over one ripple period on a uniform 20 ps grid
linearize v(vreg) v(vdd)
let tt = time
let win = (tt ge 500e-9) * (tt lt 600e-9)
let wt = 2*pi*10e6*tt
let nwin = mean(win)
let vr = v(vreg) - mean(win*v(vreg))/nwin
let vd = v(vdd) - mean(win*v(vdd))/nwin
let vrc = mean(win*vr*cos(wt))/nwin
let vrs = mean(win*vr*sin(wt))/nwin
let vdc = mean(win*vd*cos(wt))/nwin
let vds = mean(win*vd*sin(wt))/nwin
let psr_10mhz_db = 10*log10((vrc*vrc + vrs*vrs)/(vdc*vdc + vds*vds))
echo "psr_10mhz_db = $&psr_10mhz_db"
.endc
.end
