pfdcp_st_range -- Ip2 against the ist code (0, 7) and vc1 (0.3, 0.8 V; 0.75 V at ist 7); PFD2 reading with fb leading 100/200 ps; typ
* Pairs of pfdcp_st copies armed once with ONE calp pulse of 1 ns and of 2 ns into an ideal 80 pF;
* Ip2 = Q(2 ns) - Q(1 ns) per ns, so the fixed switching charge cancels. ist = 3 at 0.6 V is in pfdcp_st_lin.
* Step budget: 40 ns at <= 5 ps: >= 8 k steps.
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
vcp1 cp1 0 pwl(0 0 18.3n 0 18.35n {vdd} 19.3n {vdd} 19.35n 0)
vcp2 cp2 0 pwl(0 0 18.3n 0 18.35n {vdd} 20.3n {vdd} 20.35n 0)
* m3: ist = 3, vc1 from 0.6 V
ibm31 vdd ibm31 dc 10u
xm31 ref fb cp1 arm hi lo hi hi lo ibm31 vst vcm31 vdd vss pfdcp_st
cm31 vcm31 0 80p
ibm32 vdd ibm32 dc 10u
xm32 ref fb cp2 arm hi lo hi hi lo ibm32 vst vcm32 vdd vss pfdcp_st
cm32 vcm32 0 80p
* i0: ist = 0, vc1 from 0.6 V
ibi01 vdd ibi01 dc 10u
xi01 ref fb cp1 arm hi lo lo lo lo ibi01 vst vci01 vdd vss pfdcp_st
ci01 vci01 0 80p
ibi02 vdd ibi02 dc 10u
xi02 ref fb cp2 arm hi lo lo lo lo ibi02 vst vci02 vdd vss pfdcp_st
ci02 vci02 0 80p
* i7: ist = 7, vc1 from 0.6 V
ibi71 vdd ibi71 dc 10u
xi71 ref fb cp1 arm hi lo hi hi hi ibi71 vst vci71 vdd vss pfdcp_st
ci71 vci71 0 80p
ibi72 vdd ibi72 dc 10u
xi72 ref fb cp2 arm hi lo hi hi hi ibi72 vst vci72 vdd vss pfdcp_st
ci72 vci72 0 80p
* lo: ist = 3, vc1 from 0.3 V
iblo1 vdd iblo1 dc 10u
xlo1 ref fb cp1 arm hi lo hi hi lo iblo1 vst vclo1 vdd vss pfdcp_st
clo1 vclo1 0 80p
iblo2 vdd iblo2 dc 10u
xlo2 ref fb cp2 arm hi lo hi hi lo iblo2 vst vclo2 vdd vss pfdcp_st
clo2 vclo2 0 80p
* hi: ist = 3, vc1 from 0.8 V
ibhi1 vdd ibhi1 dc 10u
xhi1 ref fb cp1 arm hi lo hi hi lo ibhi1 vst vchi1 vdd vss pfdcp_st
chi1 vchi1 0 80p
ibhi2 vdd ibhi2 dc 10u
xhi2 ref fb cp2 arm hi lo hi hi lo ibhi2 vst vchi2 vdd vss pfdcp_st
chi2 vchi2 0 80p
* h7: ist = 7, vc1 from 0.75 V
ibh71 vdd ibh71 dc 10u
xh71 ref fb cp1 arm hi lo hi hi hi ibh71 vst vch71 vdd vss pfdcp_st
ch71 vch71 0 80p
ibh72 vdd ibh72 dc 10u
xh72 ref fb cp2 arm hi lo hi hi hi ibh72 vst vch72 vdd vss pfdcp_st
ch72 vch72 0 80p
.ic v(vcm31)=0.6 v(vcm32)=0.6 v(vci01)=0.6 v(vci02)=0.6 v(vci71)=0.6 v(vci72)=0.6 v(vclo1)=0.3 v(vclo2)=0.3 v(vchi1)=0.8 v(vchi2)=0.8 v(vch71)=0.75 v(vch72)=0.75
* PFD2 readings (ist = 3, vc1 from 0.6 V) with fb at 0 and leading ref by 100 and 200 ps, and one
* 1 ns calp reading for the scale: reading error = (Q(lead) - Q(0)) / Ip2 + lead, in ps
vfl0 fl0 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfl1 fl1 0 pulse(0 {vdd} 1.9n 50p 50p 7.95n 16n)
vfl2 fl2 0 pulse(0 {vdd} 1.8n 50p 50p 7.95n 16n)
ibl0 vdd ibl0 dc 10u
ibl1 vdd ibl1 dc 10u
ibl2 vdd ibl2 dc 10u
xl0 ref fl0 lo arm lo lo hi hi lo ibl0 vst vcl0 vdd vss pfdcp_st
xl1 ref fl1 lo arm lo lo hi hi lo ibl1 vst vcl1 vdd vss pfdcp_st
xl2 ref fl2 lo arm lo lo hi hi lo ibl2 vst vcl2 vdd vss pfdcp_st
cl0 vcl0 0 80p
cl1 vcl1 0 80p
cl2 vcl2 0 80p
.ic v(vcl0)=0.6 v(vcl1)=0.6 v(vcl2)=0.6
.option method=trap itl4=50
.tran 1p 40n 0 5p

.meas tran am31 find v(vcm31) at=9n
.meas tran bm31 find v(vcm31) at=36n
.meas tran am32 find v(vcm32) at=9n
.meas tran bm32 find v(vcm32) at=36n
.meas tran ip2_m3_ma param='80*((bm32-am32)-(bm31-am31))'
.meas tran ai01 find v(vci01) at=9n
.meas tran bi01 find v(vci01) at=36n
.meas tran ai02 find v(vci02) at=9n
.meas tran bi02 find v(vci02) at=36n
.meas tran ip2_i0_ma param='80*((bi02-ai02)-(bi01-ai01))'
.meas tran ai71 find v(vci71) at=9n
.meas tran bi71 find v(vci71) at=36n
.meas tran ai72 find v(vci72) at=9n
.meas tran bi72 find v(vci72) at=36n
.meas tran ip2_i7_ma param='80*((bi72-ai72)-(bi71-ai71))'
.meas tran alo1 find v(vclo1) at=9n
.meas tran blo1 find v(vclo1) at=36n
.meas tran alo2 find v(vclo2) at=9n
.meas tran blo2 find v(vclo2) at=36n
.meas tran ip2_lo_ma param='80*((blo2-alo2)-(blo1-alo1))'
.meas tran ahi1 find v(vchi1) at=9n
.meas tran bhi1 find v(vchi1) at=36n
.meas tran ahi2 find v(vchi2) at=9n
.meas tran bhi2 find v(vchi2) at=36n
.meas tran ip2_hi_ma param='80*((bhi2-ahi2)-(bhi1-ahi1))'
.meas tran ah71 find v(vch71) at=9n
.meas tran bh71 find v(vch71) at=36n
.meas tran ah72 find v(vch72) at=9n
.meas tran bh72 find v(vch72) at=36n
.meas tran ip2_h7_ma param='80*((bh72-ah72)-(bh71-ah71))'
.meas tran al0 find v(vcl0) at=9n
.meas tran bl0 find v(vcl0) at=36n
.meas tran al1 find v(vcl1) at=9n
.meas tran bl1 find v(vcl1) at=36n
.meas tran al2 find v(vcl2) at=9n
.meas tran bl2 find v(vcl2) at=36n
* scale: Ip2 of the ist = 3 pair at 0.6 V (m3); error of each lead reading, ps
.meas tran lead100_err_ps param='1000*80*((bl1-al1)-(bl0-al0))/ip2_m3_ma+100'
.meas tran lead200_err_ps param='1000*80*((bl2-al2)-(bl0-al0))/ip2_m3_ma+200'
.meas tran q_lead0_pc param='80*(bl0-al0)'
.meas tran q_lead200_pc param='80*(bl2-al2)'
.end
