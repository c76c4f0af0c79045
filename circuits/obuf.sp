* obuf -- output clock buffer: clk_out = ck AND en, into 200 fF at 1 GHz (dingo-strobe PLL)
*
* A NAND2 (ck, en) and three inverters tapered ~3x per stage up to a 24u/12u output stage: 80 ps edges
* into 215 fF, 0.58 mW at 1 GHz (benches/obuf_tb.sp). en low holds clk_out low.
* The NAND's ck pull-up (1.75u) trims the rise/fall delay balance: 50.33 % in gives 50.35 % out.
* Transistors: 10 device lines.
*
.subckt obuf ck en clk_out vdd vss
* --- stage 1: NAND2, n1 = not (ck and en); ck input ~4 fF
xa_p1 n1 ck vdd vdd sg13_lv_pmos w=1.75u l=0.13u ad=0.595p as=0.595p pd=4.18u ps=4.18u ; pull-up for ck; its width trims the duty cycle (1.5u: +0.7 %, 2u: -0.5 %)
xa_p2 n1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pull-up for en (static)
xa_n1 n1 ck n1s vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; ck on top (next to the output); 1.5x for the series stack
xa_n2 n1s en vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; en at the bottom (static)
* --- stage 2
xb_p n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2u/1u, drives stage 3 (~4.5x)
xb_n n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2u/1u
* --- stage 3
xc_p n3 n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u m=3 ; 9u/4.5u, drives the output stage (~2.7x)
xc_n n3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u m=3 ; 9u/4.5u
* --- stage 4: output into 200 fF
xd_p clk_out n3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=12 ; 24u: 82 ps rise (10-90 %) into 215 fF
xd_n clk_out n3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=12 ; 12u: 79 ps fall into 215 fF
* --- wire load
cw1 n1 vss 2f ; wire load
cw2 n1s vss 2f ; wire load
cw3 n2 vss 3f ; wire load
cw4 n3 vss 5f ; wire load
cw5 clk_out vss 15f ; wire load
.ends obuf
