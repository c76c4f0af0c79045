pfdcp_tb -- PFD1 and CP1: UP and DN current over the window and at N 13; trim step and range; reset pulse; charge a cycle with ref = fb; hold with pfd_en low; supply current
* vctrl is forced through 1 Ohm for the current figures; for the runs with ref = fb a 1 Mohm (80 us with
* C1) only starts the ideal filter at vmid. N 16, icp 4 and trim 16 unless a figure says otherwise; CP1
* by icp code at the lock point is the model bench's.
.include ../circuits/pfdcp.sp
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
ven_b en_b 0 {vdd}
xb en_b ib_cp ib_st ib_reg vmid vmid_hi vst vddb 0 bias
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u

* controls, active high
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

* ref at 8 ns turns UP on, fb at 20 ns resets, fb at 25 ns turns DN on
vref ref 0 pwl(0 0 8n 0 8.05n {vdd} 15n {vdd} 15.05n 0)
vfb fb 0 pulse(0 {vdd} 20n 50p 50p 2n 5n)
xin ref fb refb fbb vst vdd 0 pfdcp_in
xl refb fbb pfd_en trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 n0 n1 ib_cp vctrl vdd 0 pfdcp_loop

* pump current sense, ideal filter and the forcing source
vsense vctrl vcx 0
c2 vcx 0 2p
rf vcx vc1 4.7k
c1 vc1 0 80p
vvc vforce 0 0
rforce vforce vcx 1
.options reltol=1e-4 abstol=1e-12 itl4=100

.control
op
let vm = v(vmid)
set vmid = "$&vm"
let vlow = vm - 0.1
let vhigh = vm + 0.1
set vlow = "$&vlow"
set vhigh = "$&vhigh"
let vstv = v(vst)
set vst = "$&vstv"
let vddv = v(vdd)
set vdd = "$&vddv"
let half = vddv/2
set half = "$&half"

* currents over the window at N 16, icp 4
set upmax = 0
set upmin = 1e6
set dnmax = 0
set dnmin = 1e6
foreach k 1 2 3
  if $k = 1
    set point = low
    alter vvc dc=$vlow
  end
  if $k = 2
    set point = mid
    alter vvc dc=$vmid
  end
  if $k = 3
    set point = high
    alter vvc dc=$vhigh
  end
  tran 10p 36n 0 50p
  meas tran iup avg i(vsense) from=11n to=19n
  meas tran idn avg i(vsense) from=27n to=35n
  let up = iup*1e6
  let dn = -idn*1e6
  let mis = 100*(up-dn)/dn
  echo "iup_{$point}_ua = $&up"
  echo "idn_{$point}_ua = $&dn"
  echo "mismatch_{$point}_pct = $&mis"
  if up > $upmax
    set upmax = "$&up"
  end
  if up < $upmin
    set upmin = "$&up"
  end
  if dn > $dnmax
    set dnmax = "$&dn"
  end
  if dn < $dnmin
    set dnmin = "$&dn"
  end
  if $k = 2
    set icpnom = "$&dn"
  end
  destroy all
end
let spread_up = 200*($upmax - $upmin)/($upmax + $upmin)
let spread_dn = 200*($dnmax - $dnmin)/($dnmax + $dnmin)
echo "icp_spread_up_pct = $&spread_up"
echo "icp_spread_dn_pct = $&spread_dn"

* N 13 at vmid
alter vvc dc=$vmid
alter vn0 dc=0
alter vn1 dc=0
tran 10p 36n 0 50p
meas tran iup avg i(vsense) from=11n to=19n
meas tran idn avg i(vsense) from=27n to=35n
let up = iup*1e6
let dn = -idn*1e6
echo "iup_n13_ua = $&up"
echo "idn_n13_ua = $&dn"
destroy all
alter vn0 dc=$vdd
alter vn1 dc=$vdd

* trim codes 0 and 31 against 16
alter vt4 dc=0
tran 10p 20n 0 50p
meas tran iup0 avg i(vsense) from=11n to=19n
set it0 = "$&iup0"
destroy all
alter vt0 dc=$vdd
alter vt1 dc=$vdd
alter vt2 dc=$vdd
alter vt3 dc=$vdd
alter vt4 dc=$vdd
tran 10p 20n 0 50p
meas tran iup31 avg i(vsense) from=11n to=19n
set it31 = "$&iup31"
destroy all
let trim_step_pct = 100*($it31 - $it0)*1e6/31/$icpnom
let trim_down_pct = 100*($icpnom - $it0 * 1e6)/$icpnom
let trim_up_pct = 100*($it31 * 1e6-$icpnom)/$icpnom
echo "trim_step_pct = $&trim_step_pct"
echo "trim_down_pct = $&trim_down_pct"
echo "trim_up_pct = $&trim_up_pct"
set tstep = "$&trim_step_pct"
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0

* static supply current, pfd_en low
alter ven pwl = [ 0 0 1 0 ]
op
let istat = -i(vsup)*1e6
echo "i_static_ua = $&istat"
destroy all

* ref = fb at 62.5 MHz for five cycles, fb on vst as the divider drives it, the filter started at vmid
alter ven pwl = [ 0 0 5n 0 5.1n $vdd ]
alter rforce r=1e6
alter vref pulse = [ 0 $vdd 20n 50p 50p 7.95n 16n ]
let rise = 50p*$vst / $vdd
alter vfb pulse = [ 0 $vst 20n $&rise $&rise 7.95n 16n ]
tran 10p 130n 0 20p
meas tran qnet integ i(vsense) from=48n to=128n
meas tran tur when v(xl.upb_l)=$half fall=4
meas tran tuf when v(xl.upb_l)=$half rise=4
meas tran tdr when v(xl.dn_l)=$half rise=4
meas tran tdf when v(xl.dn_l)=$half fall=4
meas tran isup avg i(vsup) from=48n to=128n
let q_cycle_fc = qnet/5*1e15
let offset_ps = qnet/5/($icpnom * 1e-6)*1e12
let both_on_ps = ((tuf+tdf)/2 - abs(tuf-tdf)/2 - (tur+tdr)/2 - abs(tur-tdr)/2)*1e12
let dn_minus_up_ps = (tdr-tur)*1e12
let trim_step_ps = $tstep / 100*both_on_ps
let i_locked_ua = -isup*1e6
echo "q_cycle_fc = $&q_cycle_fc"
echo "offset_ps = $&offset_ps"
echo "both_on_ps = $&both_on_ps"
echo "dn_minus_up_ps = $&dn_minus_up_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "i_locked_ua = $&i_locked_ua"
destroy all

* pfd_en low, fb 2 ns behind ref for two cycles: no charge
alter ven pwl = [ 0 0 1 0 ]
alter vref pulse = [ 0 $vdd 20n 50p 50p 7.95n 16n ]
alter vfb pulse = [ 0 $vdd 22n 50p 50p 7.95n 16n ]
tran 10p 50n 0 50p
meas tran qhold integ i(vsense) from=16n to=48n
let q_hold = qhold/2*1e15
echo "q_cycle_hold_fc = $&q_hold"
.endc
.end
