pfdcp_tb -- PFD1 and CP1 of the whole pfdcp: UP and DN current over the window and at N 13; trim step and range; reset pulse; charge a cycle with ref = fb; hold with pfd_en low; supply current
* vctrl is forced through 1 Ohm for the current figures; for the runs with ref = fb a 1 Mohm (80 us with
* C1) only starts the ideal filter at vmid. N 16, icp 4 and trim 16 unless a figure says otherwise; CP1
* by icp code at the lock point is the model bench's. The self-test part is held idle (st_arm low).
* Both pumps' time on at each reset is read from charge: with ref = fb, UP's charge a cycle at trim 31
* less that at trim 0, over the two codes' UP currents, is UP's time on, which is the reset pulse plus
* fbb's lag behind refb where fb is the later. A 10 Gohm shunt at every node gives the whole block its
* operating point (0.1 nA at 1 V).

* the divider's output stage, a copy of div_fbout in circuits/div.sp (tests/test_pfdcp_whole.py)
.subckt div_fbout y ck xb rst fb fb_out vp vn vdd
XP3 q y vp vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; alone, no series device: steep, low-jitter edge on q
XN3A q ck t3 vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high stack for the falling edge (timing not critical)
XN3B t3 y t4 vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high stack
XN3C t4 xb vn vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; blocks the pull-down unless D = 1: no dip on q
XNR q rst vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; rst holds q low while Y is high (ck stopped low); small, only static
* fb buffer
XFN1 qn q vn vn sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; sets fb's edge: XFP2's gate falls in ~50 ps
XFP1 qn q vp vp sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 2x n for equal edges
XFN2 fb qn vn vn sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; fb edges under 80 ps into its route and pfdcp_in
XFP2 fb qn vp vp sg13_lv_pmos w=8.0u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 2x n for equal edges
* fb_out buffer on vdd, for the logic's kit cells
XON1 qo q vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small: light load on q
XOP1 qo q vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; weak p: falls against a 0.25-0.39 V vsg
XON2 fb_out qo vn vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives a flip-flop clock and 20 fF of route
XOP2 fb_out qo vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2x n for equal edges
CQ q vn 2f
CQN qn vn 2f
CQO qo vn 2f
CFB fb vn 5f
.ends div_fbout

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
ven_b en_b 0 {vdd}
xb en_b ib_cp ib_st ib_reg vmid vmid_hi vst vddb 0 bias
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u

* controls, active high; the self-test held idle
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
vsarm st_arm 0 0
vscal st_cal 0 0
vszero st_zero 0 0
vcalp calp 0 0
vs0 ist0 0 {vdd}
vs1 ist1 0 {vdd}
vs2 ist2 0 0

* ref through kit inverters from a 50 ps source; fb through the divider's output stage on vst, from
* a 0/1 source (fb high while it is 1)
* ref at 8 ns turns UP on, fb at 20 ns resets, fb at 25 ns turns DN on
vref refs 0 pwl(0 0 8n 0 8.05n {vdd} 15n {vdd} 15.05n 0)
xrf1 refs_b refs vddb 0 sg13g2_inv_1
xrf2 ref refs_b vddb 0 sg13g2_inv_2
vfb fbs 0 pulse(0 1 20n 50p 50p 2n 5n)
bys ys0 0 v=v(vst)*(1-v(fbs))
rys ys0 ys 1k
cys ys 0 20f
xfbo ys vst vst 0 fb fb_out vst 0 vddb div_fbout
cw_fbo fb_out 0 22f
cw_fb fb 0 10f
bhalf fb_half 0 v=v(vst)/2

xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vdd 0 pfdcp
cw_phe ph_early 0 22f
cw_phl ph_late 0 22f
cw_sle slip_early 0 22f
cw_sll slip_late 0 22f

* pump current sense, ideal filter and the forcing source
vsense vctrl vcx 0
c2 vcx 0 2p
rf vcx vc1 4.7k
c1 vc1 0 80p
vvc vforce 0 0
rforce vforce vcx 1
.options reltol=1e-4 abstol=1e-12 itl4=100 rshunt=1e10
* the bias block's two states: without a guess for its rails the operating point failed at fast
.nodeset v(vst)=0.9 v(vmid)=0.8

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
    * fb's source edge against ref's that puts the two pins' edges together
    meas tran tref when v(ref)=$half rise=1
    meas tran tfb when v(fb)=v(fb_half) rise=1
    let lead = (tfb - 20n) - (tref - 8n)
    set lead = "$&lead"
    let lead_ps = lead*1e12
    echo "fb_stage_lead_ps = $&lead_ps"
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

* trim codes 0 and 31 against 16: UP alone, then ref = fb for three cycles of 8 ns, vctrl forced
let fbat = 20n - $lead
alter vref pwl = [ 0 0 8n 0 8.05n $vdd 15n $vdd 15.05n 0 20n 0 20.05n $vdd 24n $vdd 24.05n 0 28n 0 28.05n $vdd 32n $vdd 32.05n 0 36n 0 36.05n $vdd 40n $vdd 40.05n 0 ]
alter vfb pulse = [ 0 1 $&fbat 50p 50p 3.95n 8n ]
alter vt4 dc=0
tran 10p 42n 0 20p
meas tran iup0 avg i(vsense) from=11n to=19n
meas tran qt0 integ i(vsense) from=26n to=42n
set it0 = "$&iup0"
set qt0 = "$&qt0"
destroy all
alter vt0 dc=$vdd
alter vt1 dc=$vdd
alter vt2 dc=$vdd
alter vt3 dc=$vdd
alter vt4 dc=$vdd
tran 10p 42n 0 20p
meas tran iup31 avg i(vsense) from=11n to=19n
meas tran qt31 integ i(vsense) from=26n to=42n
meas tran trb1 when v(xpfdcp.refb)=$half rise=3
meas tran tfbb1 when v(xpfdcp.fbb)=$half rise=2
meas tran trb2 when v(xpfdcp.refb)=$half rise=4
meas tran tfbb2 when v(xpfdcp.fbb)=$half rise=3
set it31 = "$&iup31"
let up_on = (qt31 - $qt0)/2/($it31 - $it0)
let lag_b = (tfbb1 - trb1 + tfbb2 - trb2)/2
set up_on = "$&up_on"
set lag_b = "$&lag_b"
destroy all
let trim_step_pct = 100*($it31 - $it0)*1e6/31/$icpnom
let trim_down_pct = 100*($icpnom - $it0 * 1e6)/$icpnom
let trim_up_pct = 100*($it31 * 1e6-$icpnom)/$icpnom
echo "trim_step_pct = $&trim_step_pct"
echo "trim_down_pct = $&trim_down_pct"
echo "trim_up_pct = $&trim_up_pct"
set tstep = "$&trim_step_pct"
let later = $lag_b
if later < 0
  let later = 0
end
let both_on_ps = ($up_on - later)*1e12
let up_on_ps = $up_on*1e12
let lag_b_ps = $lag_b*1e12
echo "up_on_ps = $&up_on_ps"
echo "fbb_lag_ps = $&lag_b_ps"
echo "both_on_ps = $&both_on_ps"
set both_on = "$&both_on_ps"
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

* ref = fb at 62.5 MHz for five cycles, the filter started at vmid
alter ven pwl = [ 0 0 5n 0 5.1n $vdd ]
alter rforce r=1e6
alter vref pwl = [ 0 0 20n 0 20.05n $vdd 28n $vdd 28.05n 0 36n 0 36.05n $vdd 44n $vdd 44.05n 0 52n 0 52.05n $vdd 60n $vdd 60.05n 0 68n 0 68.05n $vdd 76n $vdd 76.05n 0 84n 0 84.05n $vdd 92n $vdd 92.05n 0 100n 0 100.05n $vdd 108n $vdd 108.05n 0 116n 0 116.05n $vdd 124n $vdd 124.05n 0 ]
alter vfb pulse = [ 0 1 $&fbat 50p 50p 7.95n 16n ]
tran 10p 130n 0 20p
meas tran qnet integ i(vsense) from=48n to=128n
meas tran isup avg i(vsup) from=48n to=128n
meas tran tr4 when v(ref)=$half rise=4
meas tran tf4 when v(fb)=v(fb_half) rise=4
let skew = tf4 - tr4
let q_cycle_fc = qnet/5*1e15
let offset_ps = (qnet/5/($icpnom * 1e-6) - skew)*1e12
let skew_ps = skew*1e12
let trim_step_ps = $tstep / 100*$both_on
let i_locked_ua = -isup*1e6
echo "q_cycle_fc = $&q_cycle_fc"
echo "pin_skew_ps = $&skew_ps"
echo "offset_ps = $&offset_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "i_locked_ua = $&i_locked_ua"
destroy all

* pfd_en low, fb 2 ns behind ref for two cycles: no charge
alter ven pwl = [ 0 0 1 0 ]
let fbat = 22n - $lead
alter vfb pulse = [ 0 1 $&fbat 50p 50p 7.95n 16n ]
tran 10p 50n 0 50p
meas tran qhold integ i(vsense) from=16n to=48n
let q_hold = qhold/2*1e15
echo "q_cycle_hold_fc = $&q_hold"
.endc
.end
