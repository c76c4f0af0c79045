pfdcp_st_psr -- self-test reading against supply: shift of the charge-equivalent pulse width per mV of vdd and of vst, and Ip2 per mV of vdd; fb at zero lag, ist 3, vc1 at vmid
* five copies read fb at zero lag once on their own supplies (nominal, vdd +-20 mV, vst +-10 mV); each width
* is Q / Ip2, with Ip2 from a 1 ns calp pulse on the same vdd, so CP2's own move with vdd is kept apart
.include ../circuits/pfdcp.sp
vsup vdd 0 {vdd}
vdp vddp 0 {vdd+0.02}
vdm vddm 0 {vdd-0.02}

* bias at the corner: vst, vmid and ib_st, each copy's ib_st mirrored from it
ven en 0 {vdd}
xb en ib_cp bst ib_reg vmid vmid_hi vstb vdd 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
vmst bst ib_st_d 0
xlst ib_st_d ib_st_d 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
evst vst 0 vstb 0 1
evsp vstp 0 vol='v(vstb)+0.01'
evsm vstm 0 vol='v(vstb)-0.01'
emid mid 0 vmid 0 1

vref ref 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb fb 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
varm arm 0 pwl(0 0 10.5n 0 10.55n {vdd} 30n {vdd} 30.05n 0)
vcp cp 0 pwl(0 0 18.3n 0 18.35n {vdd} 19.3n {vdd} 19.35n 0)
vhi hi 0 {vdd}
vlo lo 0 0

* each vc charged to vmid until 8 ns
vload load 0 pwl(0 1 8n 1 8.05n 0)
.model charge sw vt=0.5 vh=0.1 ron=100 roff=1e15

f0 vdd ib0 vmst 1
f1 vddp ib1 vmst 1
f2 vddm ib2 vmst 1
f3 vdd ib3 vmst 1
f4 vdd ib4 vmst 1
f5 vdd ib5 vmst 1
f6 vddp ib6 vmst 1
f7 vddm ib7 vmst 1
x0 ref fb lo arm lo lo hi hi lo ib0 vst vc0 vdd 0 pfdcp_st
x1 ref fb lo arm lo lo hi hi lo ib1 vst vc1 vddp 0 pfdcp_st
x2 ref fb lo arm lo lo hi hi lo ib2 vst vc2 vddm 0 pfdcp_st
x3 ref fb lo arm lo lo hi hi lo ib3 vstp vc3 vdd 0 pfdcp_st
x4 ref fb lo arm lo lo hi hi lo ib4 vstm vc4 vdd 0 pfdcp_st
x5 ref fb cp arm hi lo hi hi lo ib5 vst vc5 vdd 0 pfdcp_st
x6 ref fb cp arm hi lo hi hi lo ib6 vst vc6 vddp 0 pfdcp_st
x7 ref fb cp arm hi lo hi hi lo ib7 vst vc7 vddm 0 pfdcp_st
c0 vc0 0 80p
c1 vc1 0 80p
c2 vc2 0 80p
c3 vc3 0 80p
c4 vc4 0 80p
c5 vc5 0 80p
c6 vc6 0 80p
c7 vc7 0 80p
s0 mid vc0 load 0 charge
s1 mid vc1 load 0 charge
s2 mid vc2 load 0 charge
s3 mid vc3 load 0 charge
s4 mid vc4 load 0 charge
s5 mid vc5 load 0 charge
s6 mid vc6 load 0 charge
s7 mid vc7 load 0 charge

.tran 1p 34n 0 10p

.meas tran pa0 find v(vc0) at=9n
.meas tran pb0 find v(vc0) at=32n
.meas tran pa1 find v(vc1) at=9n
.meas tran pb1 find v(vc1) at=32n
.meas tran pa2 find v(vc2) at=9n
.meas tran pb2 find v(vc2) at=32n
.meas tran pa3 find v(vc3) at=9n
.meas tran pb3 find v(vc3) at=32n
.meas tran pa4 find v(vc4) at=9n
.meas tran pb4 find v(vc4) at=32n
.meas tran pa5 find v(vc5) at=9n
.meas tran pb5 find v(vc5) at=32n
.meas tran pa6 find v(vc6) at=9n
.meas tran pb6 find v(vc6) at=32n
.meas tran pa7 find v(vc7) at=9n
.meas tran pb7 find v(vc7) at=32n
.meas tran q_nom_pc param='80*(pb0-pa0)'
.meas tran q_cal_pc param='80*(pb5-pa5)'

* Ip2 from the 1 ns pulse alone; Q0 is a few per cent of it
.meas tran ip2_ma param='q_cal_pc/1.0'
.meas tran ip2_high_ma param='80*(pb6-pa6)'
.meas tran ip2_low_ma param='80*(pb7-pa7)'
.meas tran ip2_pct_per_mv param='100*(ip2_high_ma-ip2_low_ma)/ip2_ma/40'
.meas tran dw_dvdd_ps_per_mv param='1000*80*((pb1-pa1)/ip2_high_ma-(pb2-pa2)/ip2_low_ma)/40'
.meas tran dw_dvst_ps_per_mv param='1000*80*((pb3-pa3)-(pb4-pa4))/ip2_ma/20'
.meas tran vdd_shift_ps_per_mv param='abs(dw_dvdd_ps_per_mv)'
.end
