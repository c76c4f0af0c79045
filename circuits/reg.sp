* reg -- supply regulator of the ring: vreg follows vctrl at unity gain and is clamped at ~0.94 V.
* Pass device: PMOS xpass from vdd to vreg, gate g. Error amplifier: two input pairs in parallel, summed at g
* through mirrors: a PMOS pair (xp1/xp2) for vctrl 0.30..~0.65 V and an NMOS pair (xn1/xn2) from ~0.45 V
* up past the clamp, where a PMOS pair has no headroom (at vdd 1.04 V a PMOS pair at 0.84 V cannot work).
* Clamp: the NMOS pair's vctrl side is a stack, xn1c (gate vcln) on xn1 (gate vctrl), a min selector: in
* weak inversion the stack conducts as one device whose gate is the soft minimum of vctrl and vcln + nUT ln4.
* vcln = 10 uA (a mirror of ib_reg) x 85 kOhm of rppd, made like vmid, cascoded against vdd.
* Loop: output-dominant pole on xcdec; a lag network (xrz, xcz) from g to vdd keeps a high DC gain for
* tracking, a low HF gain for stability, and ties g to vdd at high frequency (supply rejection).
* xp1c (gate vctop, 80 mV above vcln) keeps the PMOS pair balanced above the clamp. A 250 uA bleed keeps
* the loop fast when the ring draws little. en low: bias cut, g to vdd, vreg to vss.
* Quiescent 0.73 mA at typ (bleed and the 10 uA input included), 0.87 mW.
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
xoffr vreg enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; discharges xcdec (50 pF) in ~30 ns

* --- bias: ib_reg 10 uA (sourced by the bias block) into the NMOS diode, mirrored ---
* input: a two-device diode stack; nb1 (~0.39 V) feeds the mirrors, ib_reg (~0.66 V) is the cascode gate of xnpc
xnb nb1 nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit: 10 uA, L=2u for matching; the mirrors copy its gate nb1
xnbt ib_reg ib_reg nb1 vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; top diode, weak inversion: lifts ib_reg only ~0.27 V (leaves the bias block's cascoded source headroom)
xntn tn nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=20 ; 200 uA tail of the NMOS pair: its gm sets the loop crossover near the lock point
xnbl vreg nb1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=25 ; 250 uA bleed from vreg: holds the pass device's gm (and the loop's crossover) up when the ring draws only ~0.25 mA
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
* filters vdd coupled through xpcl off vcln (without it vdd -> vreg at 10 MHz is -23 dB, not -36 dB): pole ~0.4 MHz
xccl vcln vss cap_cmim w=52u l=52u ; ~4 pF; sets the turn-on time (~0.5 us)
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
xmm1 dm dm vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=2 ; NMOS mirror diode: 50 uA (xp2) + 100 uA (xq4), L=1u for ro at g
xmm2 g dm vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=2 ; pulls g with a copy of xp2 + the stack
* --- main error amplifier, NMOS pair: vctrl ~0.45 .. above the clamp ---
* min selector by a stack: xn1c (gate vcln) on top of xn1 (gate vctrl); the lower gate sets the current.
* Below the clamp xn1c is a cascode; above it xn1 is a closed switch (triode) and xn1c is the input.
* In weak inversion the stack's current is I0 exp(-vmin/nUT) with exp(-vmin/nUT) = exp(-vctrl/nUT) + exp(-(vcln+nUT ln4)/nUT).
xn1 x vctrl tn vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=2 ; 40 um at 100 uA: weak inversion, so the stack is a clean exponential min; matched to xn2
xn1c dp vcln x vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 ; 4 x xn2: low Vgs keeps x high, so xn1 stays saturated up to the knee; lifts the clamp by ~nUT ln4 over vcln
cx x vss 2f ; wire load
xn2 dq vreg tn vss sg13_lv_nmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u m=2 ; matched to xn1
xq1 dq dq vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; push-mirror diode, 100 uA (xn2)
xq2 g dq vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; pushes g with a copy of xn2
* the stack's drain goes to a PMOS diode, not to g: dp sits ~0.55 V below vdd, so xn1c stays saturated
* whatever the pass device asks of g (g falls to ~0.5 V at 1.7 mA), and its current reaches g through xmm1/xmm2
xq3 dp dp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; diode for the stack, 100 uA, as xq1
xq4 dm dp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; copies the stack into the pull mirror
cdp dp vss 3f ; wire load
ctn tn vss 3f ; wire load
ctp tp vss 3f ; wire load

* --- pass device and loop network ---
xpass vreg g vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=16 ; 160 um: 1.75 mA (ring + bleed) at vdd - vreg = 0.2 V with margin; L=0.2u, not 0.13u, for a lower gds (rejection)
* lag network: HF gain at g set by rz, DC gain by the amplifier's output resistance
xrz g gz vss rppd w=2u l=13.5u b=0 ; ~1.7 kOhm: sets the HF gain at g (crossover 50-80 MHz); gate pole (0.5 pF of xpass) ~190 MHz
xcz gz vdd cap_cmim w=100u l=100u ; ~15 pF: zero at ~6 MHz, well below the crossover (10 pF gave 16 % overshoot with 700 Ohm)
cg g vss 5f ; wire load
cgz gz vss 2f ; wire load
* decoupling on vreg: output-dominant pole, and takes the ring's 1 GHz current spikes
xcdec vreg vss cap_cmim w=180u l=180u ; ~50 pF: ring ripple < 0.4 mV p-p; 70 pF cost 15 MHz of closed-loop bandwidth with the ring for no rejection gained
cvreg vreg vss 20f ; wire load, leaves the block
.ends reg
