* ring -- supply-regulated three-stage ring VCO with 16 capacitor bands and a level shifter to vdd.
* Ports: vreg (ring supply from the regulator, 0.30 V up to the clamp, 0.94 V at typ), band0..band3 (band code
* B = band0 + 2*band1 + 4*band2 + 8*band3, bit high = capacitance switched in, B = 0 fastest),
* ck (full-swing vdd clock to the divider and obuf), vdd, vss.
* Ring nodes p1 -> p2 -> p3 -> p1. Lengths are Lmin (0.13 um): near vreg = 0.72 V the devices sit
* near threshold and the bare ring at 2 x Lmin runs at 0.59 of the Lmin ring (0.86 vs 1.45 GHz,
* band 0, no wire loads), so speed does not allow the longer channel; flicker is held down by
* area instead (8/13 um).
* Level shift: a PMOS pair compares p1 with p2 (their crossings are half a period apart whatever
* the edge shape, so the slice is at 50 %), a 5T mirror load turns it single-ended, and two vdd
* inverters square it into ck. The pair is DC-coupled, so ck follows the ring at any speed.

.subckt ring vreg band0 band1 band2 band3 ck vdd vss

* --- ring: three inverters on vreg ---
* Wn 8 um: sets the ring current (0.24 mA at 0.72 V) well inside the 1.2 mW budget with area for flicker
XMN1 p2 p1 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; stage 1 pull-down, Lmin for speed
* Wp/Wn 1.6: the NMOS/PMOS current ratio at |Vgs| = 0.72 V, for equal rise and fall
XMP1 p2 p1 vreg vreg sg13_lv_pmos w=13u l=0.13u ad=4.42p as=4.42p pd=26.68u ps=26.68u ; stage 1 pull-up, 1.6 x Wn
XMN2 p3 p2 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; stage 2 pull-down, as stage 1
XMP2 p3 p2 vreg vreg sg13_lv_pmos w=13u l=0.13u ad=4.42p as=4.42p pd=26.68u ps=26.68u ; stage 2 pull-up, as stage 1
XMN3 p1 p3 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; stage 3 pull-down, as stage 1
XMP3 p1 p3 vreg vreg sg13_lv_pmos w=13u l=0.13u ad=4.42p as=4.42p pd=26.68u ps=26.68u ; stage 3 pull-up, as stage 1

* --- bands: one binary bank on every ring node, so the three stages stay alike ---
XB1 p1 band0 band1 band2 band3 vss ring_bank ; bank on p1
XB2 p2 band0 band1 band2 band3 vss ring_bank ; bank on p2
XB3 p3 band0 band1 band2 band3 vss ring_bank ; bank on p3

* --- wire loads on the ring nodes: 48 fF each puts the ring at 0.62 of its bare speed (band 0, typ) ---
CW1 p1 vss 48f ; wire load, ring node p1 (sized for 0.6 of bare speed)
CW2 p2 vss 48f ; wire load, ring node p2
CW3 p3 vss 48f ; wire load, ring node p3

* --- level shifter (vdd) ---
* tail: gate at vss, L 0.5 um for a steadier current (71 uA); W 2 um gives the pair the speed for 1.7 GHz
XMT s vss vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail source, 71 uA at typ
* pair: PMOS so that inputs at 0..vreg (0.45 V and up) sit far below the source; bulk at s, no body effect
XMIA oa p1 s s sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; input p1, small gate load on the ring
XMIB ob p2 s s sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; input p2, matched to XMIA
* dummy gate on p3 so that the three ring nodes carry the same load
XMDM s p3 s s sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; load match for p3, no current
* mirror load: 1 um keeps the diode node fast and ob's rise and fall near equal at 1.5 GHz
XMMA oa oa vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror diode
XMMB ob oa vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror output
* first vdd inverter: Wp = Wn puts its trip low, at the middle of ob's swing (ck duty 46.5-52.5 % from 30 MHz to 1.8 GHz)
XMN4 o1 ob vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; slicer, small load on ob
XMP4 o1 ob vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; slicer, trip set by Wp = Wn
* output inverter: drives ck (divider TSPC input + obuf, 15 fF) and its 10 fF wire load
XMN5 ck o1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ck driver for 25 fF (15 fF load + 10 fF wire)
XMP5 ck o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; ck driver, 2 x Wn for equal edges
CWS s vss 3f ; wire load, tail node
CWA oa vss 2f ; wire load, mirror diode node
CWB ob vss 2f ; wire load, pair output
CWO o1 vss 3f ; wire load, slicer output
CWK ck vss 10f ; wire load, ck leaves the block
.ends ring

* ring_bank: one ring node's binary switched capacitors. Capacitor (cmim) from the ring node to x_k,
* NMOS switch from x_k to vss with its gate on the full-swing band bit (Vgs = vdd when on).
* LSB 2.4 x 2.4 um (9.0 fF with its edge): 15 LSBs on each node take band 15 to 0.51 of band 0's
* frequency (4.5 % a step on average, 6.0 % at the top, 3.2 % at the bottom: binary steps are linear
* in period). Switch W follows the capacitance (0.6 um per LSB; 135 ohm for bit 3): R*C about 10 ps,
* small against a stage delay (>= 100 ps), while the open switches add only their junctions to the node.
.subckt ring_bank n b0 b1 b2 b3 vss
XC0 n x0 cap_cmim w=2.4u l=2.4u ; bit 0, 1 LSB; 15 LSB are about 0.9 x the band-0 node load
XC1 n x1 cap_cmim w=2.4u l=4.8u ; bit 1, 2 LSB
XC2 n x2 cap_cmim w=4.8u l=4.8u ; bit 2, 4 LSB
XC3 n x3 cap_cmim w=4.8u l=9.6u ; bit 3, 8 LSB
XS0 x0 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; bit 0 switch, 0.6 um per LSB
XS1 x1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; bit 1 switch, 2 x bit 0
XS2 x2 b2 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u ; bit 2 switch, 4 x bit 0
XS3 x3 b3 vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u ; bit 3 switch, 8 x bit 0
CX0 x0 vss 1f ; wire load, bit 0 bottom plate
CX1 x1 vss 1f ; wire load, bit 1 bottom plate
CX2 x2 vss 2f ; wire load, bit 2 bottom plate
CX3 x3 vss 2f ; wire load, bit 3 bottom plate
.ends ring_bank
