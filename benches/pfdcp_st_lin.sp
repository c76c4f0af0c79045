pfdcp_st_lin -- CP2 charge against calp width 0.1 to 2.5 ns with st_cal: Ip2, Q0 and linearity at vc1 = vmid, ist 3
* seven copies each armed once with one calp pulse into an ideal 80 pF charged to vmid; straight-line fit
* Q = Ip2 w + Q0 by least squares, worst residual in per cent of the 2.5 ns pulse's charge, over all seven
* widths and over 0.25 to 2.5 ns, and the 0.1 ns pulse's shortfall against the second line
.include ../circuits/pfdcp.sp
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

vref ref 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb fb 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
varm arm 0 pwl(0 0 10.5n 0 10.55n {vdd} 30n {vdd} 30.05n 0)
vhi hi 0 {vdd}
vlo lo 0 0

* each vc charged to vmid until 8 ns
vload load 0 pwl(0 1 8n 1 8.05n 0)
.model charge sw vt=0.5 vh=0.1 ron=100 roff=1e15

* w = 0.1 ns
vcp0 cp0 0 pwl(0 0 18.3n 0 18.35n {vdd} 18.40n {vdd} 18.45n 0)
f0 vdd ib0 vmst 1
x0 ref fb cp0 arm hi lo hi hi lo ib0 vst vc0 vdd 0 pfdcp_st
c0 vc0 0 80p
s0 mid vc0 load 0 charge
* w = 0.25 ns
vcp1 cp1 0 pwl(0 0 18.3n 0 18.35n {vdd} 18.55n {vdd} 18.60n 0)
f1 vdd ib1 vmst 1
x1 ref fb cp1 arm hi lo hi hi lo ib1 vst vc1 vdd 0 pfdcp_st
c1 vc1 0 80p
s1 mid vc1 load 0 charge
* w = 0.5 ns
vcp2 cp2 0 pwl(0 0 18.3n 0 18.35n {vdd} 18.80n {vdd} 18.85n 0)
f2 vdd ib2 vmst 1
x2 ref fb cp2 arm hi lo hi hi lo ib2 vst vc2 vdd 0 pfdcp_st
c2 vc2 0 80p
s2 mid vc2 load 0 charge
* w = 1.0 ns
vcp3 cp3 0 pwl(0 0 18.3n 0 18.35n {vdd} 19.30n {vdd} 19.35n 0)
f3 vdd ib3 vmst 1
x3 ref fb cp3 arm hi lo hi hi lo ib3 vst vc3 vdd 0 pfdcp_st
c3 vc3 0 80p
s3 mid vc3 load 0 charge
* w = 1.5 ns
vcp4 cp4 0 pwl(0 0 18.3n 0 18.35n {vdd} 19.80n {vdd} 19.85n 0)
f4 vdd ib4 vmst 1
x4 ref fb cp4 arm hi lo hi hi lo ib4 vst vc4 vdd 0 pfdcp_st
c4 vc4 0 80p
s4 mid vc4 load 0 charge
* w = 2.0 ns
vcp5 cp5 0 pwl(0 0 18.3n 0 18.35n {vdd} 20.30n {vdd} 20.35n 0)
f5 vdd ib5 vmst 1
x5 ref fb cp5 arm hi lo hi hi lo ib5 vst vc5 vdd 0 pfdcp_st
c5 vc5 0 80p
s5 mid vc5 load 0 charge
* w = 2.5 ns
vcp6 cp6 0 pwl(0 0 18.3n 0 18.35n {vdd} 20.80n {vdd} 20.85n 0)
f6 vdd ib6 vmst 1
x6 ref fb cp6 arm hi lo hi hi lo ib6 vst vc6 vdd 0 pfdcp_st
c6 vc6 0 80p
s6 mid vc6 load 0 charge

.tran 1p 34n 0 10p

* charge of each reading, pC
.meas tran va0 find v(vc0) at=9n
.meas tran vb0 find v(vc0) at=32n
.meas tran q0_pc param='80*(vb0-va0)'
.meas tran va1 find v(vc1) at=9n
.meas tran vb1 find v(vc1) at=32n
.meas tran q1_pc param='80*(vb1-va1)'
.meas tran va2 find v(vc2) at=9n
.meas tran vb2 find v(vc2) at=32n
.meas tran q2_pc param='80*(vb2-va2)'
.meas tran va3 find v(vc3) at=9n
.meas tran vb3 find v(vc3) at=32n
.meas tran q3_pc param='80*(vb3-va3)'
.meas tran va4 find v(vc4) at=9n
.meas tran vb4 find v(vc4) at=32n
.meas tran q4_pc param='80*(vb4-va4)'
.meas tran va5 find v(vc5) at=9n
.meas tran vb5 find v(vc5) at=32n
.meas tran q5_pc param='80*(vb5-va5)'
.meas tran va6 find v(vc6) at=9n
.meas tran vb6 find v(vc6) at=32n
.meas tran q6_pc param='80*(vb6-va6)'

* fit over all seven widths
.meas tran sumq param='q0_pc+q1_pc+q2_pc+q3_pc+q4_pc+q5_pc+q6_pc'
.meas tran sumwq param='0.1*q0_pc+0.25*q1_pc+0.5*q2_pc+1.0*q3_pc+1.5*q4_pc+2.0*q5_pc+2.5*q6_pc'
.meas tran ip2_ma param='(7*sumwq-7.85*sumq)/(7*13.8225-61.6225)'
.meas tran q0_fc param='1000*(sumq-ip2_ma*7.85)/7'
.meas tran r0_pct param='100*(q0_pc-ip2_ma*0.1-q0_fc/1000)/(ip2_ma*2.5)'
.meas tran r1_pct param='100*(q1_pc-ip2_ma*0.25-q0_fc/1000)/(ip2_ma*2.5)'
.meas tran r2_pct param='100*(q2_pc-ip2_ma*0.5-q0_fc/1000)/(ip2_ma*2.5)'
.meas tran r3_pct param='100*(q3_pc-ip2_ma*1.0-q0_fc/1000)/(ip2_ma*2.5)'
.meas tran r4_pct param='100*(q4_pc-ip2_ma*1.5-q0_fc/1000)/(ip2_ma*2.5)'
.meas tran r5_pct param='100*(q5_pc-ip2_ma*2.0-q0_fc/1000)/(ip2_ma*2.5)'
.meas tran r6_pct param='100*(q6_pc-ip2_ma*2.5-q0_fc/1000)/(ip2_ma*2.5)'
.meas tran lin_err_pct param='max(max(max(max(max(max(abs(r0_pct),abs(r1_pct)),abs(r2_pct)),abs(r3_pct)),abs(r4_pct)),abs(r5_pct)),abs(r6_pct))'

* fit over 0.25 to 2.5 ns, and the 0.1 ns pulse's shortfall against it
.meas tran sumq6 param='q1_pc+q2_pc+q3_pc+q4_pc+q5_pc+q6_pc'
.meas tran sumwq6 param='0.25*q1_pc+0.5*q2_pc+1.0*q3_pc+1.5*q4_pc+2.0*q5_pc+2.5*q6_pc'
.meas tran ip2_wide_ma param='(6*sumwq6-7.75*sumq6)/(6*13.8125-60.0625)'
.meas tran q0_wide_fc param='1000*(sumq6-ip2_wide_ma*7.75)/6'
.meas tran s1_pct param='100*(q1_pc-ip2_wide_ma*0.25-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s2_pct param='100*(q2_pc-ip2_wide_ma*0.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s3_pct param='100*(q3_pc-ip2_wide_ma*1.0-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s4_pct param='100*(q4_pc-ip2_wide_ma*1.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s5_pct param='100*(q5_pc-ip2_wide_ma*2.0-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s6_pct param='100*(q6_pc-ip2_wide_ma*2.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran lin_err_wide_pct param='max(max(max(max(max(abs(s1_pct),abs(s2_pct)),abs(s3_pct)),abs(s4_pct)),abs(s5_pct)),abs(s6_pct))'
.meas tran short_pulse_deficit_ps param='1000*(ip2_wide_ma*0.1+q0_wide_fc/1000-q0_pc)/ip2_wide_ma'
.end
