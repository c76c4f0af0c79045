* div -- range-extended feedback divider, N = 13 + n0 + 2*n1 (13..16), for the dingo-strobe PLL.
*
* Architecture (pulse swallow, 2/3 prescaler + mod-6 Johnson counter):
*   PA, PB   TSPC 2/3 prescaler at full ck rate: A' = NOR(A,B), B' = A.MC. MC = 1 makes the
*            current A cycle three ck periods long, otherwise two.
*   C0..C2   3-bit Johnson (twisted-ring) counter clocked by A falling (Ab rising): six prescaler
*            cycles per division, states s0..s5 = 000,100,110,111,011,001 (J0 J1 J2).
*   MC       swallow window of S = N - 12 = 1..4 consecutive states, chosen by c1 = n0, c2 = n1:
*            MC = J2.(J0 + c2) + c1.J1.(J2 + c2)  ->  {s3} {s3,s4} {s3,s4,s5} {s2..s5}.
*            N = 2*6 + S. Range extension is in the window length, not in the chain length.
*   m1       one-ck pulse from the ck edge that ends state s1 (s1 = J0./J1 while A is high): the end of
*            a division cycle. m1 opens the n latches (c1, c2): the new ratio is used from state s2 of
*            the next cycle on, s1 and s0 never swallow, so a ratio change gives only whole old or
*            whole new periods.
*   fb       vst flip-flop on ck: D = m1 + d1 + d2 (d1, d2: m1 delayed one and two ck periods), so fb
*            rises one ck period after m1 and stays high three ck periods; swing 0..vst.
*   calp     vdd flip-flop on ck: D = s1A + cal2.m1, rising with m1, one ck period wide (two with
*            cal2 = 1). Its glitch-free output stage is sized so the width is T within 1 ps at 1 GHz.
*   rst      holds the counter in s0 (synchronous, prescaler keeps running on ck) and clears fb.
*
* Flip-flops are 9-T TSPC (Yuan-Svensson) with the logic merged into the first stage. Each stores
* the polarity that makes its output node (the stage-3 node) never "stay high" in normal counting, or
* feeds that node only into NMOS/PMOS gates of first stages, where the known TSPC stage-3 dip is
* harmless. calp and fb, which leave the block, use the glitch-free stage 3 (div_s23g): its pull-down
* is gated by /X, so a node that stays high does not dip.
* Devices: sg13_lv_* at L = 0.13 um; diffusion ad=as=W*0.34u, pd=ps=2*(W+0.34u).
* Transistor count: 166 (see end of file).

* ---- TSPC stages 2 and 3: Y precharged while ck is low, evaluated (Y = /X) at ck rising; QB = /Y while
* ck is high. The first stage (in the caller) makes X = /D while ck is low, so QB = /D sampled at ck rising.
.subckt div_s23 x ck qb vp vn
* stage 2: precharge and evaluate; 0.74u NMOS so Y falls fast and the stage-3 dip stays short
XP2 y ck vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; precharge Y in half a 2.5 GHz period
XN2A y x t2 vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; fast Y discharge: sets clk-to-Q and the hold window
XN2B t2 ck vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; clocked foot, same width as the stacked partner
* stage 3: n-C2MOS output
XP3 qb y vp vp sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls QB up as soon as Y falls: main clk-to-Q edge
XN3A qb ck t3 vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; modest pull-down keeps the dip small while Y falls
XN3B t3 y vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; modest pull-down keeps the dip small while Y falls
CY y vn 2f ; wire load
.ends div_s23

* ---- glitch-free stages 2 and 3: the stage-3 pull-down also needs /X high (D = 1), so QB never
* dips while Y is still falling. Used for calp; div_s23gr below is the vst variant for fb.
.subckt div_s23g x ck qb vp vn
XP2 y ck vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; precharge Y in half a 2.5 GHz period
XN2A y x t2 vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; fast Y discharge: the rising output edge
XN2B t2 ck vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; clocked foot, same width as the stacked partner
XPI xb x vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; /X for the pull-down gate, kit-like inverter ratio
XNI xb x vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; /X for the pull-down gate
XP3 qb y vp vp sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives the 15 fF output wire: rising edge in ~30 ps
XN3A qb ck t3 vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high stack, 0.74u: the fall (one stage) matches the rise (Y, then XP3), so calp width = T (1.0u: -35 ps, 0.5u: +60 ps)
XN3B t3 y t4 vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; three-high stack, 0.74u (see XN3A)
XN3C t4 xb vn vn sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; blocks the pull-down unless D = 1: no dip
CY y vn 2f ; wire load
CXB xb vn 2f ; wire load
.ends div_s23g

* ---- fb's output stage on vst: the loop bench's phase-domain element drives the same cell from its y
.subckt div_fbout y ck xb rst fb vp vn
XP3 fb y vp vp sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fb rising edge into 15 fF at 0.95 V: 2u, alone (no series device) for a steep, low-jitter edge
XN3A fb ck t3 vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high stack for the falling edge (timing not critical)
XN3B t3 y t4 vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three-high stack
XN3C t4 xb vn vn sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; blocks the pull-down unless D = 1: no dip on fb
XNR fb rst vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; rst holds fb low while Y is high (ck stopped low); small, only static
.ends div_fbout

* ---- fb's stages 2 and 3 on vst: glitch-free, plus rst: X low (D = 1) and fb pulled low.
.subckt div_s23gr x ck qb rst vp vn
XP2 y ck vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; precharge Y in half a period at 0.95 V
XN2A y x t2 vn sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 1.5u: Y must pull XP3's 2u gate down fast at 0.95 V
XN2B t2 ck vn vn sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; clocked foot: ck's edge is fb's timing edge
XPI xb x vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; /X for the pull-down gate
XNI xb x vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; /X for the pull-down gate
XNRX x rst vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; rst forces D = 1 (fb = 0) at the next ck edge
XO y ck xb rst qb vp vn div_fbout
CY y vn 2f ; wire load
CXB xb vn 2f ; wire load
.ends div_s23gr

* ---- static inverter, kit inv_1-like ratio at smaller size (local loads only)
.subckt div_inv a y vp vn
XP y a vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; 1.7:1 P:N for a centred threshold
XN y a vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small: drives 2-4 gates and a 3 fF wire
.ends div_inv

* ---- static latch for one ratio bit: transparent while g = 1 (m1), holds with TG feedback
.subckt div_lat d g gb q vp vn
XNT1 l g d vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; input gate: settles well inside the one-ck m1 window
XPT1 l gb d vp sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; input gate, full swing
XP1 lb l vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; storage inverter
XN1 lb l vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; storage inverter
XP2 q lb vp vp sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; output inverter drives the MC gate
XN2 q lb vn vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; output inverter drives the MC gate
XNT2 l gb q vn sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; feedback gate: static hold between loads (16 ns)
XPT2 l g q vp sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; feedback gate, full swing
CL l vn 2f ; wire load
CLB lb vn 2f ; wire load
.ends div_lat

.subckt div ck n0 n1 rst fb calp cal2 vst vdd vss

* ---- PA: stores /A, D = A + B (A' = NOR(A,B)); output node a = A, clean (A never stays high)
XPA1 pa1 ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of a 3-high PMOS stack: 1.0u so X rises in half a period
XPA2 pa2 a pa1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up (/(A+B)), 3-high stack
XPA3 xpa b pa2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, 3-high stack
XNA1 xpa a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parallel pull-down, single device
XNA2 xpa b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parallel pull-down, single device
XPA xpa ck a vdd vss div_s23 ; stages 2-3: output node a = A
* ---- PB: stores /B, D = /A + /MC (B' = A.MC); output node b = B, clean (B never stays high)
XPB1 pb1 ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of a 3-high PMOS stack
XPB2 pb2 ab pb1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, 3-high stack
XPB3 xpb mcb pb2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, 3-high stack
XNB1 xpb ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parallel pull-down
XNB2 xpb mcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parallel pull-down
XPB xpb ck b vdd vss div_s23 ; stages 2-3: output node b = B
XIAB a ab vdd vss div_inv ; /A: counter clock and first-stage input of PB, m1, calp
* ---- Johnson counter on ab rising. Nodes: j0 = J0, j1b = /J1, j2 = J2.
* C0: stores /J0, D = J2 + rst (J0' = /J2./rst)
XC01 c01 ab vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of a 3-high stack
XC02 c02 j2 c01 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, 3-high stack
XC03 xc0 rst c02 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, 3-high stack
XC04 xc0 j2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parallel pull-down
XC05 xc0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; synchronous reset to s0
XC0 xc0 ab j0 vdd vss div_s23 ; output node j0 = J0
* C1: stores J1, D = J0.(/J2 + J1): the /J2 + J1 term sends the illegal 101 to 000 (self-correcting)
XC11 c11 ab vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of the pull-up
XC12 xc1 j0 c11 vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; pull-up branch /J0
XC13 c13 j2b c11 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up branch J2./J1, stacked
XC14 xc1 j1 c13 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up branch J2./J1, stacked
XC15 xc1 j0 c15 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; stacked pull-down J0
XC16 c15 j2b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; stacked pull-down /J2
XC17 c15 j1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; stacked pull-down J1 (correction term)
XC1 xc1 ab j1b vdd vss div_s23 ; output node j1b = /J1
* C2: stores /J2, D = /J1 (J2' = J1)
XC21 c21 ab vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of a 2-high stack
XC22 xc2 j1b c21 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XC23 xc2 j1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down
XC2 xc2 ab j2 vdd vss div_s23 ; output node j2 = J2
XIJ1 j1b j1 vdd vss div_inv ; J1 for the MC gate and C1 (its dips reach only static logic or a stacked NMOS)
XIJ2 j2 j2b vdd vss div_inv ; /J2 for C1's correction term
* ---- MC gate: mcb = /(J2.(J0 + c2) + c1.J1.(J2 + c2)), static; settles two ck periods before use
XM1 mcb j2 m1n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; J2 branch, 2-high stack
XM2 m1n j0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; J2.J0 (S = 1)
XM3 m1n c2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; J2.c2 (S = 3, 4)
XM4 mcb c1 m2n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; c1.J1 branch, 3-high stack
XM5 m2n j1 m3n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; c1.J1 branch, 3-high stack
XM6 m3n j2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; c1.J1.J2 (S = 2)
XM7 m3n c2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; c1.c2.J1 (S = 4 adds s2)
XM8 mhp j2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; dual network, first group: /J2
XM9 m4p j0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; dual: /J0./c2
XM10 mhp c2 m4p vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; dual: /J0./c2
XM11 mcb c1 mhp vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; dual, second group: /c1
XM12 mcb j1 mhp vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; dual: /J1
XM13 m5p j2 mhp vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; dual: /J2./c2
XM14 mcb c2 m5p vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; dual: /J2./c2
* ---- s1b = /(J0./J1): state s1, static (the counter settles two ck periods before use)
XS1 s1b j0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; NAND2 pull-up
XS2 s1b j1b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ; NAND2 pull-up
XS3 s1b j0 s3n vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; 2-high stack
XS4 s3n j1b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; 2-high stack
* ---- m1: stores /m1, D = s1b + /A (m1' = s1.A): A enters the first stage directly, the same path as PB;
* output node m1 is a clean one-ck pulse (it never stays high)
XMA1 ma1 ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of a 3-high PMOS stack
XMA2 ma2 s1b ma1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, 3-high stack
XMA3 xm1 ab ma2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up, late input nearest X
XMA4 xm1 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parallel pull-down
XMA5 xm1 ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; parallel pull-down
XMA xm1 ck m1 vdd vss div_s23 ; output node m1
XIM1 m1 m1b vdd vss div_inv ; /m1 for d1, calp, fb and the latch gates
* ---- d1: stores /d1, D = /m1; d1 is m1 one ck later (clean)
XDA1 dd1 ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of a 2-high stack
XDA2 xd1 m1b dd1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XDA3 xd1 m1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down
XDA xd1 ck d1 vdd vss div_s23 ; output node d1
XID1 d1 d1b vdd vss div_inv ; /d1 for fb
* ---- d2: stores d2, D = d1; output node d2b = /d2 (its dips only reach an NMOS gate of fb's first stage)
XDB1 dd2 ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of a 2-high stack
XDB2 xd2 d1 dd2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XDB3 xd2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-down
XDB xd2 ck d2b vdd vss div_s23 ; output node d2b = /d2
* ---- calp: stores /calp, D = (s1b + /A).(/cal2 + /m1); calp = s1.A + cal2.m1, retimed by ck
XCP1 cp1 ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clocked top of the pull-up
XCP2 cp2 s1b cp1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up branch s1.A, stacked
XCP3 xcp ab cp2 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up branch s1.A, late input nearest X
XCP4 cp4 cal2b cp1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up branch cal2.m1, stacked
XCP5 xcp m1b cp4 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up branch cal2.m1, stacked
XCP6 xcp s1b cp6 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; pull-down (s1b + /A), stacked
XCP7 xcp ab cp6 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; pull-down (s1b + /A), stacked
XCP8 cp6 cal2b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; pull-down (/cal2 + /m1), stacked
XCP9 cp6 m1b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; pull-down (/cal2 + /m1), stacked
XCP xcp ck calp vdd vss div_s23g ; glitch-free output: calp never dips while high (cal2 = 1)
XIC2 cal2 cal2b vdd vss div_inv ; /cal2 (static)
* ---- fb on vst: stores /fb, D = /m1./d1./d2 (fb = m1 + d1 + d2: rises one ck after m1, three ck
* periods high). Its inputs settle a whole ck period before its edge, so fb's first stage is not critical.
XFB1 xfb ck fb1 vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; clocked pull-up at 0.95 V: 1.5u so X rises in half a period
XFB0 fb1 m1b vst vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pull-up branch m1 (vdd-level gate: off at 1.2 V)
XFB2 fb1 d1b vst vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pull-up branch d1
XFB3 fb1 d2b vst vst sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pull-up branch d2
XFB4 xfb m1b fb4 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; 3-high pull-down
XFB5 fb4 d1b fb5 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; 3-high pull-down
XFB6 fb5 d2b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; 3-high pull-down
XFB xfb ck fb rst vst vss div_s23gr ; glitch-free output on vst, clocked by ck: fb's edge = ck edge + two vst stages
* ---- ratio latches, loaded during m1 (end of a division cycle)
XL0 n0 m1 m1b c1 vdd vss div_lat ; c1 = n0, loaded at the end of a division cycle
XL1 n1 m1 m1b c2 vdd vss div_lat ; c2 = n1, loaded at the end of a division cycle

* ---- wire loads: 2 fF on first-stage nodes, 3 fF on nets between gates, 15 fF on the outputs
CXPA xpa vss 2f ; wire load
CXPB xpb vss 2f ; wire load
CXC0 xc0 vss 2f ; wire load
CXC1 xc1 vss 2f ; wire load
CXC2 xc2 vss 2f ; wire load
CXM1 xm1 vss 2f ; wire load
CXD1 xd1 vss 2f ; wire load
CXD2 xd2 vss 2f ; wire load
CXCP xcp vss 2f ; wire load
CXFB xfb vss 2f ; wire load
CA a vss 3f ; wire load
CAB ab vss 3f ; wire load
CB b vss 3f ; wire load
CJ0 j0 vss 3f ; wire load
CJ1B j1b vss 3f ; wire load
CJ1 j1 vss 3f ; wire load
CJ2 j2 vss 3f ; wire load
CJ2B j2b vss 3f ; wire load
CMCB mcb vss 3f ; wire load
CS1 s1b vss 3f ; wire load
CM1 m1 vss 3f ; wire load
CM1B m1b vss 3f ; wire load
CD1 d1 vss 3f ; wire load
CD1B d1b vss 3f ; wire load
CD2B d2b vss 3f ; wire load
CC1 c1 vss 3f ; wire load
CC2 c2 vss 3f ; wire load
CCAL2B cal2b vss 3f ; wire load
CFB fb vss 15f ; wire load (leaves the block)
CCALP calp vss 15f ; wire load (leaves the block)
.ends div
* Transistors: PA 11, PB 11, C0 11, C1 13, C2 9, m1 11, d1 9, d2 9, calp 9+9, fb 7+11, MC 14,
* NAND2 4, inverters 6 x 2, latches 2 x 8  ->  166.
