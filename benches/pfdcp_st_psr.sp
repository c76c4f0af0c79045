pfdcp_st_psr -- self-test reading of the whole pfdcp against supply: shift of the charge-equivalent pulse width per mV of vdd and of vst, and Ip2 per mV of vdd; fb at zero lag, ist 3, vc1 at vmid
* Written by benches/pfdcp_st_decks.py. One reading a 12 ns reference cycle: a calp pulse at the nominal
* supplies, then with pfdcp's vdd 20 mV up and down, then with its vst 10 mV up and down (the stimulus keeps
* its own supplies; the zero-lag reading at the nominal supplies is pfdcp_st_tb's).
* Each width is Q / Ip2 less the lag measured at the pins, with Ip2 from a 1 ns calp pulse on the same vdd,
* so CP2's own move with vdd is kept apart.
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
vfbs fbs 0 pwl(0.0000n 1 7.7910n 1 7.8110n 0 11.1910n 0 11.2110n 1 19.7910n 1 19.8110n 0 23.1910n 0 23.2110n 1 31.7910n 1 31.8110n 0 35.1910n 0 35.2110n 1 43.7910n 1 43.8110n 0 47.1910n 0 47.2110n 1 55.7910n 1 55.8110n 0 59.1910n 0 59.2110n 1 67.7910n 1 67.8110n 0 71.1910n 0 71.2110n 1 79.7910n 1 79.8110n 0 83.1910n 0 83.2110n 1 91.7910n 1 91.8110n 0 95.1910n 0 95.2110n 1)
bys ys0 0 v=v(vst_fb)*v(fbs)
rys ys0 ys 1k
cys ys 0 20f
xfbo ys vst_fb vst_fb 0 fb fb_out vst_fb 0 vdd div_fbout
cw_fbo fb_out 0 22f
cw_fb fb 0 10f
bhalf fb_half 0 v=v(vst_fb)/2

* controls from the logic through kit inverters; static codes as levels on switch gates
vsarm arm_b 0 pwl(0.0000n {vdd} 13.6000n {vdd} 13.6200n 0 23.8000n 0 23.8200n {vdd} 25.6000n {vdd} 25.6200n 0 35.8000n 0 35.8200n {vdd} 37.6000n {vdd} 37.6200n 0 47.8000n 0 47.8200n {vdd} 49.6000n {vdd} 49.6200n 0 59.8000n 0 59.8200n {vdd} 61.6000n {vdd} 61.6200n 0 71.8000n 0 71.8200n {vdd} 73.6000n {vdd} 73.6200n 0 83.8000n 0 83.8200n {vdd} 85.6000n {vdd} 85.6200n 0 95.8000n 0 95.8200n {vdd})
xdarm st_arm arm_b vdd 0 sg13g2_inv_1
vscal cal_b 0 pwl(0.0000n {vdd} 12.5000n {vdd} 12.6000n 0 24.5000n 0 24.6000n {vdd} 36.5000n {vdd} 36.6000n 0 48.5000n 0 48.6000n {vdd} 60.5000n {vdd} 60.6000n 0 72.5000n 0 72.6000n {vdd})
xdcal st_cal cal_b vdd 0 sg13g2_inv_1
vszero zero_b 0 pwl(0.0000n {vdd})
xdzero st_zero zero_b vdd 0 sg13g2_inv_1
vscalp calp_b 0 pwl(0.0000n {vdd} 20.3000n {vdd} 20.3200n 0 21.3000n 0 21.3200n {vdd} 44.3000n {vdd} 44.3200n 0 45.3000n 0 45.3200n {vdd} 68.3000n {vdd} 68.3200n 0 69.3000n 0 69.3200n {vdd})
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

* pfdcp's own supplies, stepped between readings
vsup vdd 0 {vdd}
vdvdd dvdd 0 pwl(0.0000n 0 24.5000n 0 24.6000n 0.02 48.5000n 0.02 48.6000n -0.02 72.5000n -0.02 72.6000n 0)
evdd vddp 0 vol='{vdd}+v(dvdd)'
vdvst dvst 0 pwl(0.0000n 0 72.5000n 0 72.6000n 0.01 84.5000n 0.01 84.6000n -0.01 96.5000n -0.01 96.6000n 0)
evst vst 0 vol='v(vstb)+v(dvst)'

* gear at reltol 1e-4: with trap, and with gear at 1e-3, the time step collapsed at a reference edge
.option itl4=50 method=gear reltol=1e-4
.tran 1p 96.6000n 0 10p

.meas tran q_nomcal_c integ i(vsst) from=13.3000n to=24.4000n
.meas tran q_vddp_c integ i(vsst) from=25.3000n to=36.4000n
.meas tran tr_vddp when v(ref)={vdd/2} rise=3
.meas tran tf_vddp when v(fb)=v(fb_half) rise=3
.meas tran lag_vddp_ps param='1e12*(tf_vddp-tr_vddp)'
.meas tran q_vddpcal_c integ i(vsst) from=37.3000n to=48.4000n
.meas tran q_vddm_c integ i(vsst) from=49.3000n to=60.4000n
.meas tran tr_vddm when v(ref)={vdd/2} rise=5
.meas tran tf_vddm when v(fb)=v(fb_half) rise=5
.meas tran lag_vddm_ps param='1e12*(tf_vddm-tr_vddm)'
.meas tran q_vddmcal_c integ i(vsst) from=61.3000n to=72.4000n
.meas tran q_vstp_c integ i(vsst) from=73.3000n to=84.4000n
.meas tran tr_vstp when v(ref)={vdd/2} rise=7
.meas tran tf_vstp when v(fb)=v(fb_half) rise=7
.meas tran lag_vstp_ps param='1e12*(tf_vstp-tr_vstp)'
.meas tran q_vstm_c integ i(vsst) from=85.3000n to=96.4000n
.meas tran tr_vstm when v(ref)={vdd/2} rise=8
.meas tran tf_vstm when v(fb)=v(fb_half) rise=8
.meas tran lag_vstm_ps param='1e12*(tf_vstm-tr_vstm)'
.meas tran q_cal_pc param='1e12*q_nomcal_c'

* Ip2 from the 1 ns pulse alone; Q0 is a few per cent of it
.meas tran ip2_ma param='q_cal_pc/1.0'
.meas tran ip2_high_ma param='1e12*q_vddpcal_c'
.meas tran ip2_low_ma param='1e12*q_vddmcal_c'
.meas tran ip2_pct_per_mv param='100*(ip2_high_ma-ip2_low_ma)/ip2_ma/40'
.meas tran w_high_ps param='1e15*q_vddp_c/ip2_high_ma-lag_vddp_ps'
.meas tran w_low_ps param='1e15*q_vddm_c/ip2_low_ma-lag_vddm_ps'
.meas tran dw_dvdd_ps_per_mv param='(w_high_ps-w_low_ps)/40'
.meas tran dw_dvst_ps_per_mv param='(1e15*(q_vstp_c-q_vstm_c)/ip2_ma-(lag_vstp_ps-lag_vstm_ps))/20'
.meas tran vdd_shift_ps_per_mv param='abs(dw_dvdd_ps_per_mv)'
.end
