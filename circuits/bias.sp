* bias -- reference current, bias outputs, vmid/vmid_hi ladder and the quiet vst rail (dingo-strobe PLL)
*
* Core: a Vgs/R self-biased loop. mn1 holds its own Vgs across r1 (I = Vgs1/R1 = 10.4 uA typ), mn2 is the
* follower that closes the loop, mp3/mp4 the PMOS mirror. mn1 runs at W/L = 1, near its zero-temperature-
* coefficient point, so Vgs1 and every I*R product built here (vmid, vmid_hi, and the regulator's clamp,
* made from ib_reg in an rppd) move little with temperature or VDD. They do follow the process through
* Vgs1: vmid is ~10 % higher at slow and ~10 % lower at fast (in the direction the ring needs).
* Every PMOS mirror output is cascoded (gate nc = vdd - Vsg - I*Rcb, a self-biased cascode line; cascode
* n-wells on their own sources), so the outputs hold 10 uA and vmid holds 0.82 V over VDD 1.14..1.26 V.
* Ladder: a mirrored 10 uA into rppd: vmid_hi (top) - 5.0k - vmid - 41.5k - ng - 40.5k - vss.
* vst: a shunt regulator (flipped voltage follower). mps, a PMOS in weak inversion on its own filtered
* gate line, sources ~80 uA from vdd (high impedance, so VDD ripple hardly reaches vst); m1, a PMOS
* follower on the filtered ladder tap ngf, senses vst; rd turns m1's current into the gate voltage of the
* shunt m2. vst = v(ngf) + Vsg(m1) = 0.935 V typ; average load up to ~60 uA, edge peaks from the 10 pF cmim.
* en low: mirror lines to vdd, core and start-up off, vst pulled to vss.
* typ (benches/bias_dc.sp, bias_tran.sp, before the window moved to vmid = 0.82 V): ib_* 10.0 uA; vmid 0.7186/0.7200/0.7213 V and vst 0.9336/0.9349/0.9360 V
* at VDD 1.14/1.20/1.26 V; 0.156 mW besides the 3 x 10 uA delivered; vst rejects 40 mV at 10 MHz by 34 dB.
* Transistors: 31 device lines.
*
.subckt bias en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss
* --- enable inverter: enb drives the power-down and start-up gates only (static), minimum-size
xien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small static inverter, ~2:1 for a mid threshold
xien_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small static inverter
* --- Vgs/R core
xmn1 ny nx vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; W/L=1 at 10 uA: Vgs1=0.465 V, near zero TC; L=2u for low lambda
xr1 nx vss vss rppd w=0.5u l=88.6u ; 45.1k: I = Vgs1/R1 = 10.4 uA (the cascoded mirrors deliver 10.0 uA)
xmn2 nz ny nx vss sg13_lv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u ; wide follower: low Vgs keeps ny=0.75 V, headroom for mp4 at 1.14 V
xmp3 nz nz vdd vdd sg13_lv_pmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; mirror unit: W/L=12 gives a small Vdsat (cascoded outputs need it); L=2u for matching
xmp4 n4 nz vdd vdd sg13_lv_pmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; mirror unit feeding mn1
xmp4c ny nc n4 n4 sg13_lv_pmos w=24u l=0.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; cascode: makes mn1's current (so Vgs1) independent of VDD
* --- cascode bias line nc = vdd - Vsg(mpc) - I*Rcb
xmpc na na vdd vdd sg13_lv_pmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; replica of the mirror unit's Vsg
xrcb na nc vss rppd w=0.5u l=39u ; 20k x 10 uA = 0.2 V: leaves the mirror units ~0.17 V of Vsd
xmnc nc nx vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of mn1: sinks I_ref for the cascode line
* --- start-up: ns is high while the core is off; ms3/ms5 then pull the mirror and cascode lines down
xms1 ns enb vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak pull-up, well under 1 uA when the core runs
xms2 ns nx vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; with nx at 0.46 V it overpowers ms1: ns ~5 mV once running
xms3 nz ns vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; start-up kick on the mirror line, a few uA
xms5 nc ns vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; start-up kick on the cascode line (else the off state holds)
xms4 ns enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; en low: start-up held off
* --- power down (en low)
xpd1 nz en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror line to vdd: every output to zero current
xpd2 ny enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; follower gate to vss: core off
xpd3 vst enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; vst to vss (discharges 10 pF in ~10 ns)
* --- bias outputs, each 10 uA sourced into the consumer's diode NMOS
xmo1 no1 nz vdd vdd sg13_lv_pmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; 1:1 mirror unit
xmo1c ib_cp nc no1 no1 sg13_lv_pmos w=24u l=0.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; cascode: ib_cp independent of VDD
xmo2 no2 nz vdd vdd sg13_lv_pmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; 1:1 mirror unit
xmo2c ib_st nc no2 no2 sg13_lv_pmos w=24u l=0.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; cascode
xmo3 no3 nz vdd vdd sg13_lv_pmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; 1:1 mirror unit
xmo3c ib_reg nc no3 no3 sg13_lv_pmos w=24u l=0.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; cascode
* --- vmid / vmid_hi ladder (I*R: tracks the regulator's clamp, not VDD)
xmol nol nz vdd vdd sg13_lv_pmos w=24u l=2u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; 1:1 mirror unit, 10.0 uA into the ladder
xmolc vmid_hi nc nol nol sg13_lv_pmos w=24u l=0.5u ad=8.16p as=8.16p pd=48.68u ps=48.68u ; cascode: vmid moves < 5 mV over VDD +-5 %
xrc vmid_hi vmid vss rppd w=0.5u l=9.58u ; 5.0k: vmid_hi - vmid = 50 mV
xrb vmid ng vss rppd w=0.5u l=81.46u ; 41.5k: vmid = 0.82 V (window moved up: ring near threshold at 0.72 V)
xra ng vss vss rppd w=0.5u l=79.56u ; 40.5k: ng = 0.405 V, the reference of the vst regulator
xcnc nc vdd cap_cmim w=30u l=30u ; 1.35 pF: holds the cascode line to vdd above its 8 MHz pole (supply rejection)
xcg vmid vss cap_cmim w=30u l=30u ; 1.35 pF: filters mirror-drain ripple off vmid and vmid_hi
xrf ng ngf vss rppd w=0.5u l=197u ; 100k with cf: 0.8 MHz low-pass on the vst reference
xcf ngf vss cap_cmim w=36.5u l=36.5u ; 2 pF
* --- vst shunt regulator (flipped voltage follower)
xrfs nx nxf vss rppd w=0.5u l=197u ; 100k with cfs: 0.8 MHz low-pass, the core's 10 MHz supply ripple kept off the source
xcfs nxf vss cap_cmim w=36.5u l=36.5u ; 2 pF
xmnd nzs nxf vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of mn1: 10 uA into the source's own diode
xmpd nzs nzs vdd vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=5 ; diode at 0.2 uA/sq (weak inversion): small Vdsat for mps
xcs nzs vdd cap_cmim w=36.5u l=36.5u ; 2 pF: holds the source's gate to vdd at 10 MHz (against mps's Cgd to vst)
xpd4 nzs en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; en low: source line to vdd
xmps vst nzs vdd vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=40 ; 8:1 of mpd, ~80 uA; weak inversion keeps it saturated down to Vsd ~0.15 V
xm1 nd ngf vst vst sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; sense follower at ~10 uA: vst = ngf + Vsg(m1) = 0.405 + 0.53 V; own n-well on vst
xrd nd vss vss rppd w=0.5u l=66u ; 33.7k: sets m1's current (Vgs2/Rd) and a loop gain of ~4: output 280 Ohm, no peaking with 10 pF
xm2 vst nd vss vss sg13_lv_nmos w=10u l=0.25u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; shunt: sinks up to the whole 80 uA; L=0.25u keeps its gate cap (the loop's 2nd pole) small
xcst vst vss cap_cmim w=82u l=82u ; 10.1 pF: supplies the self-test path's edge peaks (a few hundred uA)
* --- wire load
cw1 nz vss 3f ; wire load
cw2 ny vss 3f ; wire load
cw3 nx vss 3f ; wire load
cw4 nc vss 3f ; wire load
cw5 ng vss 3f ; wire load
cw6 nd vss 3f ; wire load
cw7 enb vss 2f ; wire load
cw8 ns vss 2f ; wire load
cw9 ib_cp vss 15f ; wire load
cw10 ib_st vss 15f ; wire load
cw11 ib_reg vss 15f ; wire load
cw12 vmid vss 15f ; wire load
cw13 vmid_hi vss 15f ; wire load
cw14 vst vss 20f ; wire load
.ends bias
