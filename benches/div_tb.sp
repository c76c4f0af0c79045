* div_tb: ck periods per fb period for N = 13..16 at 1 and 2 GHz (count_errors), calp width (ps), supply current (uA)
* Ideal ck (pulse source, 5 % edges), ideal vst = 0.95 V. Each run: rst held 10 ns, then nine fb rising edges;
* the eight periods after the first edge are counted as round(period * fck) and compared with N.
* cal2 = 1 in the N = 14 and N = 16 runs (its calp width is read there; counting must not care).
* Also: fb high time and ck-to-fb delay (ps), ck pin load (fF), vdd and vst currents (uA), power (uW).
* Step: 50 steps a ck period (20 ps at 1 GHz, 10 ps at 2 GHz); about 7000 steps a run, 8 runs.
.include header.spice
.include cells.spice
.param fck=1e9 n0v=0 n1v=0 c2v=0
.param tck={1/fck} tr={0.05/fck}
vdd vdd 0 {vdd}
vst vst 0 0.95
vck ck 0 pulse(0 {vdd} 0.3n {tr} {tr} {tck/2-tr} {tck})
* control pins driven through kit buffers (as the logic drives them); their inputs are static, so their share
* of i(vdd) is leakage only. (A separate quiet ideal rail for them stopped ngspice: see failure notes.)
vrst rsti 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vn0 n0i 0 {n0v*vdd}
vn1 n1i 0 {n1v*vdd}
vc2 cal2i 0 {c2v*vdd}
xbr rst rsti vdd 0 sg13g2_buf_1
xb0 n0 n0i vdd 0 sg13g2_buf_1
xb1 n1 n1i vdd 0 sg13g2_buf_1
xb2 cal2 cal2i vdd 0 sg13g2_buf_1
xdut ck n0 n1 rst fb calp cal2 vst vdd 0 div
.option method=trap
.control
let errs_all = 0
let nsteps = 0
let ifr = 0
foreach f 1ghz_n 2ghz_n
  let ifr = ifr + 1
  foreach nb 0 1 2 3
    let fv = 1e9*ifr
    let nbv = $nb
    let b0 = nbv - 2*floor(nbv/2)
    let b1 = floor(nbv/2)
    let c2 = b0
    let nn = 13 + nbv
    alterparam fck = $&fv
    alterparam n0v = $&b0
    alterparam n1v = $&b1
    alterparam c2v = $&c2
    reset
    let tstp = 0.02/fv
    let tstop = 10e-9 + 10*nn/fv
    tran $&tstp $&tstop 0 $&tstp
    let nsteps = nsteps + length(time)
    * fb rising edges: nine of them; periods 2..9 are counted
    let errs = 0
    let k = 1
    let tprev = 0
    let t2 = 0
    let t9 = 0
    while k <= 9
      let tf = 0
      meas tran tf when v(fb)=0.475 rise=$&k
      if k > 1
        let cnt = floor((tf - tprev)*fv + 0.5)
        if cnt ne nn
          let errs = errs + 1
        end
        if tf le tprev
          let errs = errs + 1
        end
      end
      if k = 2
        let t2 = tf
      end
      if k = 9
        let t9 = tf
      end
      let tprev = tf
      let k = k + 1
    end
    let errs_all = errs_all + errs
    echo "count_errors_$f$&nn = $&errs"
    * calp: width of its third pulse, in ps
    let tcr = 0
    let tcf = 0
    meas tran tcr when v(calp)=0.6 rise=3
    meas tran tcf when v(calp)=0.6 fall=1 td=$&tcr
    let wcal = (tcf - tcr)*1e12
    echo "calp_ps_$f$&nn = $&wcal (cal2 = $&c2)"
    * fb high time, in ps
    let fbr3 = 0
    meas tran fbr3 when v(fb)=0.475 rise=3
    let tff = 0
    meas tran tff when v(fb)=0.475 fall=1 td=$&fbr3
    let fbw = (tff - fbr3)*1e12
    echo "fb_high_ps_$f$&nn = $&fbw"
    * supply currents over whole fb periods, in uA (positive = drawn from the rail)
    meas tran ivdd avg i(vdd) from=$&t2 to=$&t9
    meas tran ivst avg i(vst) from=$&t2 to=$&t9
    let idd_ua = -ivdd*1e6
    let ist_ua = -ivst*1e6
    let pwr_uw = 1.2*idd_ua + 0.95*ist_ua
    echo "idd_ua_$f$&nn = $&idd_ua"
    echo "ivst_ua_$f$&nn = $&ist_ua"
    echo "power_uw_$f$&nn = $&pwr_uw"
    * ck pin load: charge drawn from the ck source over one rising edge and high phase (fF at vdd)
    let tq0 = 0.3e-9 + 40/fv - 0.01/fv
    let tq1 = tq0 + 0.45/fv
    meas tran qck integ i(vck) from=$&tq0 to=$&tq1
    let cin_ff = -qck/1.2*1e15
    echo "ck_cin_ff_$f$&nn = $&cin_ff"
    * delay from the ck rising edge (50 %) to fb rising (vst/2), ps
    let php = (fbr3 - 0.3e-9 - 0.025/fv)*fv
    let tdel = (php - floor(php))/fv*1e12
    echo "fb_delay_ps_$f$&nn = $&tdel"
  end
end
echo "count_errors = $&errs_all"
echo "tran_steps = $&nsteps"
.endc
.end
