pfdcp_st_tb -- self-test part of the whole pfdcp: readings at fb lag 0, 100 and 500 ps and fb leading by 100 and 200 ps, st_zero, calp widths 0.1 to 2.5 ns, one calp pulse per arming, idle current
* Written by benches/pfdcp_st_decks.py. One reading a 12 ns reference cycle, ist 3, vc1 held at vmid.
* Each reading's charge is CP2's current into vc1 integrated over its cycle, arming and disarming included;
* the lags are measured at pfdcp's pins (ref at vdd/2, fb at vst/2), and the fits take them as measured.
* calper holds st_cal over two cycles with calp in each: one pulse reaches CP2 when the arm gate closes.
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

* bias at the corner: ib_cp and ib_st straight into pfdcp, vst and vmid through buffers
ven en 0 {vdd}
xb en ib_cp ib_st ib_reg vmid vmid_hi vstb vdd 0 bias
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
emid mid 0 vmid 0 1

* ref through kit inverters, 50 ps source edges; fb through the divider's output stage on its own vst
vrefs refs 0 pulse(0 {vdd} 7.9750n 50p 50p 3.3500n 12.0000n)
xrf1 refs_b refs vdd 0 sg13g2_inv_1
xrf2 ref refs_b vdd 0 sg13g2_inv_2
evfb vst_fb 0 vstb 0 1
vfbs fbs 0 pwl(0.0000n 1 7.7910n 1 7.8110n 0 11.1910n 0 11.2110n 1 19.7910n 1 19.8110n 0 23.1910n 0 23.2110n 1 31.8910n 1 31.9110n 0 35.2910n 0 35.3110n 1 44.2910n 1 44.3110n 0 47.6910n 0 47.7110n 1 55.6910n 1 55.7110n 0 59.0910n 0 59.1110n 1 67.5910n 1 67.6110n 0 70.9910n 0 71.0110n 1 80.0910n 1 80.1110n 0 83.4910n 0 83.5110n 1 91.7910n 1 91.8110n 0 95.1910n 0 95.2110n 1 103.7910n 1 103.8110n 0 107.1910n 0 107.2110n 1 115.7910n 1 115.8110n 0 119.1910n 0 119.2110n 1 127.7910n 1 127.8110n 0 131.1910n 0 131.2110n 1 139.7910n 1 139.8110n 0 143.1910n 0 143.2110n 1 151.7910n 1 151.8110n 0 155.1910n 0 155.2110n 1 163.7910n 1 163.8110n 0 167.1910n 0 167.2110n 1 175.7910n 1 175.8110n 0 179.1910n 0 179.2110n 1 187.7910n 1 187.8110n 0 191.1910n 0 191.2110n 1)
bys ys0 0 v=v(vst_fb)*v(fbs)
rys ys0 ys 1k
cys ys 0 20f
xfbo ys vst_fb vst_fb 0 fb fb_out vst_fb 0 vdd div_fbout
cw_fbo fb_out 0 22f
cw_fb fb 0 10f
bhalf fb_half 0 v=v(vst_fb)/2

* controls from the logic through kit inverters; static codes as levels on switch gates
vsarm arm_b 0 pwl(0.0000n {vdd} 13.6000n {vdd} 13.6200n 0 23.8000n 0 23.8200n {vdd} 25.6000n {vdd} 25.6200n 0 35.8000n 0 35.8200n {vdd} 37.6000n {vdd} 37.6200n 0 47.8000n 0 47.8200n {vdd} 49.6000n {vdd} 49.6200n 0 59.8000n 0 59.8200n {vdd} 61.6000n {vdd} 61.6200n 0 71.8000n 0 71.8200n {vdd} 73.6000n {vdd} 73.6200n 0 83.8000n 0 83.8200n {vdd} 85.6000n {vdd} 85.6200n 0 95.8000n 0 95.8200n {vdd} 97.6000n {vdd} 97.6200n 0 107.8000n 0 107.8200n {vdd} 109.6000n {vdd} 109.6200n 0 119.8000n 0 119.8200n {vdd} 121.6000n {vdd} 121.6200n 0 131.8000n 0 131.8200n {vdd} 133.6000n {vdd} 133.6200n 0 143.8000n 0 143.8200n {vdd} 145.6000n {vdd} 145.6200n 0 155.8000n 0 155.8200n {vdd} 157.6000n {vdd} 157.6200n 0 167.8000n 0 167.8200n {vdd} 169.6000n {vdd} 169.6200n 0 191.8000n 0 191.8200n {vdd})
xdarm st_arm arm_b vdd 0 sg13g2_inv_1
vscal cal_b 0 pwl(0.0000n {vdd} 84.5000n {vdd} 84.6000n 0 192.5000n 0 192.6000n {vdd})
xdcal st_cal cal_b vdd 0 sg13g2_inv_1
vszero zero_b 0 pwl(0.0000n {vdd} 72.5000n {vdd} 72.6000n 0 84.5000n 0 84.6000n {vdd})
xdzero st_zero zero_b vdd 0 sg13g2_inv_1
vscalp calp_b 0 pwl(0.0000n {vdd} 92.3000n {vdd} 92.3200n 0 92.4000n 0 92.4200n {vdd} 104.3000n {vdd} 104.3200n 0 104.5500n 0 104.5700n {vdd} 116.3000n {vdd} 116.3200n 0 116.8000n 0 116.8200n {vdd} 128.3000n {vdd} 128.3200n 0 129.3000n 0 129.3200n {vdd} 140.3000n {vdd} 140.3200n 0 141.8000n 0 141.8200n {vdd} 152.3000n {vdd} 152.3200n 0 154.3000n 0 154.3200n {vdd} 164.3000n {vdd} 164.3200n 0 166.8000n 0 166.8200n {vdd} 176.3000n {vdd} 176.3200n 0 177.3000n 0 177.3200n {vdd} 188.3000n {vdd} 188.3200n 0 189.3000n 0 189.3200n {vdd})
xdcalp calp calp_b vdd 0 sg13g2_inv_2
cw_calp calp 0 10f
ven_pfd pfd_en_b 0 {vdd}
xdpfd pfd_en pfd_en_b vdd 0 sg13g2_inv_1
vn0 n0 0 {vdd}
vn1 n1 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vi0 icp0 0 {vdd}
vi1 icp1 0 {vdd}
vi2 icp2 0 0
vs0 ist0 0 {vdd}
vs1 ist1 0 {vdd}
vs2 ist2 0 0

* the whole block; PFD1 held off, CP1 into vctrl held at vmid, vc1 held through the charge sense
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vddp 0 pfdcp
evct vctrl 0 vmid 0 1
evc1 vc1h 0 vmid 0 1
vsst vc1 vc1h 0
cw_phe ph_early 0 22f
cw_phl ph_late 0 22f
cw_sle slip_early 0 22f
cw_sll slip_late 0 22f

* pfdcp's own supplies on meters
vsup vdd 0 {vdd}
vmq vdd vddp 0
evst vstm 0 vstb 0 1
vmsq vstm vst 0

* gear at reltol 1e-4: with trap, and with gear at 1e-3, the time step collapsed at a reference edge
.option itl4=50 method=gear reltol=1e-4
.tran 1p 192.6000n 0 10p

* charge of each reading, pC
.meas tran q_lag0_c integ i(vsst) from=13.3000n to=24.4000n
.meas tran tr_lag0 when v(ref)={vdd/2} rise=2
.meas tran tf_lag0 when v(fb)=v(fb_half) rise=2
.meas tran lag_lag0_ps param='1e12*(tf_lag0-tr_lag0)'
.meas tran q_lag100_c integ i(vsst) from=25.3000n to=36.4000n
.meas tran tr_lag100 when v(ref)={vdd/2} rise=3
.meas tran tf_lag100 when v(fb)=v(fb_half) rise=3
.meas tran lag_lag100_ps param='1e12*(tf_lag100-tr_lag100)'
.meas tran q_lag500_c integ i(vsst) from=37.3000n to=48.4000n
.meas tran tr_lag500 when v(ref)={vdd/2} rise=4
.meas tran tf_lag500 when v(fb)=v(fb_half) rise=4
.meas tran lag_lag500_ps param='1e12*(tf_lag500-tr_lag500)'
.meas tran q_lead100_c integ i(vsst) from=49.3000n to=60.4000n
.meas tran tr_lead100 when v(ref)={vdd/2} rise=5
.meas tran tf_lead100 when v(fb)=v(fb_half) rise=5
.meas tran lag_lead100_ps param='1e12*(tf_lead100-tr_lead100)'
.meas tran q_lead200_c integ i(vsst) from=61.3000n to=72.4000n
.meas tran tr_lead200 when v(ref)={vdd/2} rise=6
.meas tran tf_lead200 when v(fb)=v(fb_half) rise=6
.meas tran lag_lead200_ps param='1e12*(tf_lead200-tr_lead200)'
.meas tran q_zero_c integ i(vsst) from=73.3000n to=84.4000n
.meas tran tr_zero when v(ref)={vdd/2} rise=7
.meas tran tf_zero when v(fb)=v(fb_half) rise=7
.meas tran lag_zero_ps param='1e12*(tf_zero-tr_zero)'
.meas tran q_cal100ps_c integ i(vsst) from=85.3000n to=96.4000n
.meas tran q_cal250ps_c integ i(vsst) from=97.3000n to=108.4000n
.meas tran q_cal500ps_c integ i(vsst) from=109.3000n to=120.4000n
.meas tran q_cal1ns_c integ i(vsst) from=121.3000n to=132.4000n
.meas tran q_cal1500ps_c integ i(vsst) from=133.3000n to=144.4000n
.meas tran q_cal2ns_c integ i(vsst) from=145.3000n to=156.4000n
.meas tran q_cal2500ps_c integ i(vsst) from=157.3000n to=168.4000n
.meas tran q_calper_c integ i(vsst) from=169.3000n to=192.4000n
.meas tran q_off_c integ i(vsst) from=1.3000n to=12.4000n
.meas tran q_lag0_pc param='1e12*q_lag0_c'
.meas tran q_lag100_pc param='1e12*q_lag100_c'
.meas tran q_lag500_pc param='1e12*q_lag500_c'
.meas tran q_lead100_pc param='1e12*q_lead100_c'
.meas tran q_lead200_pc param='1e12*q_lead200_c'
.meas tran q_zero_pc param='1e12*q_zero_c'
.meas tran q_cal100ps_pc param='1e12*q_cal100ps_c'
.meas tran q_cal250ps_pc param='1e12*q_cal250ps_c'
.meas tran q_cal500ps_pc param='1e12*q_cal500ps_c'
.meas tran q_cal1ns_pc param='1e12*q_cal1ns_c'
.meas tran q_cal1500ps_pc param='1e12*q_cal1500ps_c'
.meas tran q_cal2ns_pc param='1e12*q_cal2ns_c'
.meas tran q_cal2500ps_pc param='1e12*q_cal2500ps_c'
.meas tran q_calper_pc param='1e12*q_calper_c'
.meas tran q_off_fc param='1e15*q_off_c'

* Ip2 as the slope of charge against the measured lag, least squares over lags 0, 100 and 500 ps
.meas tran xbar_ns param='(lag_lag0_ps+lag_lag100_ps+lag_lag500_ps)/3000'
.meas tran qbar_pc param='(q_lag0_pc+q_lag100_pc+q_lag500_pc)/3'
.meas tran sxx param='(lag_lag0_ps/1000-xbar_ns)^2+(lag_lag100_ps/1000-xbar_ns)^2+(lag_lag500_ps/1000-xbar_ns)^2'
.meas tran sxq param='(lag_lag0_ps/1000-xbar_ns)*(q_lag0_pc-qbar_pc)+(lag_lag100_ps/1000-xbar_ns)*(q_lag100_pc-qbar_pc)+(lag_lag500_ps/1000-xbar_ns)*(q_lag500_pc-qbar_pc)'
.meas tran ip2_ma param='sxq/sxx'
.meas tran qlag_icpt_pc param='qbar_pc-ip2_ma*xbar_ns'
.meas tran ip2_cal_ma param='(q_cal2ns_pc-q_cal1ns_pc)/1'
.meas tran q0_fc param='1000*(2*q_cal1ns_pc-q_cal2ns_pc)'
.meas tran dl1_ps param='1000*(qlag_icpt_pc-q0_fc/1000)/ip2_ma'
.meas tran t_zero_ps param='1000*(q_zero_pc-q0_fc/1000)/ip2_ma'
.meas tran zero_minus_lag0_ps param='1000*(q_zero_pc-qlag_icpt_pc)/ip2_ma'
.meas tran lagfit_resid_ps param='1000*max(max(abs(q_lag0_pc-qlag_icpt_pc-ip2_ma*lag_lag0_ps/1000),abs(q_lag100_pc-qlag_icpt_pc-ip2_ma*lag_lag100_ps/1000)),abs(q_lag500_pc-qlag_icpt_pc-ip2_ma*lag_lag500_ps/1000))/ip2_ma'
.meas tran cal_deliv_over_exp param='q_calper_pc/q_cal1ns_pc'

* reading error with fb leading, against the lag-0 reading and the measured lags
.meas tran lead100_err_ps param='1000*(q_lead100_pc-q_lag0_pc)/ip2_cal_ma-(lag_lead100_ps-lag_lag0_ps)'
.meas tran lead200_err_ps param='1000*(q_lead200_pc-q_lag0_pc)/ip2_cal_ma-(lag_lead200_ps-lag_lag0_ps)'

* calp width: straight line Q = Ip2 w + Q0 over all seven widths, and over 0.25 to 2.5 ns
.meas tran sumq param='q_cal100ps_pc+q_cal250ps_pc+q_cal500ps_pc+q_cal1ns_pc+q_cal1500ps_pc+q_cal2ns_pc+q_cal2500ps_pc'
.meas tran sumwq param='0.1*q_cal100ps_pc+0.25*q_cal250ps_pc+0.5*q_cal500ps_pc+1.0*q_cal1ns_pc+1.5*q_cal1500ps_pc+2.0*q_cal2ns_pc+2.5*q_cal2500ps_pc'
.meas tran lin_ip2_ma param='(7*sumwq-7.85*sumq)/(7*13.8225-61.6225)'
.meas tran lin_q0_fc param='1000*(sumq-lin_ip2_ma*7.85)/7'
.meas tran r0_pct param='100*(q_cal100ps_pc-lin_ip2_ma*0.1-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r1_pct param='100*(q_cal250ps_pc-lin_ip2_ma*0.25-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r2_pct param='100*(q_cal500ps_pc-lin_ip2_ma*0.5-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r3_pct param='100*(q_cal1ns_pc-lin_ip2_ma*1.0-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r4_pct param='100*(q_cal1500ps_pc-lin_ip2_ma*1.5-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r5_pct param='100*(q_cal2ns_pc-lin_ip2_ma*2.0-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r6_pct param='100*(q_cal2500ps_pc-lin_ip2_ma*2.5-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran lin_err_pct param='max(max(max(max(max(max(abs(r0_pct),abs(r1_pct)),abs(r2_pct)),abs(r3_pct)),abs(r4_pct)),abs(r5_pct)),abs(r6_pct))'
.meas tran sumq6 param='sumq-q_cal100ps_pc'
.meas tran sumwq6 param='sumwq-0.1*q_cal100ps_pc'
.meas tran ip2_wide_ma param='(6*sumwq6-7.75*sumq6)/(6*13.8125-60.0625)'
.meas tran q0_wide_fc param='1000*(sumq6-ip2_wide_ma*7.75)/6'
.meas tran s1_pct param='100*(q_cal250ps_pc-ip2_wide_ma*0.25-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s2_pct param='100*(q_cal500ps_pc-ip2_wide_ma*0.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s3_pct param='100*(q_cal1ns_pc-ip2_wide_ma*1.0-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s4_pct param='100*(q_cal1500ps_pc-ip2_wide_ma*1.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s5_pct param='100*(q_cal2ns_pc-ip2_wide_ma*2.0-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s6_pct param='100*(q_cal2500ps_pc-ip2_wide_ma*2.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran lin_err_wide_pct param='max(max(max(max(max(abs(s1_pct),abs(s2_pct)),abs(s3_pct)),abs(s4_pct)),abs(s5_pct)),abs(s6_pct))'
.meas tran short_pulse_deficit_ps param='1000*(ip2_wide_ma*0.1+q0_wide_fc/1000-q_cal100ps_pc)/ip2_wide_ma'

* the whole block idle (PFD1 and the self-test off) over the lead-in cycle, ref and fb running
.meas tran ivdd_idle avg i(vmq) from=1.3000n to=12.4000n
.meas tran ivst_idle avg i(vmsq) from=1.3000n to=12.4000n
.meas tran idd_idle_ua param='1e6*ivdd_idle'
.meas tran ist_idle_ua param='1e6*ivst_idle'
.meas tran vst_v find v(vst) at=8.0000n
.meas tran p_idle_uw param='idd_idle_ua*vdd+ist_idle_ua*vst_v'
.end
