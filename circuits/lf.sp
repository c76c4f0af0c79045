* lf -- loop filter with its preset follower (dingo-strobe PLL)
*
* Filter: R = 4.70 kOhm rppd vctrl-vc1, C1 = 80 pF cap_cmim vc1-vss (4 x 20 pF), C2 = 2.0 pF cap_cmim vctrl-vss.
* Preset: while preset is high, a 5-transistor NMOS-input OTA in unity gain (own bias: rppd into a diode,
* mirrored 10x to a 180 uA tail) copies vsel onto node fo, and two NMOS switches tie fo to vc1 and to
* vctrl. vsel = vmid_hi when preset_hi is high, else vmid (PMOS switches: the OTA input is a gate).
* With preset low the bias branch is open (no current), the OTA's mirror is pulled to vdd, the switches
* are open and fo is held at vsel by a small PMOS, so an open switch sees at most 0.42 V and a gate
* 0.3 V below both its ends. The switches are NMOS only: a PMOS drain on vc1 leaked 1.3 nA from its
* n-well at 125 C; n+ junctions leak ~1000x less.
* typ (benches/lf_preset.sp): 0 -> vmid within 5 mV in 0.58 us, error +0.6 mV (vmid_hi -1.8 mV), 0.22 mW while
* preset is high, 6 nW idle. slow 125 C (benches/lf_leak.sp): leakage |I| < 0.02 nA, held vctrl moves < 0.05 mV
* in 262 us. Transistors: 18 device lines.
*
.subckt lf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss
* --- filter
xr vctrl vc1 vss rppd w=1u l=18.02u ; 4.70 kOhm (258 Ohm/um at w=1u, +70 Ohm heads); 1 um wide for matching and low 1/f
xc1a vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF, quarter of C1 = 80 pF
xc1b vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF
xc1c vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF
xc1d vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF
xc2 vctrl vss cap_cmim w=36.46u l=36.46u ; C2 = 2.0 pF
* --- control inverters (static)
xipp presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small inverter, drives 2 static gates
xipn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small inverter
xihp preset_hib preset_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small inverter, one gate
xihn preset_hib preset_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small inverter
* --- vsel: vmid or vmid_hi (levels 0.72/0.77 V: a PMOS alone passes them, Vsg 0.72 V)
xslo vsel preset_hi vmid vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; on while preset_hi low; charges only a gate
xshi vsel preset_hib vmid_hi vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; on while preset_hi high
* --- follower bias, on only while preset is high
xbp nb1 presetb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable switch, drop < 20 mV at 18 uA
xrb nb1 nbn vss rppd w=0.5u l=84u ; 42.8k: (1.2 V - Vgs 0.43 V)/R = 18 uA
xbn nbn nbn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode, mirror reference (L=1u for matching)
xbd nbn presetb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; preset low: mirror gate to vss, tail off
* --- OTA (NMOS input: vsel 0.72-0.77 V leaves the tail 0.3 V at 1.14 V supply)
xt ntail nbn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=10 ; 10:1 tail, 180 uA: slews 82 pF by 0.72 V in 0.33 us
xi1 nm vsel ntail vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=4 ; input pair, W/L=80, near weak inversion: gm ~2 mS at 75 uA (GBW ~4 MHz into 82 pF); L=1u for gain
xi2 fo fo ntail vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=4 ; inverting input tied to the output (unity gain)
xm1 nm nm vdd vdd sg13_lv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 ; mirror diode, W/L=160: Vsg ~0.5 V = vdd - vmid, so nm sits near fo: small systematic offset
xm2 fo nm vdd vdd sg13_lv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=8 ; mirror output, sources up to the full tail into 82 pF
xmu nm preset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; preset low: mirror gate to vdd, xm2 fully off
* --- hold clamp: preset low ties fo to vsel, so the open gates below see only vc1 - vsel
xhc fo preset vsel vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; carries only leakage (nA)
* --- preset switches (NMOS), on while preset is high
xs1 vc1 preset fo vss sg13_lv_nmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; 20u/0.3u: ~0.4k at 0.72 V (R*C1 ~30 ns); NMOS only: a p+ drain on vc1 leaked 1.3 nA from its n-well at 125 C
xs2 vctrl preset fo vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; vctrl side: only C2 = 2 pF (4u/0.3u); NMOS only for the same reason
* --- wire load
cw1 presetb vss 3f ; wire load
cw2 preset_hib vss 2f ; wire load
cw3 vsel vss 3f ; wire load
cw4 nb1 vss 2f ; wire load
cw5 nbn vss 3f ; wire load
cw6 ntail vss 3f ; wire load
cw7 nm vss 3f ; wire load
cw8 fo vss 5f ; wire load
cw9 vctrl vss 15f ; wire load
cw10 vc1 vss 15f ; wire load
.ends lf
