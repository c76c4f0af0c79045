* div_fmax: count errors (ck periods per fb period differing from N) for N = 13 and 16 at 1.5 to 3.5 GHz
* Speed margin of the divider (DR5: good to 1.25 x the ring's highest ck at the clamp). Same stimulus and
* counting as div_tb; 50 steps a ck period, about 7000 steps a run, 10 runs.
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
foreach f 1p5ghz_n 2p0ghz_n 2p5ghz_n 3p0ghz_n 3p5ghz_n
  let ifr = ifr + 1
  let fv = 1e9 + 0.5e9*ifr
  foreach nb 0 3
    let nbv = $nb
    let b0 = nbv - 2*floor(nbv/2)
    let b1 = floor(nbv/2)
    let nn = 13 + nbv
    alterparam fck = $&fv
    alterparam n0v = $&b0
    alterparam n1v = $&b1
    alterparam c2v = 0
    reset
    let tstp = 0.02/fv
    let tstop = 10e-9 + 10*nn/fv
    tran $&tstp $&tstop 0 $&tstp
    let nsteps = nsteps + length(time)
    let errs = 0
    let k = 1
    let tprev = 0
    while k <= 9
      let tf = 0
      meas tran tf when v(fb)=0.475 rise=$&k
      if k > 1
        let cnt = floor((tf - tprev)*fv + 0.5)
        if cnt ne nn
          let errs = errs + 1
        end
      end
      let tprev = tf
      let k = k + 1
    end
    echo "count_errors_$f$&nn = $&errs"
  end
end
echo "tran_steps = $&nsteps"
.endc
.end
