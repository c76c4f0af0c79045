pfdcp_st_range -- Ip2 at ist 3 with vc1 at vmid and 0.1 V either side, and at ist 7 with vc1 0.1 V above vmid; PFD2 reading error with fb leading by 100 and 200 ps
* pairs of copies armed once with one calp pulse of 1 ns and of 2 ns into an ideal 80 pF, so that
* Ip2 = Q(2 ns) - Q(1 ns) a ns and the fixed switching charge cancels; Ip2 at each ist code at vmid is the
* model bench's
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
elow low 0 vol='v(vmid)-0.1'
ehigh high 0 vol='v(vmid)+0.1'

vref ref 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfb fb 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
varm arm 0 pwl(0 0 10.5n 0 10.55n {vdd} 30n {vdd} 30.05n 0)
vhi hi 0 {vdd}
vlo lo 0 0
vcp1 cp1 0 pwl(0 0 18.3n 0 18.35n {vdd} 19.3n {vdd} 19.35n 0)
vcp2 cp2 0 pwl(0 0 18.3n 0 18.35n {vdd} 20.3n {vdd} 20.35n 0)

* each vc charged to its start until 8 ns
vload load 0 pwl(0 1 8n 1 8.05n 0)
.model charge sw vt=0.5 vh=0.1 ron=100 roff=1e15

* ist 3 at vmid
fm31 vdd ibm31 vmst 1
xm31 ref fb cp1 arm hi lo hi hi lo ibm31 vst vcm31 vdd 0 pfdcp_st
cm31 vcm31 0 80p
sm31 mid vcm31 load 0 charge
fm32 vdd ibm32 vmst 1
xm32 ref fb cp2 arm hi lo hi hi lo ibm32 vst vcm32 vdd 0 pfdcp_st
cm32 vcm32 0 80p
sm32 mid vcm32 load 0 charge
* ist 3 at vmid - 0.1 V
flo1 vdd iblo1 vmst 1
xlo1 ref fb cp1 arm hi lo hi hi lo iblo1 vst vclo1 vdd 0 pfdcp_st
clo1 vclo1 0 80p
slo1 low vclo1 load 0 charge
flo2 vdd iblo2 vmst 1
xlo2 ref fb cp2 arm hi lo hi hi lo iblo2 vst vclo2 vdd 0 pfdcp_st
clo2 vclo2 0 80p
slo2 low vclo2 load 0 charge
* ist 3 at vmid + 0.1 V
fhi1 vdd ibhi1 vmst 1
xhi1 ref fb cp1 arm hi lo hi hi lo ibhi1 vst vchi1 vdd 0 pfdcp_st
chi1 vchi1 0 80p
shi1 high vchi1 load 0 charge
fhi2 vdd ibhi2 vmst 1
xhi2 ref fb cp2 arm hi lo hi hi lo ibhi2 vst vchi2 vdd 0 pfdcp_st
chi2 vchi2 0 80p
shi2 high vchi2 load 0 charge
* ist 7 at vmid + 0.1 V
fh71 vdd ibh71 vmst 1
xh71 ref fb cp1 arm hi lo hi hi hi ibh71 vst vch71 vdd 0 pfdcp_st
ch71 vch71 0 80p
sh71 high vch71 load 0 charge
fh72 vdd ibh72 vmst 1
xh72 ref fb cp2 arm hi lo hi hi hi ibh72 vst vch72 vdd 0 pfdcp_st
ch72 vch72 0 80p
sh72 high vch72 load 0 charge

* PFD2 readings at ist 3 with fb at zero lag and leading ref by 100 and 200 ps
vfl0 fl0 0 pulse(0 {vdd} 2n 50p 50p 7.95n 16n)
vfl1 fl1 0 pulse(0 {vdd} 1.9n 50p 50p 7.95n 16n)
vfl2 fl2 0 pulse(0 {vdd} 1.8n 50p 50p 7.95n 16n)
flead0 vdd ibl0 vmst 1
xl0 ref fl0 lo arm lo lo hi hi lo ibl0 vst vcl0 vdd 0 pfdcp_st
cl0 vcl0 0 80p
sl0 mid vcl0 load 0 charge
flead1 vdd ibl1 vmst 1
xl1 ref fl1 lo arm lo lo hi hi lo ibl1 vst vcl1 vdd 0 pfdcp_st
cl1 vcl1 0 80p
sl1 mid vcl1 load 0 charge
flead2 vdd ibl2 vmst 1
xl2 ref fl2 lo arm lo lo hi hi lo ibl2 vst vcl2 vdd 0 pfdcp_st
cl2 vcl2 0 80p
sl2 mid vcl2 load 0 charge

.tran 1p 34n 0 10p

.meas tran am31 find v(vcm31) at=9n
.meas tran bm31 find v(vcm31) at=32n
.meas tran am32 find v(vcm32) at=9n
.meas tran bm32 find v(vcm32) at=32n
.meas tran ip2_ist3_ma param='80*((bm32-am32)-(bm31-am31))'
.meas tran alo1 find v(vclo1) at=9n
.meas tran blo1 find v(vclo1) at=32n
.meas tran alo2 find v(vclo2) at=9n
.meas tran blo2 find v(vclo2) at=32n
.meas tran ip2_low_ma param='80*((blo2-alo2)-(blo1-alo1))'
.meas tran ahi1 find v(vchi1) at=9n
.meas tran bhi1 find v(vchi1) at=32n
.meas tran ahi2 find v(vchi2) at=9n
.meas tran bhi2 find v(vchi2) at=32n
.meas tran ip2_high_ma param='80*((bhi2-ahi2)-(bhi1-ahi1))'
.meas tran ah71 find v(vch71) at=9n
.meas tran bh71 find v(vch71) at=32n
.meas tran ah72 find v(vch72) at=9n
.meas tran bh72 find v(vch72) at=32n
.meas tran ip2_ist7_high_ma param='80*((bh72-ah72)-(bh71-ah71))'
.meas tran al0 find v(vcl0) at=9n
.meas tran bl0 find v(vcl0) at=32n
.meas tran al1 find v(vcl1) at=9n
.meas tran bl1 find v(vcl1) at=32n
.meas tran al2 find v(vcl2) at=9n
.meas tran bl2 find v(vcl2) at=32n

* error of each lead reading, scaled by Ip2 at ist 3 and vmid
.meas tran lead100_err_ps param='1000*80*((bl1-al1)-(bl0-al0))/ip2_ist3_ma+100'
.meas tran lead200_err_ps param='1000*80*((bl2-al2)-(bl0-al0))/ip2_ist3_ma+200'
.meas tran q_lead0_pc param='80*(bl0-al0)'
.meas tran q_lead200_pc param='80*(bl2-al2)'
.end
