pfdcp_st_lin -- CP2 charge against pulse width 0.1..2.5 ns (calp path, st_cal): Ip2, Q0 and linearity; typ
* Seven copies of pfdcp_st, each armed once with ONE calp pulse of width w into an ideal C1 = 80 pF
* starting at 0.6 V, ist = 3. Q = C1 * dV; straight-line fit Q = Ip2 * w + Q0 by least squares;
* lin_err_pct = worst |residual| over the seven points, in % of the charge of a 2.5 ns pulse;
* lin_err_025_pct the same over 0.25..2.5 ns, and the 0.1 ns pulse's shortfall in ps.
* Step budget: 50 ns at <= 5 ps: >= 10 k steps.
.include header.spice
.include cells.spice

vsup vdd 0 dc {vdd}
vvst vst 0 dc 0.95
vgnd vss 0 dc 0
vref ref 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb fb 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
varm arm 0 pwl(0 0 10.5n 0 10.55n {vdd} 30n {vdd} 30.05n 0)
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
* w = 0.1 ns
vcp0 cp0 0 pwl(0 0 18.3n 0 18.35n {vdd} 18.400000000000002n {vdd} 18.450000000000003n 0)
ib0 vdd ib0 dc 10u
x0 ref fb cp0 arm hi lo hi hi lo ib0 vst vc0 vdd vss pfdcp_st
c0 vc0 0 80p
* w = 0.25 ns
vcp1 cp1 0 pwl(0 0 18.3n 0 18.35n {vdd} 18.55n {vdd} 18.6n 0)
ib1 vdd ib1 dc 10u
x1 ref fb cp1 arm hi lo hi hi lo ib1 vst vc1 vdd vss pfdcp_st
c1 vc1 0 80p
* w = 0.5 ns
vcp2 cp2 0 pwl(0 0 18.3n 0 18.35n {vdd} 18.8n {vdd} 18.85n 0)
ib2 vdd ib2 dc 10u
x2 ref fb cp2 arm hi lo hi hi lo ib2 vst vc2 vdd vss pfdcp_st
c2 vc2 0 80p
* w = 1.0 ns
vcp3 cp3 0 pwl(0 0 18.3n 0 18.35n {vdd} 19.3n {vdd} 19.35n 0)
ib3 vdd ib3 dc 10u
x3 ref fb cp3 arm hi lo hi hi lo ib3 vst vc3 vdd vss pfdcp_st
c3 vc3 0 80p
* w = 1.5 ns
vcp4 cp4 0 pwl(0 0 18.3n 0 18.35n {vdd} 19.8n {vdd} 19.85n 0)
ib4 vdd ib4 dc 10u
x4 ref fb cp4 arm hi lo hi hi lo ib4 vst vc4 vdd vss pfdcp_st
c4 vc4 0 80p
* w = 2.0 ns
vcp5 cp5 0 pwl(0 0 18.3n 0 18.35n {vdd} 20.3n {vdd} 20.35n 0)
ib5 vdd ib5 dc 10u
x5 ref fb cp5 arm hi lo hi hi lo ib5 vst vc5 vdd vss pfdcp_st
c5 vc5 0 80p
* w = 2.5 ns
vcp6 cp6 0 pwl(0 0 18.3n 0 18.35n {vdd} 20.8n {vdd} 20.85n 0)
ib6 vdd ib6 dc 10u
x6 ref fb cp6 arm hi lo hi hi lo ib6 vst vc6 vdd vss pfdcp_st
c6 vc6 0 80p
.ic v(vc0)=0.6 v(vc1)=0.6 v(vc2)=0.6 v(vc3)=0.6 v(vc4)=0.6 v(vc5)=0.6 v(vc6)=0.6
.option method=trap itl4=50
.tran 1p 50n 0 5p

.meas tran va0 find v(vc0) at=9n
.meas tran vb0 find v(vc0) at=46n
.meas tran q0_pc param='80*(vb0-va0)'
.meas tran va1 find v(vc1) at=9n
.meas tran vb1 find v(vc1) at=46n
.meas tran q1_pc param='80*(vb1-va1)'
.meas tran va2 find v(vc2) at=9n
.meas tran vb2 find v(vc2) at=46n
.meas tran q2_pc param='80*(vb2-va2)'
.meas tran va3 find v(vc3) at=9n
.meas tran vb3 find v(vc3) at=46n
.meas tran q3_pc param='80*(vb3-va3)'
.meas tran va4 find v(vc4) at=9n
.meas tran vb4 find v(vc4) at=46n
.meas tran q4_pc param='80*(vb4-va4)'
.meas tran va5 find v(vc5) at=9n
.meas tran vb5 find v(vc5) at=46n
.meas tran q5_pc param='80*(vb5-va5)'
.meas tran va6 find v(vc6) at=9n
.meas tran vb6 find v(vc6) at=46n
.meas tran q6_pc param='80*(vb6-va6)'
.meas tran sumq param='q0_pc+q1_pc+q2_pc+q3_pc+q4_pc+q5_pc+q6_pc'
.meas tran sumwq param='0.1*q0_pc+0.25*q1_pc+0.5*q2_pc+1.0*q3_pc+1.5*q4_pc+2.0*q5_pc+2.5*q6_pc'
.meas tran ip2_lin_ma param='(7*sumwq-7.85*sumq)/(7*13.8225-61.622499999999995)'
.meas tran q0_lin_fc param='1000*(sumq-ip2_lin_ma*7.85)/7'
.meas tran r0_pct param='100*(q0_pc-ip2_lin_ma*0.1-q0_lin_fc/1000)/(ip2_lin_ma*2.5)'
.meas tran r1_pct param='100*(q1_pc-ip2_lin_ma*0.25-q0_lin_fc/1000)/(ip2_lin_ma*2.5)'
.meas tran r2_pct param='100*(q2_pc-ip2_lin_ma*0.5-q0_lin_fc/1000)/(ip2_lin_ma*2.5)'
.meas tran r3_pct param='100*(q3_pc-ip2_lin_ma*1.0-q0_lin_fc/1000)/(ip2_lin_ma*2.5)'
.meas tran r4_pct param='100*(q4_pc-ip2_lin_ma*1.5-q0_lin_fc/1000)/(ip2_lin_ma*2.5)'
.meas tran r5_pct param='100*(q5_pc-ip2_lin_ma*2.0-q0_lin_fc/1000)/(ip2_lin_ma*2.5)'
.meas tran r6_pct param='100*(q6_pc-ip2_lin_ma*2.5-q0_lin_fc/1000)/(ip2_lin_ma*2.5)'
.meas tran lin_err_pct param='max(max(max(max(max(max(abs(r0_pct),abs(r1_pct)),abs(r2_pct)),abs(r3_pct)),abs(r4_pct)),abs(r5_pct)),abs(r6_pct))'
* the same fit over 0.25..2.5 ns only, and the 0.1 ns pulse's shortfall against that line (ps at Ip2)
.meas tran sumq6 param='q1_pc+q2_pc+q3_pc+q4_pc+q5_pc+q6_pc'
.meas tran sumwq6 param='0.25*q1_pc+0.5*q2_pc+1.0*q3_pc+1.5*q4_pc+2.0*q5_pc+2.5*q6_pc'
.meas tran ip2_lin6_ma param='(6*sumwq6-7.75*sumq6)/(6*13.8125-60.0625)'
.meas tran q0_lin6_fc param='1000*(sumq6-ip2_lin6_ma*7.75)/6'
.meas tran s1_pct param='100*(q1_pc-ip2_lin6_ma*0.25-q0_lin6_fc/1000)/(ip2_lin6_ma*2.5)'
.meas tran s2_pct param='100*(q2_pc-ip2_lin6_ma*0.5-q0_lin6_fc/1000)/(ip2_lin6_ma*2.5)'
.meas tran s3_pct param='100*(q3_pc-ip2_lin6_ma*1.0-q0_lin6_fc/1000)/(ip2_lin6_ma*2.5)'
.meas tran s4_pct param='100*(q4_pc-ip2_lin6_ma*1.5-q0_lin6_fc/1000)/(ip2_lin6_ma*2.5)'
.meas tran s5_pct param='100*(q5_pc-ip2_lin6_ma*2.0-q0_lin6_fc/1000)/(ip2_lin6_ma*2.5)'
.meas tran s6_pct param='100*(q6_pc-ip2_lin6_ma*2.5-q0_lin6_fc/1000)/(ip2_lin6_ma*2.5)'
.meas tran lin_err_025_pct param='max(max(max(max(max(abs(s1_pct),abs(s2_pct)),abs(s3_pct)),abs(s4_pct)),abs(s5_pct)),abs(s6_pct))'
.meas tran short_0p1_deficit_ps param='1000*(ip2_lin6_ma*0.1+q0_lin6_fc/1000-q0_pc)/ip2_lin6_ma'
.end
