.subckt reg vctrl vreg en ib_reg vdd vss

* --- enable ---
* minimum inverter: drives three small switch gates only
xienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum, drives ~3 fF
xienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
* bias kill: shorts the mirror gate nb1 to vss when off (the bias current then dumps into it)
xoffn nb1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; Ron ~2 kOhm << diode 1/gm, holds nb1 < 20 mV
* pb to vdd when off so the PMOS tail and the vcln source stop
xoffp pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; only fights a 10 uA diode node
* pass gate to vdd when off: the pass device is off, the ring stops
xoffg g en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pulls g to vdd in ~1 ns against the gate and cz
* vreg to vss when off
xoffr vreg enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; discharges xcdec (250 pF) in ~0.2 us

* --- bias: ib_reg 10 uA (sourced by the bias block) into the NMOS diode, mirrored ---
* input: a two-device diode stack; nb1 (~0.39 V) feeds the mirrors, ib_reg (~0.66 V) is the cascode gate of xnpc
xnb nb1 nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit: 10 uA, L=2u for matching; the mirrors copy its gate nb1
xnbt ib_reg ib_reg nb1 vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; top diode, weak inversion: lifts ib_reg only ~0.27 V (leaves the bias block's cascoded source headroom)
xntn tn nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=40 ; 400 uA tail of the NMOS pair: gm against the gate node's stray current (rejection), and noise
xnbl vreg nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=100 ; 1 mA bleed from vreg: the pass device's gm holds the loop's crossover near 20 MHz at slow with 250 pF
xnpb npc nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 uA into the PMOS diode
xnpc pb ib_reg npc vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; cascode, as xnbt: holds xnpb at the diode's Vds, so vcln does not follow vdd (DIBL gave 0.23 V/V)
xpb pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; PMOS unit diode, 10 uA; wide for a low Vov, so xpcl still saturates at vdd = 1.04 V
xptp tp pb vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=10 ; 100 uA tail of the PMOS pair: same W/L as xpb at a quarter of the area, so pb slews fast at turn-on (+-10 % is enough here)
xpcl vctop pb vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; 10 uA into xrcl2: vcln = I x R like vmid; L=2u for output resistance
* clamp reference: 10 uA through rppd (260 Ohm/sq, 0.5 um wide): vcln ~0.85 V, I x R like vmid. The stack's
* 4x wide xn1c adds ~nUT ln4, and the knee is soft: vreg reaches 0.94 V at vctrl = 1.2 V (typ); xpcl keeps ~0.15 V
* across it at vdd = 1.2 V (the dropout at the new window top is open: signoff/pending).
xrcl1 vctop vcln vss rppd w=0.5u l=15u b=0 ; ~8 kOhm: vctop ~80 mV above vcln, for xp1c
xrcl2 vcln vss vss rppd w=0.5u l=168u b=0 ; 336 squares, ~85.1 kOhm: trimmed for a 0.94 V clamp at typ (window top, vmid + 0.12 V)
cctop vctop vss 2f ; wire load
* filters vdd coupled through xpcl off vcln: pole ~60 kHz. At slow vcln sits only ~10 mV above vmid, so the stack passes half of its ripple to vreg (4 pF left vdd -> vreg at 1 MHz at -26 dB)
xccl vss vcln vss vss sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=25 ; ~30 pF MOS capacitor; the reference now takes ~3 us to settle at turn-on
ccl vcln vss 3f ; wire load
cpb pb vss 3f ; wire load
cnb1 nb1 vss 3f ; wire load
cnpc npc vss 2f ; wire load
cib ib_reg vss 10f ; wire load, leaves the block
cenb enb vss 3f ; wire load, switching node

* --- main error amplifier, PMOS pair: vctrl 0.30 .. ~0.65 V ---
* bulks on the common source tp (own n-well): no body effect, so the pair works up to ~0.65 V; a bulk on vdd
* was tried and let vdd ripple in through the body (vdd -> vreg at 10 MHz -23 dB)
xp1 g vctrl tp tp sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; 50 uA, weak inversion for gm/I; L=0.5u for flicker and offset
* xp1c (gate vctop, 80 mV above vcln) in parallel with xp1: a PMOS min selector, so that above the clamp the
* PMOS pair stays balanced instead of pulling g with its whole tail through xp2; 80 mV up keeps it out of the
* tracking range (at vcln it added 20 mV/V of vdd -> vreg near vmid)
xp1c g vctop tp tp sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; as xp1
xp2 dm vreg tp tp sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; matched to xp1
xmm1 dm dm vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=4 ; NMOS mirror diode: xca's 200 uA (+ xp2 at low vctrl)
xmm2 g dm vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=4 ; pulls g with a copy of xca
* folded cascode: the NMOS pair's drains sit ~0.2 V below vdd, so the pair and the stack saturate at
* vdd = 1.14 V; every current that reaches g is set by nodes that follow vdd, so g follows vdd
xsa fa pb vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=40 ; 400 uA into xn2's side, as xpb; L=2u for low gm (noise)
xsb fb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=40 ; 400 uA into the stack's side, matched to xsa
xca dm vcas fa fa sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=4 ; cascode to the pull mirror
xcb g vcas fb fb sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=4 ; cascode pushing g, matched to xca
* cascode gate ~0.7 V below vdd, held to vdd at high frequency
xpcas vcas vcas vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; narrow diode, 10 uA: fa and fb ~0.2 V below vdd at every corner
xncas vcas nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 uA, as xnb
xccas vdd vcas vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; ~2 pF to vdd: without it vcas lags vdd behind the cascodes' gates
cfa fa vss 3f ; wire load
cfb fb vss 3f ; wire load
* --- main error amplifier, NMOS pair: vctrl ~0.45 .. above the clamp ---
* min selector by a stack: xn1c (gate vcln) on top of xn1 (gate vctrl); the lower gate sets the current.
* Below the clamp xn1c is a cascode; above it xn1 is a closed switch (triode) and xn1c is the input.
* In weak inversion the stack's current is I0 exp(-vmin/nUT) with exp(-vmin/nUT) = exp(-vctrl/nUT) + exp(-(vcln+nUT ln4)/nUT).
xn1 x vctrl tn vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=2 ; 40 um at 100 uA: weak inversion, so the stack is a clean exponential min; matched to xn2
xn1c fb vcln x vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 ; 4 x xn2: low Vgs keeps x high, so xn1 stays saturated up to the knee; lifts the clamp by ~nUT ln4 over vcln
cx x vss 2f ; wire load
xn2 fa vreg tn vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=2 ; matched to xn1
ctn tn vss 3f ; wire load
ctp tp vss 3f ; wire load

* --- pass device and loop network ---
xpass vreg g vdd vdd sg13_lv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=40 ; 400 um: 1.5-2 mA at vdd - vreg = 0.15 V; L=0.4u for gm/gds (gds sets the rejection left at 10 MHz)
* lag network: HF gain at g set by rz, DC gain by the amplifier's output resistance
xrz g gz vss rppd w=2u l=13.5u b=0 ; ~1.7 kOhm: HF gain at g; crossover 18 / 25 / 34 MHz at slow / typ / fast, gate pole (~4 pF of xpass) ~25 MHz
xcz gz vdd cap_cmim w=100u l=100u ; ~15 pF: zero at ~6 MHz, below the crossover
cg g vss 5f ; wire load
cgz gz vss 2f ; wire load
* decoupling on vreg: output-dominant pole, and the ring's 1 GHz current spikes
xcdec vss vreg vss vss sg13_lv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=520 ; ~250 pF MOS capacitor in 21,000 um2, L=2u keeps its channel resistance off the loop (10 um channels put a zero near 100 MHz and the loop rang)
cvreg vreg vss 20f ; wire load, leaves the block
.ends reg
