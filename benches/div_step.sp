* div_step: ratio changes 15->16 and 16->13 written at swept phases give only whole old or whole new periods (bad_periods)
* Ideal ck at 1 GHz (and 2 GHz), ideal vst. Each run: rst held 10 ns, old ratio, n0/n1 changed together at
* tc = 10 ns + 2 old periods + x ck periods, x = 0.3, 2.9, 3.35, 9.1 (at 1 GHz, 2.9 falls while m1, the
* end-of-cycle pulse, holds the ratio latches open and 3.35 as they close; at 2 GHz 3.35 is inside m1), then
* ck periods per fb period are read for six periods (two or three old, then new). A period is bad if it is
* neither old nor new, or old after a new one; a run without any new period counts one bad period.
* Step: 50 steps a ck period; about 5700 steps a run, 16 runs. (Runs are kept under ~120 ck periods after
* rst: longer ones here stopped with 'timestep too small' at a ck edge near 130 ns; see failure notes.)
.include header.spice
.include cells.spice
.param fck=1e9 n0a=0 n1a=1 n0b=1 n1b=1 tc=80n
.param tck={1/fck} tr={0.05/fck}
vdd vdd 0 {vdd}
vst vst 0 0.95
vck ck 0 pulse(0 {vdd} 0.3n {tr} {tr} {tck/2-tr} {tck})
* control pins driven through kit buffers (as the logic drives them); their inputs are static, so their share
* of i(vdd) is leakage only. (A separate quiet ideal rail for them stopped ngspice: see failure notes.)
vrst rsti 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vn0 n0i 0 pwl(0 {n0a*vdd} {tc} {n0a*vdd} {tc+50p} {n0b*vdd})
vn1 n1i 0 pwl(0 {n1a*vdd} {tc} {n1a*vdd} {tc+50p} {n1b*vdd})
vc2 cal2i 0 0
xbr rst rsti vdd 0 sg13g2_buf_1
xb0 n0 n0i vdd 0 sg13g2_buf_1
xb1 n1 n1i vdd 0 sg13g2_buf_1
xb2 cal2 cal2i vdd 0 sg13g2_buf_1
xdut ck n0 n1 rst fb calp cal2 vst vdd 0 div
.option method=trap minbreak=1e-13
.control
let bad_all = 0
compose phtab values 0.3 2.9 3.35 9.1
let nsteps = 0
let ifr = 0
foreach f 1ghz_ 2ghz_
  let ifr = ifr + 1
  let fv = 1e9*ifr
  let istep = 0
  foreach step 15_16_ph 16_13_ph
    let istep = istep + 1
    if istep = 1
      let nold = 15
      let nnew = 16
      alterparam n0a = 0
      alterparam n1a = 1
      alterparam n0b = 1
      alterparam n1b = 1
    else
      let nold = 16
      let nnew = 13
      alterparam n0a = 1
      alterparam n1a = 1
      alterparam n0b = 0
      alterparam n1b = 0
    end
    foreach ph 0 1 2 3
      let phv = phtab[$ph]
      let tcv = 10e-9 + (2*nold + phv)/fv
      alterparam fck = $&fv
      alterparam tc = $&tcv
      reset
      let tstp = 0.02/fv
      let tstop = 10e-9 + (6*max(nold,nnew) + 10)/fv
      tran $&tstp $&tstop 0 $&tstp
      let nsteps = nsteps + length(time)
      let per = vector(6)
      let bad = 0
      let state = 0
      let k = 1
      let tprev = 0
      while k <= 7
        let tf = 0
        meas tran tf when v(fb)=0.475 rise=$&k
        if k > 1
          let cnt = floor((tf - tprev)*fv + 0.5)
          let per[k-2] = cnt
          if state = 0
            if cnt = nnew
              let state = 1
            else
              if cnt ne nold
                let bad = bad + 1
              end
            end
          else
            if cnt ne nnew
              let bad = bad + 1
            end
          end
        end
        let tprev = tf
        let k = k + 1
      end
      if state = 0
        let bad = bad + 1
      end
      let bad_all = bad_all + bad
      let tcns = tcv*1e9
      echo "bad_periods_$f$step$ph = $&bad"
      echo "  n written at $&tcns ns, ck periods per fb period: $&per"
    end
  end
end
echo "bad_periods = $&bad_all"
echo "tran_steps = $&nsteps"
.endc
.end
