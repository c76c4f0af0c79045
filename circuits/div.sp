* feedback divider: tspc 2/3 prescaler and three 2/3 cells, range-extended, n = 13..16

* tspc stages 2 and 3: y precharged while ck is low, qb = x sampled at ck rising
.subckt div_s23 x ck qb vp vn
XP2 y ck vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; precharges y in half a 2.5 GHz period
XN2A y x t2 vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; fast y discharge sets clk-to-q
XN2B t2 ck vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; clocked foot, as wide as its partner
XP3 qb y vp vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; main clk-to-q edge
XN3A qb ck t3 vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; modest pull-down keeps the dip short
XN3B t3 y vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, as its partner
CY y vn 2f
.ends div_s23

* prescaler stages 2 and 3: its outputs never stay high, so a strong pull-down is safe
.subckt div_s23f x ck qb vp vn
XP2 y ck vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; precharges y in half a period
XN2A y x t2 vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; fast y discharge sets clk-to-q
XN2B t2 ck vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; clocked foot, as wide as its partner
XP3 qb y vp vp sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; rises before ck falls at 2.2 GHz, slow
XN3A qb ck t3 vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a1 must fall fully while ck is high
XN3B t3 y vn vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XN3A
CY y vn 2f
.ends div_s23f

* glitch-free stages 2 and 3: the pull-down also needs /x, so qb never dips while y falls
.subckt div_s23g x ck qb vp vn
XP2 y ck vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; precharges y in half a period
XN2A y x t2 vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; rising output edge
XN2B t2 ck vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; clocked foot, as wide as its partner
XPI xb x vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; /x for the pull-down gate
XNI xb x vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; /x, local load only
XP3 qb y vp vp sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 15 fF output wire
XN3A qb ck t3 vn sg13_lv_nmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u ; fall matches rise into 30 fF: calp width = t (0.74u +57 ps, 1.2u -15 to -42 ps)
XN3B t3 y t4 vn sg13_lv_nmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u ; three-high stack, as XN3A
XN3C t4 xb vn vn sg13_lv_nmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u ; no pull-down unless d = 1
CY y vn 2f
CXB xb vn 2f
.ends div_s23g

* fb output stage: retimed node q on vst, fb buffered on vst for the detector, fb_out on vdd for the logic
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

* fb stages 2 and 3 on vst, glitch-free, with reset
.subckt div_s23gr x ck fb fb_out rst vp vn vdd
XP2 y ck vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; precharges y in half a period at 0.95 V
XN2A y x t2 vn sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pulls the 2u gate of fb's pull-up fast at 0.95 V
XN2B t2 ck vn vn sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; ck edge is fb's timing edge
XPI xb x vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; /x for the pull-down gate
XNI xb x vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; /x, local load only
XNRX x rst vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset forces fb = 0 at the next ck edge
XO y ck xb rst fb fb_out vp vn vdd div_fbout
CY y vn 2f
CXB xb vn 2f
.ends div_s23gr

.subckt div_inv a y vp vn
XP y a vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; 1.7:1 for a centred threshold
XN y a vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; local loads only
.ends div_inv

* ratio bit latch, transparent while g is high, static hold
.subckt div_lat d g gb q qb vp vn
XNT1 l g d vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; input gate, settles in one ck period
XPT1 l gb d vp sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; input gate, full swing
XP1 qb l vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; storage inverter, drives three gates
XN1 qb l vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; storage inverter
XP2 q qb vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; output inverter, drives two gates
XN2 q qb vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; output inverter
XNT2 l gb q vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; feedback gate, static hold
XPT2 l g q vp sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; feedback gate, full swing
CL l vn 2f
CQ q vn 3f
CQB qb vn 3f
.ends div_lat

* 2/3 cell: a' = /(a + b), b' = a.mc, so a is high one ck period a cycle
* and the cycle is three ck periods when mc is set at its end
.subckt div_cell ck a ab mcb vp vn
XPA1 pa1 b vp vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high pull-up, x rises in half a period
XPA2 pa2 a pa1 vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high pull-up
XPA3 xa ck pa2 vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock next to x: no charge sharing into x
XNA1 xa a vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XNA2 xa b vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XSA xa ck a vp vn div_s23
XPB1 pb1 mcb vp vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; early input away from x
XPB2 pb2 ab pb1 vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high pull-up
XPB3 xb ck pb2 vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock next to x
XNB1 xb ab vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XNB2 xb mcb vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XSB xb ck b vp vn div_s23
CXA xa vn 2f
CXB xb vn 2f
CB b vn 3f
.ends div_cell

* prescaler cell, as div_cell with wider pull-ups for a triangular ck at slow
.subckt div_pre ck a ab mcb vp vn
XPA1 pa1 b vp vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; x rises in one short ck low at 2.2 GHz, slow
XPA2 pa2 a pa1 vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; three-high pull-up
XPA3 xa ck pa2 vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clock next to x: no charge sharing into x
XNA1 xa a vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XNA2 xa b vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XSA xa ck a vp vn div_s23f
XPB1 pb1 mcb vp vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; early input away from x
XPB2 pb2 ab pb1 vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ab1 falls late in the period
XPB3 xb ck pb2 vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clock next to x
XNB1 xb ab vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XNB2 xb mcb vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XSB xb ck b vp vn div_s23f
CXA xa vn 2f
CXB xb vn 2f
CB b vn 3f
.ends div_pre

.subckt div ck n0 n1 rst fb fb_out calp cal2 vst vdd vss

* prescaler and second cell
X1 ck a1 ab1 mcb1 vdd vss div_pre
XAB1P ab1 a1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; three first stages only, so ab1 falls early
XAB1N ab1 a1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three first stages only
XAB1CP ab1c a1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; second cell's clock, kept off ab1
XAB1CN ab1c a1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; second cell's clock
X2 ab1c a2 ab2 mcb2 vdd vss div_cell
XAB2P ab2 a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; clocks the third cell
XAB2N ab2 a2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; sharp clock edges for tspc

* third cell, held by rst with a3 low
XC3A1 c3a1 rst vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; four-high pull-up, two ck periods to rise
XC3A2 c3a2 b3 c3a1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; four-high pull-up
XC3A3 c3a3 a3 c3a2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; four-high pull-up
XC3A4 xa3 ab2 c3a3 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock next to x
XC3A5 xa3 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XC3A6 xa3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XC3A7 xa3 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; synchronous hold
XC3A xa3 ab2 a3 vdd vss div_s23
XC3B1 c3b1 mcb3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; early input away from x
XC3B2 c3b2 ab3 c3b1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high pull-up
XC3B3 xb3 ab2 c3b2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock next to x
XC3B4 xb3 ab3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XC3B5 xb3 mcb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XC3B xb3 ab2 b3 vdd vss div_s23
XAB3 a3 ab3 vdd vss div_inv

* fourth cell, a divide by two, held with a4 high for 13..15
XC41 c4p a4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; toggle
XC42 c4p c0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; holds a4 high for 13..15
XC43 c4p c1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; holds a4 high for 13..15
XC44 xa4 ab3 c4p vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock next to x
XC45 xa4 a4 c45 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high, slow cell
XC46 c45 c0 c46 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high, slow cell
XC47 c46 c1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high, slow cell
XC4 xa4 ab3 a4 vdd vss div_s23

* end-of-cycle windows
XW1 mod3b a3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; nand2, settles in one ck period
XW2 mod3b a4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; nand2
XW3 mod3b a3 w3 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high stack
XW4 w3 a4 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high stack
XW5 mod3b mod3 vdd vss div_inv
XW6 mod2b a2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; nand2, a2 rises two ck periods before use
XW7 mod2b mod3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; nand2
XW8 mod2b a2 w8 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high stack
XW9 w8 mod3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high stack

* swallow controls from the ratio bits
XS1 mcb1 c0b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; nand3, not timed
XS2 mcb1 a2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; nand3
XS3 mcb1 mod3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; nand3
XS4 mcb1 c0b s4 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; p0 = /c0
XS5 s4 a2 s5 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high stack
XS6 s5 mod3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high stack
XS7 mcb2 mod3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; window off
XS8 mcb2 c0 s8 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; xnor pull-up, static
XS9 mcb2 c1b s8 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; xnor pull-up
XS10 s8 c0b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; xnor pull-up
XS11 s8 c1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; xnor pull-up
XS12 mcb2 mod3 s12 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; p1 = c0 xor c1
XS13 s12 c0 s13 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; c0./c1
XS14 s13 c1b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; c0./c1
XS15 s12 c0b s15 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; /c0.c1
XS16 s15 c1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; /c0.c1
XS17 mcb3 a4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; oai21, not timed
XS18 mcb3 c0b s18 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; oai21
XS19 s18 c1b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; oai21
XS20 mcb3 a4 s20 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; p2 = /(c0.c1)
XS21 s20 c0b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; oai21
XS22 s20 c1b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; oai21

* m1: one ck period from the edge that ends a division cycle
XM1 m1a mod2b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; early input away from x
XM2 m1c ab1 m1a vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as the prescaler: ab1 falls late in the period
XM3 xm1 ck m1c vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clock next to x
XM4 xm1 ab1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XM5 xm1 mod2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; single device pull-down
XM xm1 ck m1 vdd vss div_s23
XIM1 m1 m1b vdd vss div_inv

* m1 delayed one and two ck periods
XD11 d1a m1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two-high pull-up
XD12 xd1 ck d1a vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock next to x
XD13 xd1 m1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down
XD1 xd1 ck d1 vdd vss div_s23
XID1 d1 d1b vdd vss div_inv
XD21 d2a d1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two-high pull-up
XD22 xd2 ck d2a vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock next to x
XD23 xd2 d1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down
XD2 xd2 ck d2 vdd vss div_s23
XID2 d2 d2b vdd vss div_inv

* ratio latches, loaded two ck periods after the cells take their swallow decisions
XL0 n0 d2 d2b c0 c0b vdd vss div_lat
XL1 n1 d2 d2b c1 c1b vdd vss div_lat

* calp = a1.mod2 + cal2.m1 on vdd
XCP1 cp1 mod2b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; branch a1.mod2
XCP2 cpj ab1 cp1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; branch a1.mod2
XCP3 cp3 cal2b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; branch cal2.m1
XCP4 cpj m1b cp3 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; branch cal2.m1
XCP5 xcp ck cpj vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; clock next to x
XCP6 xcp mod2b cp6 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high pull-down
XCP7 xcp ab1 cp6 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high pull-down
XCP8 cp6 cal2b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high pull-down
XCP9 cp6 m1b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; two-high pull-down
XCP xcp ck calp vdd vss div_s23g
XIC2 cal2 cal2b vdd vss div_inv

* fb = m1 + d1 + d2 on vst, three ck periods high
XFB1 xfb ck fb1 vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; x rises in half a period at 0.95 V
XFB0 fb1 m1b vst vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; vdd-level gate, off at 1.2 V
XFB2 fb1 d1b vst vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pull-up branch d1
XFB3 fb1 d2b vst vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pull-up branch d2
XFB4 xfb m1b fb4 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high, inputs settle a period early
XFB5 fb4 d1b fb5 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high pull-down
XFB6 fb5 d2b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high pull-down
XFB xfb ck fb fb_out rst vst vss vdd div_s23gr

* wire loads
CXA3 xa3 vss 2f
CXB3 xb3 vss 2f
CXA4 xa4 vss 2f
CXM1 xm1 vss 2f
CXD1 xd1 vss 2f
CXD2 xd2 vss 2f
CXCP xcp vss 2f
CXFB xfb vss 2f
CA1 a1 vss 3f
CAB1 ab1 vss 3f
CAB1C ab1c vss 3f
CA2 a2 vss 3f
CAB2 ab2 vss 3f
CA3 a3 vss 3f
CAB3 ab3 vss 3f
CB3 b3 vss 3f
CA4 a4 vss 3f
CMOD3B mod3b vss 3f
CMOD3 mod3 vss 3f
CMOD2B mod2b vss 3f
CMCB1 mcb1 vss 3f
CMCB2 mcb2 vss 3f
CMCB3 mcb3 vss 3f
CM1 m1 vss 3f
CM1B m1b vss 3f
CD1 d1 vss 3f
CD1B d1b vss 3f
CD2 d2 vss 3f
CD2B d2b vss 3f
CCAL2B cal2b vss 3f
CCALP calp vss 15f
.ends div
