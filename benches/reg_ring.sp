reg_ring -- regulator driving the real ring at typ: 20 mV step response (ns, %), vreg (V), ripple (mV), ring current (uA), frequency (MHz), vdd -> vreg at 10 MHz (dB) and supply-to-frequency gain (MHz/V) for 40 mV p-p at 10 MHz on vdd
* band 0. vctrl steps 0.70 -> 0.72 V (vmid) at 150 ns, once the ring runs (kicked by .ic); the vdd ripple starts at 250 ns; frequency is read over
* 8-cycle windows every 5 ns, and vdd -> vreg from the 10 MHz Fourier terms of both.
* Step budget: 550 ns at <= 20 ps (28 k steps, 50 steps per VCO cycle at 1 GHz).
.include header.spice
.include cells.spice

vsup vdd 0 dc {vdd} sin({vdd} 20m 10meg 250n 0 0)
* stand-in for the bias block: 10 uA at typ; like bias it scales as 1/R of rppd at the other corners
iib vdd ib_reg dc {10u*260/rsh_rppd}
ven en 0 dc {vdd}
vvctrl vctrl 0 dc 0.72 pwl(0 0.70 150n 0.70 150.01n 0.72)
xreg vctrl vreg en ib_reg vdd 0 reg
vmeas vreg vr dc 0
xring vr 0 0 0 0 ck vdd 0 ring
* kick: the ring's DC point is a balanced state it leaves only slowly
.ic v(xring.p1)=0 v(xring.p2)=0.7

.option method=trap
.control
set filetype=ascii
tran 20p 550n 0 20p
* step: the ring's own 1 GHz ripple (< 1 mV) rides on the edges, so 10-90 % is read on the first crossing
meas tran rr_v0 avg v(vreg) from=120n to=150n
meas tran rr_v1 avg v(vreg) from=220n to=250n
let vlo = rr_v0 + 0.1*(rr_v1 - rr_v0)
let vhi = rr_v0 + 0.9*(rr_v1 - rr_v0)
meas tran rr_t10 when v(vreg)=vlo rise=1 from=150n
meas tran rr_t90 when v(vreg)=vhi rise=1 from=150n
meas tran rr_vpk max v(vreg) from=150n to=220n
let tr_ns = (rr_t90 - rr_t10)*1e9
let fpole_mhz = 350/tr_ns
let ovs_pct = 100*(rr_vpk - rr_v1)/(rr_v1 - rr_v0)
echo "rr_rise_10_90_ns = $&tr_ns"
echo "rr_step_pole_mhz = $&fpole_mhz"
echo "rr_step_overshoot_pct = $&ovs_pct"
meas tran rr_vreg_mean_v avg v(vreg) from=220n to=250n
meas tran rr_vreg_max_v max v(vreg) from=220n to=250n
meas tran rr_vreg_min_v min v(vreg) from=220n to=250n
meas tran rr_iring_ua avg i(vmeas) from=220n to=250n
let rip_mv = 1e3*(rr_vreg_max_v - rr_vreg_min_v)
let err_mv = 1e3*(rr_vreg_mean_v - 0.72)
let iring = 1e6*rr_iring_ua
echo "rr_vreg_ripple_pp_mv = $&rip_mv"
echo "rr_vreg_error_mv = $&err_mv"
echo "rr_iring_ua = $&iring"
meas tran rr_ta when v(ck)=0.6 rise=1 from=200n
meas tran rr_tb when v(ck)=0.6 rise=41 from=200n
let f0 = 40/(rr_tb - rr_ta)/1e6
echo "rr_f_mhz = $&f0"
* frequency over 8-cycle windows while the ripple runs (350..540 ns)
let fmax = 0
let fmin = 1e12
let t0 = 350e-9
while t0 < 530e-9
  meas tran tw1 when v(ck)=0.6 rise=1 from=$&t0
  meas tran tw9 when v(ck)=0.6 rise=9 from=$&t0
  let fw = 8/(tw9 - tw1)
  if fw > fmax
    let fmax = fw
  end
  if fw < fmin
    let fmin = fw
  end
  let t0 = t0 + 5e-9
end
let dfpp_mhz = (fmax - fmin)/1e6
let ksup_mhz_per_v = dfpp_mhz/0.04
echo "rr_df_pp_mhz = $&dfpp_mhz"
echo "rr_supply_gain_mhz_per_v = $&ksup_mhz_per_v"
wrdata reg_ring.txt v(vreg) v(vdd) v(ck)
* 10 MHz terms of vreg and vdd over 350..550 ns (two ripple periods) on a uniform 20 ps grid
linearize v(vreg) v(vdd)
let tt = time
let win = (tt ge 350e-9) * (tt lt 550e-9)
let wt = 2*pi*10e6*tt
let nw = mean(win)
let vr = v(vreg) - mean(win*v(vreg))/nw
let vd = v(vdd) - mean(win*v(vdd))/nw
let vrc = mean(win*vr*cos(wt))/nw
let vrs = mean(win*vr*sin(wt))/nw
let vdc = mean(win*vd*cos(wt))/nw
let vds = mean(win*vd*sin(wt))/nw
let psr_db = 10*log10((vrc*vrc + vrs*vrs)/(vdc*vdc + vds*vds))
echo "rr_psr_10mhz_db = $&psr_db"
.endc
.end
