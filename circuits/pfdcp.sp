* pfdcp -- PFD1 and CP1 (the loop's detector and pump) and the self-test part

.subckt pfdcp_loop refb fbb pfd_en trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 n0 n1 ib_cp vctrl vdd vss

* detector flip-flops
XFU up upq_n refb vdd rstb vdd vss sg13g2_dfrbp_1   ; kit flip-flop: UP
XFD dn dnb fbb vdd rstb vdd vss sg13g2_dfrbp_1      ; kit flip-flop: DN

* reset
XEN en_n pfd_en vdd vss sg13g2_inv_1             ; minimum kit inverter: static pfd_en
XRN rsta up dn en_n vdd vss sg13g2_a21oi_1       ; kit aoi: both pumps on, or pfd_en low
XRD rstb rsta vdd vss sg13g2_dlygate4sd1_1       ; kit delay cell: keeps both pumps on >= 120 ps

* switch drive
* UP's window starts with UP: ref and fb reach PFD1 squared alike, and no delay is left to balance.
XUN upx_b up up vdd vss sg13g2_nand2_1           ; minimum kit nand as a buffer
XUX upx upx_b vdd vss sg13g2_inv_1               ; minimum kit inverter
* Each pair's gates come from one signal through an inverter and a pass gate of the same delay, so
* the on and off gates of a pair cross at mid-swing.
XUI upb_l upx vdd vss sg13g2_inv_1               ; minimum kit inverter: UP on-gate
XUPN upx vdd upd vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6   ; pass gate: delay of the kit inverter
XUPP upx vss upd vdd sg13_lv_pmos w=0.45u l=0.13u ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6  ; pass gate: 1.5x n
XDI dnq_b dn vdd vss sg13g2_inv_1                ; minimum kit inverter: DN off-gate
XDPN dn vdd dn_l vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-6 ps=1.28e-6   ; pass gate: delay of the kit inverter
XDPP dn vss dn_l vdd sg13_lv_pmos w=0.45u l=0.13u ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6  ; pass gate: 1.5x n

* wire load
CW5 up vss 4f
CW6 upq_n vss 2f
CW7 dn vss 4f
CW8 dnq_b vss 3f
CW8B dnb vss 2f
CW9 upb_l vss 3f
CW9B upd vss 3f
CW9C upx_b vss 2f
CW9D upx vss 3f
CW10 dn_l vss 3f
CW11 rsta vss 2f
CW16 rstb vss 4f
CW17 en_n vss 2f

* ib_cp and the ratio legs
XMN0 ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=4u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=16  ; 16 units: 10 uA in
XMA13 vbpa ib_cp vss vss sg13_lv_nmos w=1u l=4u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=13 ; N = 13 part
XMA1 na1 ib_cp vss vss sg13_lv_nmos w=1u l=4u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=1    ; n0
XMA2 na2 ib_cp vss vss sg13_lv_nmos w=1u l=4u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=2    ; n1
XSA1 vbpa n0 na1 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6      ; drain switch: mV drop
XSA2 vbpa n1 na2 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6      ; drain switch: mV drop
XMPA vbpa vbpa vdd vdd sg13_lv_pmos w=0.5u l=5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=8   ; 8 p units: vbpa near the diode's vgs, no clm error

* range legs
XMB4 vbn vbpa vdd vdd sg13_lv_pmos w=0.5u l=5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=7   ; fixed part: icp + 7
XMB1 nb1 vbpa vdd vdd sg13_lv_pmos w=0.5u l=5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1   ; icp0
XMB2 nb2 vbpa vdd vdd sg13_lv_pmos w=0.5u l=5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=2   ; icp1
XMB3 nb3 vbpa vdd vdd sg13_lv_pmos w=0.5u l=5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=4   ; icp2
XSB1 vbn icp0 nb1 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6     ; drain switch, vbn ~0.35 V
XSB2 vbn icp1 nb2 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6     ; drain switch
XSB3 vbn icp2 nb3 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6     ; drain switch

* cascode bias
XMPK vcas vbpa vdd vdd sg13_lv_pmos w=0.5u l=5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=3   ; 3.75 uA into the cascode bias
XMNK vcas vcas vss vss sg13_lv_nmos w=1u l=4u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6        ; vcas = cascode vgs + 0.15 V

* DN reference and tail
XMNR nr vbn vss vss sg13_lv_nmos w=2u l=1u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 m=15          ; 15 d units: I_B
XMNRC vbn vcas nr vss sg13_lv_nmos w=0.5u l=0.5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=15    ; cascode: sets the tail's vds
XMND nd vbn vss vss sg13_lv_nmos w=2u l=1u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 m=14          ; 14 d units: Idn
XMNDC x_dn vcas nd vss sg13_lv_nmos w=0.5u l=0.5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=14   ; cascode: small drain on the switching node

* UP reference
XMNC nc vbn vss vss sg13_lv_nmos w=2u l=1u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 m=7           ; 7 d units
XMNCC vbpc vcas nc vss sg13_lv_nmos w=0.5u l=0.5u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=7    ; same vds as the DN tail
XMPC vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=4u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=68     ; 68 u units: 136 of them carry Idn, so the trim reaches 10 % either way

* UP tail
* No cascode: at slow the window's top leaves the tail about 0.16 V.
XMPU x_up vbpc vdd vdd sg13_lv_pmos w=0.5u l=4u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=120   ; with trim 16, 136 units: UP = DN
XMPT0 x_up gt0 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1     ; trim0
XMPT1 x_up gt1 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=2     ; trim1
XMPT2 x_up gt2 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=4     ; trim2
XMPT3 x_up gt3 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=8     ; trim3
XMPT4 x_up gt4 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=16    ; trim4

* trim gates, static
XNT0 vbpc trim0 gt0 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6   ; small pass
XPT0 gt0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6    ; small pull-up
XNT1 vbpc trim1 gt1 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6   ; small pass
XPT1 gt1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6    ; small pull-up
XNT2 vbpc trim2 gt2 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6   ; small pass
XPT2 gt2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6    ; small pull-up
XNT3 vbpc trim3 gt3 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6   ; small pass
XPT3 gt3 trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6    ; small pull-up
XNT4 vbpc trim4 gt4 vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6   ; small pass
XPT4 gt4 trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6    ; small pull-up

* steering switches
XSU1 vctrl upb_l x_up vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6    ; UP on: low drop at 35 uA
XSU2 vfol upd x_up vdd sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6      ; UP off: same size
XSD1 vctrl dn_l x_dn vss sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6     ; DN on
XSD2 vfol dnq_b x_dn vss sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6     ; DN off: same size
XSU1D vctrl upd vctrl vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6    ; half-size dummy: cancels XSU1's channel charge
XSD1D vctrl dnq_b vctrl vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6  ; half-size dummy: cancels XSD1's channel charge
CW12 x_up vss 3f
CW13 x_dn vss 3f
CW14 vctrl vss 15f

* vfol follower
* Two stages, so vfol stays within 0.5 mV of vctrl at every corner. The UP tail's drain swings
* between the two and turns their difference into charge.
XMO1 no1 vfol not vss sg13_lv_nmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6      ; wide pair: follows down to ~0.35 V
XMO2 no2 vctrl not vss sg13_lv_nmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6     ; matched to XMO1
XMOP1 no1 no1 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6 m=2   ; mirror load, wide: low vsg leaves the pair its vds at slow
XMOP2 no2 no1 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6 m=2   ; matched to XMOP1
XMOT not ib_cp vss vss sg13_lv_nmos w=1u l=4u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=16     ; 10 uA tail: slews 20 mV/ns into the miller cap
XMOS vfol no2 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6 m=8   ; 8 mirror units at 20 uA, the mirror's density: no2 sits at no1, no systematic offset
XMOK vfol ib_cp vss vss sg13_lv_nmos w=1u l=4u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=32    ; 20 uA sink: gm of XMOS against the 0.25 pF load
XRZ no2 ncz vss rppd w=0.5u l=9.5u ; 5k, above 1/gm of XMOS: the miller zero moves to the left half-plane
XCC ncz vfol cap_cmim w=18u l=18u   ; 0.5 pF miller: about 45 MHz of unity gain
XCF vfol vss cap_cmim w=13u l=13u   ; 0.25 pF: holds vfol through the switches' edges
CW15 vfol vss 5f
CW20 no2 vss 3f
.ends pfdcp_loop

* input stage
* Each pin is squared first where its zero is defined, ref at vdd/2 and fb at vst/2. The zero select
* sits right behind the squarers: with st_zero high the fb path carries squared ref, so the trim nulls
* every stage after it.
.subckt pfdcp_in ref fb st_zero pfd_en refb fbb vdd vst vss

* squarers
XR1A r1 vst r1t vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gate at vst: its pull-down follows fb's squarer over the corners
XR1B r1t ref vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; wide foot: little mismatch
XR1P r1 ref vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; weak p: trips early, against the lag of a slow ref
XR2 rq r1 vdd vss sg13g2_inv_2                   ; kit inverter: two select legs
XF1N f1 fb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; as XR1B
XF1P f1 fb vst vst sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; on vst, weak p: trips early on fb's edge
XF2 fq f1 vdd vss sg13g2_inv_2                   ; same cell as XR2
CR1 r1 vss 1f ; wire load
CF1 f1 vss 1f ; wire load
CRQ rq vss 2f ; wire load
CFQ fq vss 3.2f ; balances the squarers at typ

* zero select
* st_zero acts only while PFD1 is off, because pll_ctrl raises it before it opens the loop.
XZS zsel pfd_en st_zero vdd vss sg13g2_nor2b_1  ; st_zero and not pfd_en
* every enable gate is held by a kit inverter, so the live legs of both modes match
XZB sel_b zsel vdd vss sg13g2_inv_1              ; minimum kit inverter
XZA sel sel_b vdd vss sg13g2_inv_1               ; minimum kit inverter
XZL off vdd vdd vss sg13g2_inv_1                 ; ref side's enable: as sel_b
XZH on off vdd vss sg13g2_inv_1                  ; ref side's enable: as sel
XTF fs fq sel_b sel vdd vss pfdcp_in_tsi         ; fb in, on when sel low
XTR fs rq sel sel_b vdd vss pfdcp_in_tsi         ; ref in, on when sel high
XTC rs rq on off vdd vss pfdcp_in_tsi             ; ref in, always on: twin of XTF
XTD rs fq off on vdd vss pfdcp_in_tsi             ; fb in, always off: load twin of XTR
CS sel vss 2f ; wire load
CSB sel_b vss 2f ; wire load
CON on vss 2f ; wire load
COFF off vss 2f ; wire load
CRS rs vss 3f ; wire load
CFS fs vss 3f ; wire load

* shared buffers
XSR refb rs vdd vss sg13g2_inv_2                 ; a flip-flop clock, the self-test's input and a window input
XSF fbb fs vdd vss sg13g2_inv_2                  ; same cell as XSR
CRB refb vss 5f ; wire load
CFBB fbb vss 5f ; wire load
.ends pfdcp_in

* Select leg: z = not a while en is high (en_b low). The enable devices sit next to the output, so an
* off leg passes its input's edges to z only through an off device.
.subckt pfdcp_in_tsi z a en en_b vdd vss
XN2 z en n1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; enable, next to the output
XN1 n1 a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; data: stack of two into a kit inv_2
XP2 z en_b p1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; enable, 2x n: equal edges
XP1 p1 a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; data, 2x n: equal edges
.ends pfdcp_in_tsi

* top of the block
* refb and fbb each carry one flip-flop clock of PFD1, one input inverter of pfdcp_st and one window inverter
.subckt pfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vdd vss
xin ref fb st_zero pfd_en refb fbb vdd vst vss pfdcp_in
xloop refb fbb pfd_en trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 n0 n1 ib_cp vctrl vdd vss pfdcp_loop
xst refb fbb calp st_arm st_cal ist0 ist1 ist2 ib_st vst vc1 vdd vss pfdcp_st
xwin refb fbb ph_early ph_late slip_early slip_late vdd vss pfdcp_win
.ends pfdcp

*******************************************************************************
* pfdcp_st -- the self-test part of the detector-and-pump cell (Hsu & Su Section III-A, III-C):
* DL1, the one-shot PFD2, the calp mux, the one-pulse arm gate and the single-switch pump CP2.
* Part of the pfdcp cell (this file); pfdcp instantiates it as xst; helpers are pfdcp_st_*.
*
* Timing path, on the quiet rail vst (0.95 V): refb and fbb, squared once in pfdcp_in for PFD1 and this
* part alike (st_zero's select is there, at the pins); one equal inverter on each; DL1, seven inverters
* on the fb side against one on the ref side; PFD2 as static set-reset latches, cleared only by st_arm low:
*   A  set by ref's rising edge while st_arm is high       (pulse start; st_arm may rise before ref's fall reaches the part)
*   E  set by fd low while st_arm is high                  (B may now take an fd rising edge)
*   B  set by fd rising once E is set, or by st_cal         (pulse end; no PFD2 pulse in calibration)
*   F  set by ref low once A is set                        (closes the arm gate)
* PFD2 pulse = A and not B: ONE pulse per arming, from ref rising to fd rising (fd = fb + DL1).
* Arm gate w = st_arm and not F: open from st_arm rising (after a falling ref edge) to the next falling
* ref edge. Both sources pass through it (p2n: PFD2; c1n: calp while st_cal), so exactly one pulse
* reaches CP2 per arming (DR8).
* After the latches the gates run on vdd: a 0.95 V input turns a vdd PMOS off (Vsg 0.25 V < |Vth|
* ~0.5 V) and its NMOS on, so no level shifter is needed; the 1.2 V gates are about twice as fast.
* vdd inputs (st_*, ist*, calp, refb, fbb) may drive vst gates: a high above vst only turns PMOS off.
*
* CP2: ib_st (10 uA) -> NMOS diode (2 B units, always on)
*      -> NMOS legs 22 + 6*ist0 + 12*ist1 + 24*ist2 B units, switched to the PMOS diode by st_arm
*      -> PMOS diode (6 S units) -> PMOS source MPO (30 S units): Ip2 = 5 * 5 uA * (22 + 6*ist)
*         = 0.55 + 0.15*ist mA by ratios (ist = ist0 + 2*ist1 + 4*ist2); measured at typ 0.91 mA at
*         ist 3 with vc1 at 0.85 V (pfdcp_st_tb), ~9 % under the ratio.
*   MPO drives node ns. During the pulse one PMOS switch (gate to 0 V) passes it into vc1; otherwise
*   an equal PMOS (two halves, make-before-break at both edges) passes it into a diode-connected
*   NMOS that sits where vc1 sits at mid-window, so ns is held at its pumping level, not at VDD
*   (DR7: no fixed charge dumps into vc1 at turn-on). With st_arm low the pump draws no current;
*   while armed it draws Ip2 + Ip2/5 from vdd (steered into the hold diode between pulses).
*
* Unit devices
*   NMOS mirror unit "B"  W=0.3u L=0.3u 5 uA at 0.52 V: small gate area, so the ib_st node
*                         recovers quickly from the legs' arming kick; ratio ~2 %, ist is calibrated
*   PMOS source unit "S"  W=5u L=0.2u 18..53 uA (short: headroom and small gate charge;
*                         Ip2 falls ~7 % from vc1 0.6 to 0.8 V: pfdcp_st_range)
* Diffusion: ng=1, ad=as=W*0.34u, pd=ps=2*(W+0.34u), per finger with m=.

.subckt pfdcp_st refb fbb calp st_arm st_cal ist0 ist1 ist2 ib_st vst vc1 vdd vss

*---------------------------------------------------------------- inputs (vst)
* refb and fbb come squared from pfdcp_in, where st_zero puts ref on the fb side
XNFO fo fbb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives DL1's first stage and a dummy
XPFO fo fbb vst vst sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; 2x N: equal edges
XNRO ro refb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; same as XNFO
XPRO ro refb vst vst sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; same as XPFO
C_fo fo vss 3f ; wire load
C_ro ro vss 3f ; wire load
* ra: ref again, through a DL1 stage; ro also sets latch F, so fo carries a gate equal to F's set gate
XNRA ra ro vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as a DL1 stage
XPRA ra ro vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XNDM vss fo vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; dummy of F's set gate on ro
C_ra ra vss 2f ; wire load

*---------------------------------------------------------------- DL1 (vst), fb side only
* seven small inverters, ~90 ps each at 0.95 V; the ref side's stage ra leaves six of them in a reading
* at zero lag. Less the gates after PFD2, a reading at zero phase error equals ~0.45 ns of Ip2 (the
* effective DL1, pfdcp_st_tb). A pulse shorter than ~0.2 ns at the latches does not pass the gates
* (0.95 V latch edges): the reading is within 2.5 ps for fb leading ref by 0.1 ns and 13 ps short
* at 0.2 ns (pfdcp_st_range).
XND1 d1 fo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage, small: ~90 ps
XPD1 d1 fo vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XND2 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage, small: ~90 ps
XPD2 d2 d1 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XND3 d3 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage, small: ~90 ps
XPD3 d3 d2 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XND4 d4 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage, small: ~90 ps
XPD4 d4 d3 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XND5 d5 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage, small: ~90 ps
XPD5 d5 d4 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XND6 d6 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage, small: ~90 ps
XPD6 d6 d5 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XND7 fd d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage, small: ~90 ps
XPD7 fd d6 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
C_d1 d1 vss 2f ; wire load
C_d2 d2 vss 2f ; wire load
C_d3 d3 vss 2f ; wire load
C_d4 d4 vss 2f ; wire load
C_d5 d5 vss 2f ; wire load
C_d6 d6 vss 2f ; wire load
C_fd fd vss 3f ; wire load

*---------------------------------------------------------------- PFD2 one-shot and arm latch (vst)
* A: ref rising while armed. E: fd low while armed. B: fd rising once E is set. F: ref low once A is set.
* pll_ctrl raises st_arm about 0.3 ns after ref falls at the pin, while ref's fall is still on its way through
* the input stage (0.8 ns to ra at typ), so A is set by ra's rising edge (ras, ra while rd still follows its
* low), never by ra's last high level.
XND1R rd1 ra vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage: ~90 ps
XPD1R rd1 ra vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XND2R rd2 rd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage
XPD2R rd2 rd1 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N
XND3R rd rd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; DL1 stage: rd = not ra, ~270 ps late
XPD3R rd rd2 vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N
XNS1 rsn ra nsn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; edge gate: ra next to the output
XNS2 nsn rd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stack of two
XPS1 rsn ra vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up
XPS2 rsn rd vst vst sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up
XNS3 ras rsn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives A's set gate
XPS3 ras rsn vst vst sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2x N: equal edges
C_rd rd vss 1f ; wire load
C_ras ras vss 2f ; wire load
XLA xa qa ras st_arm st_arm vst vss pfdcp_st_latch ; start of the PFD2 pulse
XLE xe qe d6  st_arm st_arm vst vss pfdcp_st_latch ; fd has been low since arming: B may now take an fd rising edge
* B is also set outright while st_cal is high, so PFD2 gives no pulse in calibration
XLB xb qb fd  qe     st_arm st_cal vst vss pfdcp_st_latchc ; end of the PFD2 pulse
XLF xf qf ro  qa     st_arm vst vss pfdcp_st_latch ; closes the arm gate at the next falling ref edge

*---------------------------------------------------------------- mux and arm gate (vdd)
* The gates after the latches run on vdd: 0.95 V gates turn their PMOS off (Vsg 0.25 V < |Vth|) and
* their NMOS on, and the 1.2 V gates are about twice as fast: a 0.25 ns calp pulse passes whole (a
* 0.1 ns one loses ~70 ps: pfdcp_st_lin).
* w: the arm gate, open while armed and latch F clear (static during any pulse)
XGW w st_arm xf vdd vss sg13g2_and2_1 ; minimum: static level, drives two gates
C_w w vss 3f ; wire load
* p2n: PFD2 pulse (A and not B) through the arm gate; the pulse's start input (qa) sits next to
* the output, its end input (xb) has the wider pull-up
XP2N1 p2n qa  n2a vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; start edge, top of a stack of 3
XP2N2 n2a xb  n2b vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; stack of 3: ~30 ps fall into ~25 fF
XP2N3 n2b w   vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; gate enable, static in the pulse
XP2P1 p2n qa  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static pull-up
XP2P2 p2n xb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; end edge; weaker than the start edge's stack,
* which offsets the pulse shortening of the gates after it (a 0.25 ns pulse passes whole)
XP2P3 p2n w   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static pull-up
C_p2n p2n vss 3f ; wire load
* c1n: calp while st_cal is high, through the arm gate; the same gate as p2n
XC1N1 c1n calp  n1a vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; start edge, top of a stack of 3
XC1N2 n1a st_cal n1b vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; static select
XC1N3 n1b w     vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; gate enable, static in the pulse
XC1P1 c1n calp  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; end edge, as XP2P2
XC1P2 c1n st_cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static pull-up
XC1P3 c1n w     vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static pull-up
C_c1n c1n vss 3f ; wire load
* ga = p2n NAND c1n: the mux's OR; drives gb's inverter and half of the hold switch (~110 fF)
XGAN1 ga  p2n nga vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of 2 into ~110 fF: end edge
XGAN2 nga c1n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack of 2
XGAP1 ga  p2n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pulse start edge into ga, ~35 ps
XGAP2 ga  c1n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; same for calp
C_ga ga vss 3f ; wire load

*---------------------------------------------------------------- switch drivers (vdd)
* ga (high during the pulse) -> gb (low: pump switch on) -> gc (high); hold switch off = ga and gc high
XNG2 gb ga vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; drives ~210 fF (pump switch + XNG3): start edge ~30 ps
XPG2 gb ga vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; 1.5x N: the end edge may be the slower
XNG3 gc gb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives ~90 fF (hold switch half)
XPG3 gc gb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 2x N: equal edges
C_gb gb vss 5f ; wire load
C_gc gc vss 5f ; wire load

*---------------------------------------------------------------- CP2 current chain
* NMOS diode on ib_st: always fed by bias (10 uA); 2 B units
XMND ib_st ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 ; 2 B units, 5 uA each
* legs of B units: base 22 (0.55 mA out), ist bits 6, 12, 24 (0.15 mA per step)
XMNB cm  ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=22 ; base: 110 uA -> 0.55 mA
XMN0 l0  ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=6 ; ist0: 30 uA -> 0.15 mA
XMN1 l1  ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=12 ; ist1: 60 uA -> 0.3 mA
XMN2 l2  ib_st vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=24 ; ist2: 120 uA -> 0.6 mA
XSN0 cm ist0 l0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; leg switch, <20 mV at 75 uA
XSN1 cm ist1 l1 vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; leg switch, <20 mV at 150 uA
XSN2 cm ist2 l2 vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; leg switch, <20 mV at 300 uA
* arm switch: the legs reach the PMOS diode only while st_arm is high (self-test off draws nothing)
XSNA pg st_arm cm vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; carries up to 320 uA
C_cm cm vss 3f ; wire load
* arming-kick cancel: the legs' drains jump ~0.45 V at arming and kick the ib_st node up ~75 mV
* through their Cgd; an equal and opposite charge from the inverted arm edge through a cmim cancels it
XNAI armn st_arm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverts st_arm, drives ~20 fF
XPAI armn st_arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x N: equal edges
XCK ib_st armn cap_cmim w=2.6u l=2.6u ; 10 fF: sized in simulation, ib_st back within 0.1 mV 1 ns after arming
C_armn armn vss 2f ; wire load
C_l0 l0 vss 2f ; wire load
C_l1 l1 vss 2f ; wire load
C_l2 l2 vss 2f ; wire load
* PMOS diode (6 S units) and its idle pull-up; MPO = 30 S units, ratio 5. The low ratio gives the
* diode 1/5 of MPO's gm: pg settles in ~0.1 ns after a kick from ns (a ratio of 15 left a 10 %
* current overshoot decaying over 1 ns), and within 2 ns of arming.
XMPD pg pg vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=6 ; 6 S units: ratio 5 to MPO
XMPU pg st_arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds MPO off when disarmed
XMPO ns pg vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=30 ; 150 um: low Vdsat at 1.6 mA
C_pg pg vss 5f ; wire load
C_ns ns vss 5f ; wire load

*---------------------------------------------------------------- CP2 switch and idle hold
* the one switch: PMOS ns -> vc1, gate to 0 V. Its own Vsg = ns sets ns = max(~0.75 V, vc1 + drop),
* which leaves MPO its Vsd at vc1 up to the lock point.
XSWP ns gb vc1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=25 ; 100 um: small drop at 1.5 mA into vc1 at the lock point
* hold: between pulses MPO's current goes through an equal PMOS into a diode that sits near vc1
* at the lock point (0.8 V at 1 mA), so ns is held near its pumping level (DR7)
* two halves in parallel, gated by ga (leads the pump gate gb) and gc (lags it): one half stays on
* until the pump switch is on and is back on before it goes off, so ns never floats up to VDD
XSWH1 ns ga nd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=12 ; 48 um: half of the XSWP replica
XSWH2 ns gc nd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=13 ; 52 um: other half
XMNH nd nd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=3 ; 12 um: ~0.8 V at 1 mA, where vc1 sits at the lock point
C_nd nd vss 3f ; wire load
C_vc1 vc1 vss 15f ; wire load (leaves the block)
.ends

* Static set-reset latch: x is pulled low when s (edge, next to x) and e (enable) are both high;
* rst_n low pulls x high. q = not x. A weak keeper holds either state for as long as needed.
.subckt pfdcp_st_latch x q s e rst_n vdd vss
XNS x  s vm  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; set, timing input next to x: fast edge
XNE vm e vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; set enable, vm already low
XPR x rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clear; only fights the weak keeper
XNQ q  x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output: drives the 3u pulse gate
XPQ q  x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2x N: equal edges
XNK x  q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper: ~1/20 of the clear device
XPK x  q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper: ~1/30 of the set stack
C_x x vss 2f ; wire load
C_q q vss 2f ; wire load
.ends

* The same latch with a second set path: x is also pulled low while s2 and e2 are both high.
.subckt pfdcp_st_latchc x q s e rst_n s2 vdd vss
XNS x  s vm  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; set, timing input next to x: fast edge
XNE vm e vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; set enable, vm already low
XN2 x  s2 vm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static set, small: little load on x
XN3 vm2 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; only while armed
XPR x rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clear; only fights the weak keeper
XNQ q  x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output: drives the 3u pulse gate
XPQ q  x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2x N: equal edges
XNK x  q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper: ~1/20 of the clear device
XPK x  q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak keeper: ~1/30 of the set stack
C_x x vss 2f ; wire load
C_q q vss 2f ; wire load
.ends

* lock windows
* Each race holds its result from its decision until a clear pulse that starts as ref's coarse tap
* falls, 1.1-2.0 ns after ref's falling edge over the corners, so every flag is static around that edge,
* where pll_ctrl retimes it. The races are armed again about 0.4 ns later, over 5 ns before ref rises.
.subckt pfdcp_win refb fbb ph_early ph_late slip_early slip_late vdd vss

* taps, one matched side each for ref and fb
XSR refb ref_short ref_long ref_coarse ref_coarse_b ref_later vdd vss pfdcp_win_side
XSF fbb fb_short fb_long fb_coarse fb_coarse_b fb_later vdd vss pfdcp_win_side

* races
XRE ph_early fb_long ref_short race_n vdd vss pfdcp_win_race      ; fb + long before ref + short: early
XRL ph_late ref_long fb_short race_n vdd vss pfdcp_win_race       ; ref + long before fb + short: late
XRSE slip_early_q fb_coarse ref_short race_n vdd vss pfdcp_win_race
XRSL slip_late_q ref_coarse fb_short race_n vdd vss pfdcp_win_race
* each long tap carries a dummy of the race input it lacks, so all four fine taps see two
XDRL vss ref_long vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6  ; as the race's set gate
XDFL vss fb_long vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6   ; as the race's set gate

* slip flags
* A slip flag is passed only beside its fine flag. fb's coarse tap stays high about 1 ns after its fine
* taps fall, so a fb pulse that ends just before the races are armed would set slip_early alone.
XGE slip_early slip_early_q ph_early vdd vss sg13g2_and2_1   ; kit and
XGL slip_late slip_late_q ph_late vdd vss sg13g2_and2_1      ; kit and: same load on both fine flags

* race clear
XCL race_n ref_coarse_b ref_later vdd vss sg13g2_nand2_1     ; low while ref's coarse tap is low and its later tap still high
XCLF fb_clear fb_coarse_b fb_later vdd vss sg13g2_nand2_1    ; load twin of XCL

* wire load
* ref's two fine taps carry 0.75 fF more than fb's: the window's centre moves about 3 ps late, to the
* middle of PFD1's untrimmed balance point over the corners (-0.9 / +7.9 / -0.5 ps at refb and fbb)
CW1 ref_short vss 3.75f
CW2 ref_long vss 3.75f
CW3 fb_short vss 3f
CW4 fb_long vss 3f
CW5 ref_coarse vss 3f
CW6 fb_coarse vss 3f
CW7 race_n vss 6f
.ends pfdcp_win

* One side of the windows: a short tap, a long tap 50 ps later, a coarse tap about 1 ns later, its
* inverse, and a later tap about 0.4 ns after the coarse one.
* The long tap's extra delay is an rppd-cmim delay less a gate delay, because the short branch carries
* the larger capacitor. The rc part moves about 20 % either way with the corner and the gate part about
* 50 %, so their difference moves by a few ps.
.subckt pfdcp_win_side in short long coarse coarse_b later vdd vss
XI mid in vdd vss sg13g2_inv_1                      ; minimum kit inverter: the only load on refb or fbb
* short branch
XS1 s_m mid vdd vss sg13g2_inv_1                    ; minimum kit inverter
XSC s_m vss cap_cmim w=2.45u l=2.45u                ; 9 fF: its gate delay is taken off the long branch
XS2 s_k s_m vdd vss sg13g2_inv_1                    ; minimum kit inverter
XS3 short s_k vdd vss sg13g2_inv_1                  ; same stage as XL3
* long branch
XL1 l_m mid vdd vss sg13g2_inv_1                    ; same stage as XS1
XLR l_m l_r vss rppd w=0.5u l=14u                   ; ~7.3k: with XLC, set in the window bench
XLC l_r vss cap_cmim w=1.41u l=1.41u                ; 3 fF
XL2 l_k l_r vdd vss sg13g2_inv_1                    ; same stage as XS2
XL3 long l_k vdd vss sg13g2_inv_1                   ; same stage as XS3
* coarse branch
XC1 c_m mid vdd vss sg13g2_inv_1                    ; same stage as XS1
XCR c_m c_r vss rppd w=0.5u l=33u                   ; ~17k: with XCC about 1 ns to the coarse tap
XCC c_r vss cap_cmim w=5.77u l=5.77u                ; 50 fF
XC2 coarse_b c_r vdd vss sg13g2_inv_1               ; minimum kit inverter
XC3 coarse coarse_b vdd vss sg13g2_inv_1            ; minimum kit inverter
* later tap
XDR coarse_b d_r vss rppd w=0.5u l=24u              ; ~12.5k: with XDC the clear pulse's width
XDC d_r vss cap_cmim w=5u l=5u                      ; 37 fF
XD1 later d_r vdd vss sg13g2_inv_1                  ; minimum kit inverter
CW1 mid vss 3f
CW2 s_m vss 2f
CW3 s_k vss 2f
CW4 l_m vss 2f
CW5 l_r vss 2f
CW6 l_k vss 2f
CW7 c_m vss 2f
CW8 coarse_b vss 2f
CW9 later vss 2f
.ends pfdcp_win_side

* Race of two rising edges: x_a falls if a rises while x_b is still high, and the other way round; the
* cross gates make the first edge win, and weak keepers hold the result until race_n clears it. q is
* high when a came first.
.subckt pfdcp_win_race q a b race_n vdd vss
XNA x_a a n_a1 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6        ; set, edge next to x: fast
XNAX n_a1 x_b n_a2 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6    ; cross gate: off once b has won
XNAR n_a2 race_n vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6  ; no set while cleared
XPA x_a race_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6  ; clear, fights only the keeper
XNB x_b b n_b1 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6        ; as XNA
XNBX n_b1 x_a n_b2 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6    ; as XNAX
XNBR n_b2 race_n vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6  ; as XNAR
XPB x_b race_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6  ; as XPA
* outputs and keepers
XNQA q x_a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6      ; drives a flip-flop or gate input
XPQA q x_a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6        ; 2x n: equal edges
XNQB q_b x_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6    ; as XNQA
XPQB q_b x_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6      ; as XPQA
XNKA x_a q vss vss sg13_lv_nmos w=0.15u l=0.5u ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6      ; weak keeper
XPKA x_a q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6      ; weak keeper
XNKB x_b q_b vss vss sg13_lv_nmos w=0.15u l=0.5u ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6    ; weak keeper
XPKB x_b q_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ad=5.1e-14 as=5.1e-14 pd=0.98e-6 ps=0.98e-6    ; weak keeper
* q_b carries a twin of the flip-flop's data input on q
XDQN vss q_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.43e-13 as=1.43e-13 pd=1.52e-6 ps=1.52e-6  ; as the kit flip-flop's d gate
XDQP vdd q_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.43e-13 as=1.43e-13 pd=1.52e-6 ps=1.52e-6  ; as the kit flip-flop's d gate
CW1 x_a vss 2f
CW2 x_b vss 2f
CW3 q vss 2f
CW4 q_b vss 2f
.ends pfdcp_win_race
