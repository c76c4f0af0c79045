.subckt reg vctrl vreg en ib_reg vdd vss

* enable
xienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, drives ~3 fF
xienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
xoffn nb1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; Ron ~2 kOhm << diode 1/gm, holds nb1 < 20 mV
xoffp pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only fights a 10 uA diode node
xoffpf pf en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only fights an 80 uA diode node
xoffg g en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pulls g to vdd in ~1 ns against the gate and cz
xoffr vreg enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; discharges xcdec (340 pF) in ~0.5 us

* bias from ib_reg (10 uA)
xnb nb1 nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit: 10 uA, L=2u for matching
xnbt ib_reg ib_reg nb1 vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; weak inversion, lifts ib_reg only ~0.27 V for the bias block's headroom
xntn tn nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=80 ; 800 uA tail: pair gm for rejection and noise
xnbl vreg nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=100 ; 1 mA bleed: pass gm for the loop's crossover at light ring load
xnpb npc nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 uA into xpb
xnpc pb ib_reg npc vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; cascode, so vcln does not follow vdd by DIBL
xpb pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; unit diode, low Vov for xpcl's headroom
xptp tp pb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=10 ; 100 uA, quarter area so pb slews fast
xpcl vctop pb vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; 10 uA for vcln, L=2u for ro
* the fold sources have their own diode: on pb their 2 x 3200 um2 of gate held pb back ~1 us at turn-on
xnpf pf nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=8 ; 80 uA into xpf
xpf pf pf vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 ; 1:10 to xsa and xsb
cnb1 nb1 vss 3f ; wire load
cnpc npc vss 2f ; wire load
cpb pb vss 3f ; wire load
cpf pf vss 3f ; wire load
cib ib_reg vss 10f ; wire load, leaves the block
cenb enb vss 3f ; wire load, switching node

* clamp reference, I x R like vmid
xrcl1 vctop vcln vss rppd w=0.5u l=15u b=0 ; ~8 kOhm, vctop ~80 mV above vcln for xp1c
xrcl2 vcln vss vss rppd w=0.5u l=174u b=0 ; 348 squares, ~88 kOhm: clamp ~0.935 V at typ with the ring running (vco bench), as the first cut
* vcln reaches vreg through the stack, half as strongly as vctrl at vmid at slow, so it is filtered hard
xccl vss vcln vss vss sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=7 ; ~8 pF, pole ~0.2 MHz; its RC sets the turn-on, 2.3 us at slow
cctop vctop vss 2f ; wire load
ccl vcln vss 3f ; wire load

* PMOS pair for vctrl below ~0.65 V
xp1 g vctrl tp tp sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; bulk on tp: no body effect up to ~0.65 V
* xp1c is a min selector with xp1, so that above the clamp the pair stays balanced
xp1c g vctop tp tp sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; as xp1
xp2 dm vreg tp tp sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; matched to xp1
ctp tp vss 3f ; wire load

* NMOS pair with the clamp stack
* xn1c (gate vcln) on xn1 (gate vctrl) passes the lower of its two gates; above the clamp xn1c is the input
xn1 x vctrl tn vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=5 ; 5 against xn2's 4 offsets the stack's loss: vreg 4-8 mV below vctrl at the lock point
xn1c fb vcln x vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=16 ; 4 x xn2, lifts the clamp ~nUT ln4 over vcln
xn2 fa vreg tn vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=4 ; 400 uA, 100 uA a finger
cx x vss 2f ; wire load
ctn tn vss 3f ; wire load

* folded cascode
* fa and fb sit ~0.2 V below vdd, so the pair and the stack stay saturated at 1.14 V
xsa fa pf vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=80 ; 800 uA, L=2u for low gm (noise)
xsb fb pf vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=80 ; matched to xsa
xca dm vcas fa fa sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 ; 400 uA into the pull mirror
xcb g vcas fb fb sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 ; 400 uA pushing g, matched to xca
xmm1 dm dm vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=8 ; mirror diode, L=2u against the Vds step to g
xmm2 g dm vss vss sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=8 ; pulls g
xpcas vcas vcas vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; narrow, so vcas sits low enough to leave fa and fb ~0.2 V below vdd
xncas vcas nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 uA
* vcas must follow vdd at 10 MHz, or fa and fb do not and the fold moves g
xccas vdd vcas vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; ~2 pF to vdd
cfa fa vss 3f ; wire load
cfb fb vss 3f ; wire load
cdm dm vss 3f ; wire load

* pass device and loop network
xpass vreg g vdd vdd sg13_lv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=40 ; 1.5-2 mA with 0.18 V across it at the window top at slow; L=0.4u for gm/gds
* lag network: rz sets the gain at g above the zero, the fold's output resistance the DC gain
xrz g gz vss rppd w=2u l=9u b=0 ; ~1.2 kOhm: crossover 18 / 25 / 31 MHz at slow / typ / fast, gate pole above it
xcz gz vdd cap_cmim w=100u l=100u ; ~15 pF, zero near 9 MHz
cg g vss 5f ; wire load
cgz gz vss 2f ; wire load
* decoupling: the output pole, and the ring's 1 GHz current spikes
xcdec vss vreg vss vss sg13_lv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=700 ; ~340 pF in 28,000 um2; L=2u keeps the channel resistance off the loop
cvreg vreg vss 20f ; wire load, leaves the block
.ends reg
