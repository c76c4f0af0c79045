pfdcp_st_tb -- self-test pump: charge per armed reading at fb lag 0, 100 and 500 ps, Ip2, DL1, Q0, zero reading, one calp pulse per arming, quiescent current; ist 3, vc1 at vmid
* eight copies in one 40 ns run, each into an ideal 80 pF charged to vmid until 8 ns; st_arm is high from
* 10.5 to 36.5 ns, the reading is the ref edge at 18 ns, and each copy's charge is C1 times vc's move from 9 to 38 ns
*   xl0, xl1, xl2  normal reading, fb 0, 100, 500 ps behind ref: the slope of Q against lag is Ip2
*   xs1, xs2       st_cal with one calp pulse of 1 and 2 ns: Q0, the charge of a zero-width pulse
*   fit Q = Ip2 (t + DL1) + Q0, so DL1 = (intercept of the lag line - Q0) / Ip2
*   xz             st_zero with fb 300 ps late, which must be ignored
*   xc             st_cal with calp every 16 ns: delivered over one pulse is 1 when one pulse reaches CP2 (DR8)
*   xq             self-test off, ref and fb running: quiescent current from vdd and vst
.include ../circuits/pfdcp.sp
.param c1=80p lagz=300p
vsup vdd 0 {vdd}

* bias at the corner: vst, vmid and ib_st, each copy's ib_st mirrored from it
ven en 0 {vdd}
xb en ib_cp bst ib_reg vmid vmid_hi vstb vdd 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
vmst bst ib_st_d 0
xlst ib_st_d ib_st_d 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
evst vst 0 vstb 0 1
emid mid 0 vmid 0 1

* ideal reference and feedback, vdd swing, 50 ps edges
vref ref   0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb0 fb0   0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb1 fb1   0 pulse(0 {vdd} 2.1n 50p 50p 7.95n 16n)
vfb2 fb2   0 pulse(0 {vdd} 2.5n 50p 50p 7.95n 16n)
vfbz fbz   0 pulse(0 {vdd} {2n+lagz} 50p 50p 7.95n 16n)
* controls from the logic (vdd swing)
varm arm   0 pwl(0 0 10.5n 0 10.55n {vdd} 36.5n {vdd} 36.55n 0)
vhi  hi    0 dc {vdd}
vlo  lo    0 dc 0
* calp: one pulse 1 ns / 2 ns at the reading's ref edge (+0.3 ns), or one every 16 ns
vcp1 cp1   0 pwl(0 0 18.3n 0 18.35n {vdd} 19.3n {vdd} 19.35n 0)
vcp2 cp2   0 pwl(0 0 18.3n 0 18.35n {vdd} 20.3n {vdd} 20.35n 0)
vcpp cpp   0 pulse(0 {vdd} 2.3n 50p 50p 0.95n 16n)
* each copy's ib_st
fib_l0 vdd ib_l0 vmst 1
fib_l1 vdd ib_l1 vmst 1
fib_l2 vdd ib_l2 vmst 1
fib_s1 vdd ib_s1 vmst 1
fib_s2 vdd ib_s2 vmst 1
fib_z vdd ib_z vmst 1
fib_c vdd ib_c vmst 1
fib_q vdd ib_q vmst 1

*   ref fb  calp st_arm st_cal st_zero ist0 ist1 ist2 ib_st vst vc1 vdd vss
xl0 ref fb0 lo  arm  lo  lo  hi hi lo ib_l0 vst vc_l0 vdd 0 pfdcp_st
xl1 ref fb1 lo  arm  lo  lo  hi hi lo ib_l1 vst vc_l1 vdd 0 pfdcp_st
xl2 ref fb2 lo  arm  lo  lo  hi hi lo ib_l2 vst vc_l2 vdd 0 pfdcp_st
xs1 ref fb0 cp1 arm  hi  lo  hi hi lo ib_s1 vst vc_s1 vdd 0 pfdcp_st
xs2 ref fb0 cp2 arm  hi  lo  hi hi lo ib_s2 vst vc_s2 vdd 0 pfdcp_st
xz  ref fbz lo  arm  lo  hi  hi hi lo ib_z  vst vc_z  vdd 0 pfdcp_st
xc  ref fb0 cpp arm  hi  lo  hi hi lo ib_c  vst vc_c  vdd 0 pfdcp_st
* quiescent copy on its own meters; its ib_st comes from the mirror, not from vddq
vmq vdd vddq dc 0
vmsq vst vstq dc 0
xq  ref fb0 cpp lo   lo  lo  hi hi lo ib_q  vstq vc_q vddq 0 pfdcp_st

* ideal C1 on each vc1
cl0 vc_l0 0 {c1}
cl1 vc_l1 0 {c1}
cl2 vc_l2 0 {c1}
cs1 vc_s1 0 {c1}
cs2 vc_s2 0 {c1}
cz  vc_z  0 {c1}
cc  vc_c  0 {c1}
cq  vc_q  0 {c1}

* each vc charged to vmid until 8 ns
vload load 0 pwl(0 1 8n 1 8.05n 0)
.model charge sw vt=0.5 vh=0.1 ron=100 roff=1e15
s_l0 mid vc_l0 load 0 charge
s_l1 mid vc_l1 load 0 charge
s_l2 mid vc_l2 load 0 charge
s_s1 mid vc_s1 load 0 charge
s_s2 mid vc_s2 load 0 charge
s_z mid vc_z load 0 charge
s_c mid vc_c load 0 charge
s_q mid vc_q load 0 charge

.option itl4=50
.tran 1p 40n 0 10p

* charge per reading, pC
.meas tran vl0a find v(vc_l0) at=9n
.meas tran vl0b find v(vc_l0) at=38n
.meas tran vl1a find v(vc_l1) at=9n
.meas tran vl1b find v(vc_l1) at=38n
.meas tran vl2a find v(vc_l2) at=9n
.meas tran vl2b find v(vc_l2) at=38n
.meas tran vs1a find v(vc_s1) at=9n
.meas tran vs1b find v(vc_s1) at=38n
.meas tran vs2a find v(vc_s2) at=9n
.meas tran vs2b find v(vc_s2) at=38n
.meas tran vza  find v(vc_z) at=9n
.meas tran vzb  find v(vc_z) at=38n
.meas tran vca  find v(vc_c) at=9n
.meas tran vcb  find v(vc_c) at=38n
.meas tran vqa  find v(vc_q) at=9n
.meas tran vqb  find v(vc_q) at=38n
.meas tran q_lag0_pc   param='80*(vl0b-vl0a)'
.meas tran q_lag100_pc param='80*(vl1b-vl1a)'
.meas tran q_lag500_pc param='80*(vl2b-vl2a)'
.meas tran q_cal1ns_pc param='80*(vs1b-vs1a)'
.meas tran q_cal2ns_pc param='80*(vs2b-vs2a)'
.meas tran q_zero_pc   param='80*(vzb-vza)'
.meas tran q_calper_pc param='80*(vcb-vca)'
.meas tran q_off_fc    param='80000*(vqb-vqa)'
* least-squares slope over lags 0, 0.1 and 0.5 ns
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
* electrical pulse at the pump switch gate for lag 0
.meas tran gate_w_lag0 trig v(xl0.gb) val={vdd/2} fall=1 targ v(xl0.gb) val={vdd/2} rise=1
.meas tran dl1_gate_ps param='gate_w_lag0*1e12'
* quiescent, self-test off, two ref cycles
.meas tran ivdd_off avg i(vmq) from=4n to=36n
.meas tran ivst_off avg i(vmsq) from=4n to=36n
.meas tran idd_off_ua param='1e6*ivdd_off'
.meas tran ist_off_ua param='1e6*ivst_off'
.meas tran vst_v find v(vst) at=20n
.meas tran p_off_uw param='idd_off_ua*vdd+ist_off_ua*vst_v'
* the pump while armed, before the pulse
.meas tran ns_hold_v find v(xl0.ns) at=17.5n
.meas tran pg_v find v(xl0.pg) at=17.5n
.end
