pfdcp_st_tb -- self-test pump charge per armed reading (fb lag 0/100/500 ps), zero reading, one calp pulse per arming, quiescent current; typ
* Eight copies of pfdcp_st run side by side in one 60 ns transient, each with its own ideal
* C1 = 80 pF on vc1 (starting at 0.85 V, the lock point), ideal 62.5 MHz ref and fb, ist = 3 (nominal).
* Charge Q = C1 * (v(vc1) at 56 ns - v(vc1) at 9 ns).
*   xl0, xl1, xl2: normal reading, fb lagging ref by 0, 100, 500 ps.  Least-squares slope -> Ip2.
*   xs1, xs2: st_cal with ONE calp pulse of 1 ns and of 2 ns.  Q0 = the charge a calp pulse of
*       zero width would give (the switching charge plus the gates' width change).
*   Fit Q = Ip2 * (t + DL1) + Q0:  DL1 = (intercept of the lag line - Q0) / Ip2.
*   xz: st_zero with fb lagging by 300 ps (fb must be ignored).          Zero reading.
*   xc: st_cal with calp every 16 ns, 1 ns wide; st_arm held for 2 more cycles.
*       delivered / expected = Q(xc) / Q(xs1); 1 means exactly one pulse reached CP2 (DR8).
*   xq: self-test off (st_arm low), ref and fb running: quiescent current from vdd and vst.
* Timeline: ref rises at 2, 18, 34, 50 ns and falls at 10, 26, 42 ns; st_arm rises at 10.5 ns
* (after a falling ref edge) and falls at 44 ns. The reading is the ref edge at 18 ns.
* Step budget: 60 ns at <= 5 ps: >= 12 k steps.
.include header.spice
.include cells.spice

.param c1=80p lagz=300p
vsup vdd 0 dc {vdd}
vvst vst 0 dc 0.95
vgnd vss 0 dc 0

* ideal reference and feedback, vdd swing, 50 ps edges
vref ref   0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb0 fb0   0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb1 fb1   0 pulse(0 {vdd} 2.1n 50p 50p 7.95n 16n)
vfb2 fb2   0 pulse(0 {vdd} 2.5n 50p 50p 7.95n 16n)
vfbz fbz   0 pulse(0 {vdd} {2n+lagz} 50p 50p 7.95n 16n)
* controls from the logic (vdd swing)
varm arm   0 pwl(0 0 10.5n 0 10.55n {vdd} 44n {vdd} 44.05n 0)
vhi  hi    0 dc {vdd}
vlo  lo    0 dc 0
* calp: one pulse 1 ns / 2 ns at the reading's ref edge (+0.3 ns), or one every 16 ns
vcp1 cp1   0 pwl(0 0 18.3n 0 18.35n {vdd} 19.3n {vdd} 19.35n 0)
vcp2 cp2   0 pwl(0 0 18.3n 0 18.35n {vdd} 20.3n {vdd} 20.35n 0)
vcpp cpp   0 pulse(0 {vdd} 2.3n 50p 50p 0.95n 16n)
* bias: 10 uA sourced into each copy's ib_st
ib0 vdd ib_l0 dc 10u
ib1 vdd ib_l1 dc 10u
ib2 vdd ib_l2 dc 10u
ib3 vdd ib_s1 dc 10u
ib4 vdd ib_s2 dc 10u
ib5 vdd ib_z  dc 10u
ib6 vdd ib_c  dc 10u
ib7 vdd ib_q  dc 10u

*   ref fb  calp st_arm st_cal st_zero ist0 ist1 ist2 ib_st vst vc1 vdd vss
xl0 ref fb0 lo  arm  lo  lo  hi hi lo ib_l0 vst vc_l0 vdd vss pfdcp_st
xl1 ref fb1 lo  arm  lo  lo  hi hi lo ib_l1 vst vc_l1 vdd vss pfdcp_st
xl2 ref fb2 lo  arm  lo  lo  hi hi lo ib_l2 vst vc_l2 vdd vss pfdcp_st
xs1 ref fb0 cp1 arm  hi  lo  hi hi lo ib_s1 vst vc_s1 vdd vss pfdcp_st
xs2 ref fb0 cp2 arm  hi  lo  hi hi lo ib_s2 vst vc_s2 vdd vss pfdcp_st
xz  ref fbz lo  arm  lo  hi  hi hi lo ib_z  vst vc_z  vdd vss pfdcp_st
xc  ref fb0 cpp arm  hi  lo  hi hi lo ib_c  vst vc_c  vdd vss pfdcp_st
* quiescent copy on its own meters (the 10 uA of ib_st comes from the bench's source, not vddq)
vmq vdd vddq dc 0
vmsq vst vstq dc 0
xq  ref fb0 cpp lo   lo  lo  hi hi lo ib_q  vstq vc_q vddq vss pfdcp_st

* ideal C1 on each vc1
cl0 vc_l0 0 {c1}
cl1 vc_l1 0 {c1}
cl2 vc_l2 0 {c1}
cs1 vc_s1 0 {c1}
cs2 vc_s2 0 {c1}
cz  vc_z  0 {c1}
cc  vc_c  0 {c1}
cq  vc_q  0 {c1}
.ic v(vc_l0)=0.85 v(vc_l1)=0.85 v(vc_l2)=0.85 v(vc_s1)=0.85 v(vc_s2)=0.85 v(vc_z)=0.85 v(vc_c)=0.85 v(vc_q)=0.85

.option method=trap itl4=50
.tran 1p 60n 0 5p

* charge per reading, pC
.meas tran vl0a find v(vc_l0) at=9n
.meas tran vl0b find v(vc_l0) at=56n
.meas tran vl1a find v(vc_l1) at=9n
.meas tran vl1b find v(vc_l1) at=56n
.meas tran vl2a find v(vc_l2) at=9n
.meas tran vl2b find v(vc_l2) at=56n
.meas tran vs1a find v(vc_s1) at=9n
.meas tran vs1b find v(vc_s1) at=56n
.meas tran vs2a find v(vc_s2) at=9n
.meas tran vs2b find v(vc_s2) at=56n
.meas tran vza  find v(vc_z) at=9n
.meas tran vzb  find v(vc_z) at=56n
.meas tran vca  find v(vc_c) at=9n
.meas tran vcb  find v(vc_c) at=56n
.meas tran vqa  find v(vc_q) at=9n
.meas tran vqb  find v(vc_q) at=56n
.meas tran q_lag0_pc   param='80*(vl0b-vl0a)'
.meas tran q_lag100_pc param='80*(vl1b-vl1a)'
.meas tran q_lag500_pc param='80*(vl2b-vl2a)'
.meas tran q_cal1ns_pc param='80*(vs1b-vs1a)'
.meas tran q_cal2ns_pc param='80*(vs2b-vs2a)'
.meas tran q_zero_pc   param='80*(vzb-vza)'
.meas tran q_calper_pc param='80*(vcb-vca)'
.meas tran q_off_fc    param='80000*(vqb-vqa)'
* least-squares slope over lags 0, 0.1, 0.5 ns (mean lag 0.2 ns): Ip2 in mA
.meas tran qbar_pc param='(q_lag0_pc+q_lag100_pc+q_lag500_pc)/3'
.meas tran ip2_ma param='((-0.2)*(q_lag0_pc-qbar_pc)+(-0.1)*(q_lag100_pc-qbar_pc)+0.3*(q_lag500_pc-qbar_pc))/0.14'
.meas tran qlag_icpt_pc param='qbar_pc-ip2_ma*0.2'
.meas tran ip2_cal_ma param='(q_cal2ns_pc-q_cal1ns_pc)/1'
.meas tran q0_fc param='1000*(2*q_cal1ns_pc-q_cal2ns_pc)'
.meas tran dl1_ps param='1000*(qlag_icpt_pc-q0_fc/1000)/ip2_ma'
.meas tran t_zero_ps param='1000*(q_zero_pc-q0_fc/1000)/ip2_ma'
.meas tran zero_minus_lag0_ps param='1000*(q_zero_pc-q_lag0_pc)/ip2_ma'
.meas tran lagfit_resid_ps param='1000*max(max(abs(q_lag0_pc-qlag_icpt_pc),abs(q_lag100_pc-qlag_icpt_pc-0.1*ip2_ma)),abs(q_lag500_pc-qlag_icpt_pc-0.5*ip2_ma))/ip2_ma'
.meas tran cal_deliv_over_exp param='q_calper_pc/q_cal1ns_pc'
* electrical pulse at the pump switch gate (gb, 0.6 V) for lag 0, ps
.meas tran gate_w_lag0 trig v(xl0.gb) val=0.6 fall=1 targ v(xl0.gb) val=0.6 rise=1
.meas tran dl1_gate_ps param='gate_w_lag0*1e12'
* quiescent, self-test off, 20..52 ns (two ref cycles)
.meas tran ivdd_off avg i(vmq) from=20n to=52n
.meas tran ivst_off avg i(vmsq) from=20n to=52n
.meas tran idd_off_ua param='1e6*ivdd_off'
.meas tran ist_off_ua param='1e6*ivst_off'
.meas tran p_off_uw param='idd_off_ua*vdd+ist_off_ua*0.95'
* the pump while armed (copy xl0, 11..17 ns, before the pulse): steering current
.meas tran ns_hold_v find v(xl0.ns) at=17.5n
.meas tran pg_v find v(xl0.pg) at=17.5n
.end
