* pfdcp_tb -- PFD1 + CP1 (pfdcp_loop): UP and DN current against vctrl, N, icp and trim; reset pulse; locked drift and static phase offset; supply
* Run: scripts/sim benches/pfdcp_tb.sp typ (about 10 min: 21 short transients, 2 x 1.1 us locked, 1 hold).
* Figures (all printed as name = value):
*   iup_nNN_icpK_vVVV_ua, idn_nNN_icpK_vVVV_ua   pump currents in uA at vctrl = 0.VV V (forced), trim 16
*   imis_..._pct                                  (UP - DN)/DN in % at trim 16
*   icp_var_up|dn_nNN_icpK_pct                    (max - min) of each pump over 0.30..0.84 V, in % of the mean
*   iup_trimT_ua, trim_step_pct                   UP at trim T (vctrl 0.72 V, N 16, icp 4); mean step in % of Icp
*   t_both_on_ps                                  reset pulse: time both pumps are on (on-switch gates), ps
*   t_dn_minus_up_rise_ps                         DN on-switch edge minus UP on-switch edge, ps
*   trim_step_ps                                  one trim step as static phase: trim_step_pct x t_both_on
*   q_cycle_fc, spo_ps, vctrl_drift_mv_us         locked-like run (ref = fb, 62.5 MHz, 62 cycles): net pump charge
*                                                 a cycle, static phase offset = q_cycle / Icp, drift of the filter
*   *_fb095 variants                              same with fb swinging only to vst = 0.95 V (same slew in V/ps)
*   i_cp_static_ua, i_cp_locked_ua, p_cp_uw       block supply current (pump, bias chain, follower, logic), ib_cp excluded
*   q_cycle_hold_fc                               pfd_en low, fb 2 ns late: charge a cycle (must be ~0: vctrl holds)
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
iib vddb ib_cp 10u
* controls (full-swing, active high)
ven pfd_en 0 pwl(0 0 5n 0 5.1n {vdd})
vn0 n0 0 {vdd}
vn1 n1 0 {vdd}
vi0 icp0 0 0
vi1 icp1 0 0
vi2 icp2 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
* clocks: forced-vctrl pattern (ref edge at 10 ns -> UP on; fb edges at 30 ns reset, 40 ns -> DN on)
vref ref 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
vfb fb 0 pulse(0 {vdd} 30n 50p 50p 4n 10n)

xl ref fb pfd_en trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 n0 n1 ib_cp vctrl vdd 0 pfdcp_loop
* pump current sense, then the loop filter (ideal R and C, as in the plan), and the forcing source
vsense vctrl vcx 0
c2 vcx 0 2p
rf vcx vc1 4.7k
c1 vc1 0 80p
vvc vforce 0 0.72
rforce vforce vcx 1   ; 1 ohm forces vctrl for the current figures; 1 Mohm (tau 80 us) only initialises the locked runs

.options method=trap reltol=1e-4 abstol=1e-12 itl4=100

.control
set noaskquit
* ---- pump currents against vctrl, trim 16: configurations (n0 n1 icp0 icp1 icp2)
foreach k 1 2 3 4
  if $k = 1
    set nm = n16_icp4
    alter vn0 dc=1.2
    alter vn1 dc=1.2
    alter vi0 dc=0
    alter vi1 dc=0
    alter vi2 dc=1.2
  end
  if $k = 2
    set nm = n13_icp4
    alter vn0 dc=0
    alter vn1 dc=0
  end
  if $k = 3
    set nm = n16_icp0
    alter vn0 dc=1.2
    alter vn1 dc=1.2
    alter vi2 dc=0
  end
  if $k = 4
    set nm = n16_icp7
    alter vi0 dc=1.2
    alter vi1 dc=1.2
    alter vi2 dc=1.2
  end
  set upmax = 0
  set upmin = 1000
  set dnmax = 0
  set dnmin = 1000
  foreach vt 030 050 072 084
    let vv = $vt / 100
    alter vvc dc=$&vv
    alter rforce r=1
    tran 10p 60n 0 20p
    linearize i(vsense)
    let iup = mean(i(vsense)[2000,2800]) * 1e6
    let idn = -mean(i(vsense)[5000,5800]) * 1e6
    let imis = 100 * (iup - idn) / idn
    echo iup_{$nm}_v{$vt}_ua = $&iup
    echo idn_{$nm}_v{$vt}_ua = $&idn
    echo imis_{$nm}_v{$vt}_pct = $&imis
    if iup > $upmax
      set upmax = "$&iup"
    end
    if iup < $upmin
      set upmin = "$&iup"
    end
    if idn > $dnmax
      set dnmax = "$&idn"
    end
    if idn < $dnmin
      set dnmin = "$&idn"
    end
    if $k = 1
      if $vt = 72
        set icpnom = "$&idn"
      end
    end
    destroy all
  end
  let vup = 200 * ($upmax - $upmin) / ($upmax + $upmin)
  let vdn = 200 * ($dnmax - $dnmin) / ($dnmax + $dnmin)
  echo icp_var_up_{$nm}_pct = $&vup
  echo icp_var_dn_{$nm}_pct = $&vdn
end
echo icp_nom_ua = $icpnom

* ---- trim: UP at vctrl = 0.72 V, N = 16, icp = 4
alter vn0 dc=1.2
alter vn1 dc=1.2
alter vi0 dc=0
alter vi1 dc=0
alter vi2 dc=1.2
alter vvc dc=0.72
foreach code 0 15 16 17 31
  let c = $code
  let b0 = (c - 2*floor(c/2)) * 1.2
  let b1 = (floor(c/2) - 2*floor(c/4)) * 1.2
  let b2 = (floor(c/4) - 2*floor(c/8)) * 1.2
  let b3 = (floor(c/8) - 2*floor(c/16)) * 1.2
  let b4 = floor(c/16) * 1.2
  alter vt0 dc=$&b0
  alter vt1 dc=$&b1
  alter vt2 dc=$&b2
  alter vt3 dc=$&b3
  alter vt4 dc=$&b4
  tran 10p 30n 0 20p
  linearize i(vsense)
  let iupt = mean(i(vsense)[2000,2800]) * 1e6
  echo iup_trim{$code}_ua = $&iupt
  if $code = 0
    set it0 = "$&iupt"
  end
  if $code = 31
    set it31 = "$&iupt"
  end
  destroy all
end
let tstep = 100 * ($it31 - $it0) / 31 / $icpnom
let trange_lo = 100 * ($it0 - $icpnom) / $icpnom
let trange_hi = 100 * ($it31 - $icpnom) / $icpnom
echo trim_step_pct = $&tstep
set tstp = "$&tstep"
echo trim_range_lo_pct = $&trange_lo
echo trim_range_hi_pct = $&trange_hi
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=1.2

* ---- static supply current (pfd_en low, no clock edges), vctrl = 0.72 V
alter ven pwl = [ 0 0 1 0 ]
op
let istat = -i(vsup) * 1e6
echo i_cp_static_ua = $&istat
destroy all

* ---- locked-like: ref = fb, 62.5 MHz, filter floating (1 Mohm initialiser, tau 80 us), 62 cycles
alter ven pwl = [ 0 0 5n 0 5.1n 1.2 ]
alter rforce r=1e6
foreach k 1 2
  alter vref pulse = [ 0 1.2 100n 50p 50p 7.95n 16n ]
  if $k = 1
    set nm = ""
    alter vfb pulse = [ 0 1.2 100n 50p 50p 7.95n 16n ]
  else
    set nm = "_fb095"
    alter vfb pulse = [ 0 0.95 100n 39.6p 39.6p 7.96n 16n ]
  end
  tran 10p 1100n 0 20p
  meas tran qnet integ i(vsense) from=96n to=1088n > /dev/null
  meas tran tur when v(xl.upb_l)=0.6 fall=30 > /dev/null
  meas tran tuf when v(xl.upb_l)=0.6 rise=30 > /dev/null
  meas tran tdr when v(xl.dn_l)=0.6 rise=30 > /dev/null
  meas tran tdf when v(xl.dn_l)=0.6 fall=30 > /dev/null
  meas tran vca find v(vc1) at=96n > /dev/null
  meas tran vcb find v(vc1) at=1088n > /dev/null
  meas tran v2a find v(vcx) at=96n > /dev/null
  meas tran v2b find v(vcx) at=1088n > /dev/null
  meas tran isupl avg i(vsup) from=96n to=1088n > /dev/null
  let qc = qnet / 62 * 1e15
  let spo = qnet / 62 / ($icpnom * 1e-6) * 1e12
  let ton = ((tuf + tdf)/2 - abs(tuf - tdf)/2 - (tur + tdr)/2 - abs(tur - tdr)/2) * 1e12
  let tskew = (tdr - tur) * 1e12
  let drift = ((vcb - vca) * 80 + (v2b - v2a) * 2) / 82 / 0.992 * 1e3
  let dv2 = (v2b - v2a) * 1e3
  let il = -isupl * 1e6
  let pw = il * 1.2
  echo q_cycle{$nm}_fc = $&qc
  echo spo{$nm}_ps = $&spo
  echo t_both_on{$nm}_ps = $&ton
  let tsps = $tstp / 100 * ton
  echo trim_step{$nm}_ps = $&tsps
  echo t_dn_minus_up_rise{$nm}_ps = $&tskew
  echo vctrl_drift{$nm}_mv_us = $&drift
  echo vctrl_change{$nm}_mv = $&dv2
  echo i_cp_locked{$nm}_ua = $&il
  echo p_cp{$nm}_uw = $&pw
  destroy all
end

* ---- hold: pfd_en low, fb 2 ns behind ref for 10 cycles: the pump must deliver no charge
alter ven pwl = [ 0 0 1 0 ]
alter vref pulse = [ 0 1.2 20n 50p 50p 7.95n 16n ]
alter vfb pulse = [ 0 1.2 22n 50p 50p 7.95n 16n ]
tran 10p 200n 0 20p
meas tran qhold integ i(vsense) from=16n to=176n > /dev/null
let qh = qhold / 10 * 1e15
echo q_cycle_hold_fc = $&qh
destroy all
quit
.endc
.end
