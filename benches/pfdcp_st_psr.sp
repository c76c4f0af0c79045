pfdcp_st_psr -- self-test reading against supply: charge-equivalent pulse width shift per mV of vdd and of vst (lag 0, ist = 3); typ
* Five copies of pfdcp_st read fb at zero lag once, each on its own supplies: nominal, vdd +-20 mV,
* vst +-10 mV (ref and fb stay ideal 1.2 V sources). The reading's shift is expressed as time at Ip2:
* dt = (Q - Q_nom) / Ip2, Ip2 taken from the nominal copy's 1 ns calp reference copy.
* Figures: dw_dvdd_ps_per_mv, dw_dvst_ps_per_mv (DR9: the differential budget is 0.0125 ps/mV at
* the PFD inputs, after vst's own rejection of vdd).
* Step budget: 50 ns at <= 5 ps: >= 10 k steps.
.include header.spice
.include cells.spice

vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0
vdp vddp 0 dc {vdd+0.02}
vdm vddm 0 dc {vdd-0.02}
vs0 vst0 0 dc 0.95
vsp vstp 0 dc 0.96
vsm vstm 0 dc 0.94
vref ref 0 pulse(0 1.2 2n 50p 50p 7.95n 16n)
vfb  fb  0 pulse(0 1.2 2n 50p 50p 7.95n 16n)
varm arm 0 pwl(0 0 10.5n 0 10.55n 1.2 30n 1.2 30.05n 0)
vcp  cp  0 pwl(0 0 18.3n 0 18.35n 1.2 19.3n 1.2 19.35n 0)
vhi hi 0 dc 1.2
vlo lo 0 dc 0
ib0 vdd  ib0 dc 10u
ib1 vddp ib1 dc 10u
ib2 vddm ib2 dc 10u
ib3 vdd  ib3 dc 10u
ib4 vdd  ib4 dc 10u
ib5 vdd  ib5 dc 10u
*  ref fb calp st_arm st_cal st_zero ist0 ist1 ist2 ib_st vst vc1 vdd vss
x0 ref fb lo arm lo lo hi hi lo ib0 vst0 vc0 vdd  vss pfdcp_st
x1 ref fb lo arm lo lo hi hi lo ib1 vst0 vc1 vddp vss pfdcp_st
x2 ref fb lo arm lo lo hi hi lo ib2 vst0 vc2 vddm vss pfdcp_st
x3 ref fb lo arm lo lo hi hi lo ib3 vstp vc3 vdd  vss pfdcp_st
x4 ref fb lo arm lo lo hi hi lo ib4 vstm vc4 vdd  vss pfdcp_st
* 1 ns calp reading on nominal supplies, for the scale
x5 ref fb cp arm hi lo hi hi lo ib5 vst0 vc5 vdd  vss pfdcp_st
c0 vc0 0 80p
c1 vc1 0 80p
c2 vc2 0 80p
c3 vc3 0 80p
c4 vc4 0 80p
c5 vc5 0 80p
.ic v(vc0)=0.6 v(vc1)=0.6 v(vc2)=0.6 v(vc3)=0.6 v(vc4)=0.6 v(vc5)=0.6
.option method=trap itl4=50
.tran 1p 50n 0 5p

.meas tran pa0 find v(vc0) at=9n
.meas tran pb0 find v(vc0) at=46n
.meas tran pa1 find v(vc1) at=9n
.meas tran pb1 find v(vc1) at=46n
.meas tran pa2 find v(vc2) at=9n
.meas tran pb2 find v(vc2) at=46n
.meas tran pa3 find v(vc3) at=9n
.meas tran pb3 find v(vc3) at=46n
.meas tran pa4 find v(vc4) at=9n
.meas tran pb4 find v(vc4) at=46n
.meas tran pa5 find v(vc5) at=9n
.meas tran pb5 find v(vc5) at=46n
.meas tran qn_pc param='80*(pb0-pa0)'
.meas tran qcal_pc param='80*(pb5-pa5)'
* Ip2 in mA from the 1 ns pulse, ignoring Q0 (a few % scale error at most)
.meas tran ip2s_ma param='qcal_pc/1.0'
.meas tran dw_dvdd_ps_per_mv param='1000*80*((pb1-pa1)-(pb2-pa2))/ip2s_ma/40'
.meas tran dw_dvst_ps_per_mv param='1000*80*((pb3-pa3)-(pb4-pa4))/ip2s_ma/20'
.end
