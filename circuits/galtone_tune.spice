* Tuning replica: a half-scale galtone_ota integrates a test voltage Vt onto a replica of the
* filter's capacitor bank for N clocks; an auto-zeroed comparator tells whether the integrated
* voltage exceeds a Vt, both taken from one resistor string. tune_out high: the replica's time
* constant is shorter than the target, so the trial code needs more C.
* Sequence (galtone_ctrl): tune_reset shorts the bank and auto-zeroes the comparator; tune_integrate
* high for N clocks, tune_chop rising at N/2 swaps Vt's polarity and the bank's connection together,
* so Vt's charge adds and the OTA offset's cancels; after integrate falls the bank holds and
* tune_out settles within 100 ns. tune_enable low: no current but leakage.
.subckt galtone_tune vbn vcm cap0 cap1 cap2 cap3 cap4 tune_enable tune_reset tune_integrate tune_chop tune_out vdd vss

* POWER SWITCH
* Everything but the enable buffer and the output gate runs from va. The replica's tail is set by
* vbn, so the header's drop (about 10 mV) only moves the load gate line, which the CMFB absorbs.
* L 0.5 for leakage at the fast corner.
XMH va enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* va decoupling, inverted PMOS, 0.9 pF
XMHC va vss va va sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMEn enb tune_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEp enb tune_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REFERENCE STRING
* A copy of galtone_fbias's vcm replica (XM11-XM14, same devices and current) carries the string,
* so the string's middle sits at vcm at every corner; its source resistor is shortened by half the
* string (0.35 um high-po at 0.93 kOhm/um against 24.2 kOhm), so the middle, not the bottom, is
* at vcm. The string: 74 units of res_high_po_5p73 (0.68 kOhm each, 9.6 um), Vt across the middle
* 8 and a Vt = 74/8 Vt across all of them. Both come from one current through one string, so a is
* a count of units; 5.73 um width holds the ratio's mismatch near 0.1% (2.06% um over the 8 units'
* 440 um2).
XMS1 pd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 pd pd va va sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 refp pd va va sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS4 refn refn sv vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS sv vss vss sky130_fd_pr__res_high_po_0p35 l=103
XRU01 refp r01 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU02 r01 r02 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU03 r02 r03 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU04 r03 r04 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU05 r04 r05 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU06 r05 r06 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU07 r06 r07 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU08 r07 r08 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU09 r08 r09 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU10 r09 r10 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU11 r10 r11 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU12 r11 r12 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU13 r12 r13 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU14 r13 r14 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU15 r14 r15 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU16 r15 r16 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU17 r16 r17 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU18 r17 r18 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU19 r18 r19 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU20 r19 r20 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU21 r20 r21 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU22 r21 r22 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU23 r22 r23 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU24 r23 r24 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU25 r24 r25 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU26 r25 r26 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU27 r26 vtp vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU28 vtp r28 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU29 r28 r29 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU30 r29 r30 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU31 r30 r31 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU32 r31 r32 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU33 r32 r33 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU34 r33 vtn vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU35 vtn r35 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU36 r35 r36 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU37 r36 r37 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU38 r37 r38 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU39 r38 r39 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU40 r39 r40 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU41 r40 r41 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU42 r41 r42 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU43 r42 r43 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU44 r43 r44 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU45 r44 r45 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU46 r45 r46 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU47 r46 r47 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU48 r47 r48 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU49 r48 r49 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU50 r49 r50 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU51 r50 r51 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU52 r51 r52 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU53 r52 r53 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU54 r53 r54 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU55 r54 r55 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU56 r55 r56 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU57 r56 r57 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU58 r57 r58 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU59 r58 r59 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU60 r59 r60 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU61 r60 r61 vss sky130_fd_pr__res_high_po_5p73 l=12.9
XRU62 r61 refn vss sky130_fd_pr__res_high_po_5p73 l=12.9
* reference decoupling, inverted NMOS, 0.44 pF each: the comparator samples refp - refn as its
* gates are released, and the charge of their switches reaches the string through its input
* capacitors; equal, stiff ends keep that kick off the difference
XMRC1 vss refp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRC2 vss refn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparator tail bias ncb: 0.24 uA from pd into a W 2 / L 12 diode, its tails twice it. The tails
* drains jump as the stages saturate, and their overlap would kick vbn, and with it the string's
* current and so the reference, by a millivolt (0.6% of a Vt for a microsecond) if they hung on it.
XMN1 ncb pd va va sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 ncb ncb vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC vss ncb vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* comparator gate bias vb: 0.3 uA from pd into two stacked NMOS diodes, about 1.05 V, on 0.9 pF
* of inverted NMOS. It is apart from the string, so the charge that the gates' reset switches
* return to it moves no reference.
XMB1 vb pd va va sky130_fd_pr__pfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB2 vb vb vbx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 vbx vbx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBC vss vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD vss vbx vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT CHOP
* p1: vtp to gp, vtn to gn; p2 crossed. Minimum transmission gates: the OTA gates (about 50 fF)
* settle through them in a few ns.
XTI1 vtp gp p1 p1b va vss galtone_tune_tg
XTI2 vtn gn p1 p1b va vss galtone_tune_tg
XTI3 vtp gn p2 p2b va vss galtone_tune_tg
XTI4 vtn gp p2 p2b va vss galtone_tune_tg

* REPLICA INTEGRATOR
* galtone_tune_core: the replica OTA, its common-mode loop and the replica bank with its switches;
* the loop closes here, vcmfb joining the CMFB's output to the load gates.
XCORE gp gn ba bb cap0 cap1 cap2 cap3 cap4 c0b c1b c2b c3b c4b sw1 sw1b sw2 sw2b int intb sh shb
+ vcmfb vcmfb vcm vbn va vss galtone_tune_core

* COMPARATOR
* The integrated voltage ba - bb against refp - refn, on unit input capacitors whose top plates
* sample the references during reset and take the bank before its short opens. Three gain stages
* (galtone_tune_amp, about 5 each) with their outputs' offsets stored on the next stage's
* coupling capacitors while the gates sit at refn, then a differential-to-single stage; what is
* left is the last stage's offset over about 120 and the charge that the first gates' switches
* leave.
XTC1 refp t1p tp tpb va vss galtone_tune_tg
XTC2 refn t1n tp tpb va vss galtone_tune_tg
XTC3 ba t1p tpb tp va vss galtone_tune_tg
XTC4 bb t1n tpb tp va vss galtone_tune_tg
XCS1 t1p g1p sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XCS2 t1n g1n sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XTZ1 vb g1p az azb va vss galtone_tune_tg
XTZ2 vb g1n az azb va vss galtone_tune_tg
XTE1 g1p g1n eq eqb va vss galtone_tune_tg
XTF1 g1n g1p eq eqb va vss galtone_tune_tg
XA1 g1p g1n o1p o1n ncb va vss galtone_tune_amp
* coupling capacitors, 34 fF against the next gates' 10 fF
XCC1 o1p g2p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCC2 o1n g2n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XTZ3 vb g2p az azb va vss galtone_tune_tg
XTZ4 vb g2n az azb va vss galtone_tune_tg
XTE2 g2p g2n eq eqb va vss galtone_tune_tg
XTF2 g2n g2p eq eqb va vss galtone_tune_tg
XA2 g2p g2n o2p o2n ncb va vss galtone_tune_amp
XCC3 o2p g3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCC4 o2n g3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XTZ5 vb g3p az azb va vss galtone_tune_tg
XTZ6 vb g3n az azb va vss galtone_tune_tg
XTE3 g3p g3n eq eqb va vss galtone_tune_tg
XTF3 g3n g3p eq eqb va vss galtone_tune_tg
XA3 g3p g3n o3p o3n ncb va vss galtone_tune_amp
XCC5 o3p g4p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCC6 o3n g4n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XTZ7 vbx g4p az azb va vss galtone_tune_tg
XTZ8 vbx g4n az azb va vss galtone_tune_tg
XTE4 g4p g4n eq eqb va vss galtone_tune_tg
XTF4 g4n g4p eq eqb va vss galtone_tune_tg
* last stage: NMOS pair on PMOS diodes, mirrored out to o4 through an NMOS mirror, o4 high when
* g4p is above g4n. Its gates are reset to vbx (0.75 V), which leaves its pair and tail 0.25 V
* or more at the slow corner under the diodes' 0.9 V. The pair's drains swing little, so its
* gates see no Miller multiple of their overlap and the coupling capacitors keep two thirds of
* stage 3's output; W 4 / L 1 for an offset near 3 mV, which the stages before divide by about 80.
XM41 da g4p t4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM42 db g4n t4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM43 da da va va sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM44 db db va va sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM45 t4 ncb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM46 o4 da va va sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47 dx db va va sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM48 dx dx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM49 o4 dx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output: o4 pulls n1 down through an NMOS against a 0.15 uA PMOS source from pdd, so n1 falls
* once o4 passes the NMOS threshold (about 0.45 V), not mid-rail: a small overdrive gets there in
* a third of the time, and o4 near its threshold draws no more than the source. Then full-swing
* gates, and tune_out forced low with tune_enable low.
XMO1p n1 pdd va va sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1n n1 o4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIO2 n1 n2 vdd vss galtone_tune_inv
* n1 and cy held low with tune_enable low, so that the vdd gates they drive draw no current
XMO1d n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC7 cy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3a n3 n2 x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3b x3 tune_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3c n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO3d n3 tune_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO4n tune_out n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4p tune_out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TIMING
* Reset's falling edge, in order: the comparator's gates are released (az), 2 ns later its top
* plates leave the references for the bank (tp), 2 ns after that the bank's short opens (sh),
* which starts the integration. L 1 inverters into 20 fF set each step.
XIR1 tune_reset rb vdd vss galtone_tune_inv
XIR2 rb az vdd vss galtone_tune_inv
XIR3 az azb vdd vss galtone_tune_inv
XID5 az d0a vdd vss galtone_tune_slow
XID6 d0a d0b vdd vss galtone_tune_slow
XID7 d0b d0c vdd vss galtone_tune_slow
XID8 d0c d0d vdd vss galtone_tune_slow
XID9 d0d d0e vdd vss galtone_tune_slow
XID10 d0e eq vdd vss galtone_tune_slow
XIR6 eq eqb vdd vss galtone_tune_inv
XID1 eq d1a vdd vss galtone_tune_slow
XID2 d1a tp vdd vss galtone_tune_slow
XIR4 tp tpb vdd vss galtone_tune_inv
XID3 tp d2a vdd vss galtone_tune_slow
XID4 d2a sh vdd vss galtone_tune_slow
XIR5 sh shb vdd vss galtone_tune_inv
XII1 tune_integrate intb vdd vss galtone_tune_inv
XII2 intb int vdd vss galtone_tune_inv
* Chop: tune_chop delayed by about 38 ns, so that the swap falls where the lossy integration
* weighs the OTA offset's two halves alike: the bank loses charge at 1 / (A tau), A the OTA's DC
* gain (200), so the first half's offset charge decays more, by T^2 / (4 A tau) of the whole, and
* moving the swap by T^2 / (8 A tau) = T a / (8 A), 37 ns at a = 9.25, evens it. A current-
* starved inverter (0.95 uA each way, from vbn and pd) into 45 fF of MOS capacitance.
XIC1 tune_chop cx vdd vss galtone_tune_inv
XMC1 cy cx cpu va sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2 cpu pdd va va sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 cy cx cpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4 cpd ndd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC5 vss cy vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC6 va cy va va sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the delay's own bias, 0.25 uA: its limiters' drains swing with each edge, and their overlap would
* kick pd (the string's current) and vbn (the OTA's tail) through a shared gate line
XMD1 pdd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 pdd pdd va va sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 ndd pdd va va sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 ndd ndd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIC2 cy chdb vdd vss galtone_tune_inv
XIC3 chdb chd vdd vss galtone_tune_inv
* chd is tune_chop delayed. Non-overlapping phases: p1 while chd is low, p2 while it is high, each
* waiting for the other to end through two inverters.
XNP1 p1 chd p2d vdd vss galtone_tune_nor2
XNP2 p1 p1b vdd vss galtone_tune_inv
XNP3 p1b p1d vdd vss galtone_tune_inv
XNP4 p2 chdb p1d vdd vss galtone_tune_nor2
XNP5 p2 p2b vdd vss galtone_tune_inv
XNP6 p2b p2d vdd vss galtone_tune_inv
* bank switches: sw1 = p1 and (integrate or the short), so the OTA holds the shorted bank at its
* common mode; sw2 = p2 and integrate. tune_integrate falls 38 ns before the delayed chop, so the
* bank always leaves the OTA before the phase changes.
XNS1 ors int sh vdd vss galtone_tune_nor2
XNS2 sw1 p1b ors vdd vss galtone_tune_nor2
XNS3 sw1 sw1b vdd vss galtone_tune_inv
XNS4 sw2 p2b intb vdd vss galtone_tune_nor2
XNS5 sw2 sw2b vdd vss galtone_tune_inv

* CODE COMPLEMENTS
XIK0 cap0 c0b vdd vss galtone_tune_inv
XIK1 cap1 c1b vdd vss galtone_tune_inv
XIK2 cap2 c2b vdd vss galtone_tune_inv
XIK3 cap3 c3b vdd vss galtone_tune_inv
XIK4 cap4 c4b vdd vss galtone_tune_inv

* wire loads
Cwgp gp vss 2f
Cwgn gn vss 2f
Cwt1p t1p vss 2f
Cwt1n t1n vss 2f
Cwg1p g1p vss 1f
Cwg1n g1n vss 1f
Cwg2p g2p vss 1f
Cwg2n g2n vss 1f
Cwg3p g3p vss 1f
Cwg3n g3n vss 1f
Cwg4p g4p vss 1f
Cwg4n g4n vss 1f
Cwo4 o4 vss 1f
Cwda da vss 1f
Cwdb db vss 1f
Cwdx dx vss 1f
Cwcy cy vss 1f
Cwvtp vtp vss 2f
Cwvtn vtn vss 2f
.ends

* Replica integrator: the half-scale OTA, its common-mode loop and the replica bank with the
* switches that connect, swap, short and hold it. The CMFB's output fb and the load gates g are
* joined by the level above (galtone_tune), so that a bench can open the loop there.
.subckt galtone_tune_core gp gn ba bb cap0 cap1 cap2 cap3 cap4 c0b c1b c2b c3b c4b sw1 sw1b sw2 sw2b
+ int intb sh shb fb g vcm vbn vdd vss

* OTA
* galtone_ota at half scale: one finger of each of its devices (two a side there), at the same
* current density on the same vbn, so its Gm is half the filter OTA's at every corner (6.66 uS at
* tt, ratio 0.5000 at tt, slow and fast). A quarter would need half fingers: two fingers in
* series carry 0.47-0.49 of one and move the ratio 1.2% over the corners.
XOTA gp gn op on g vbn vdd vss galtone_tune_ota
* Its common-mode loop senses the bank, not the OTA: at the swap the OTA's own nodes flip sign and
* lose their charge to the bank, so they carry only drains and switches (about 10 fF a side).
* galtone_cmfb, the filter's cell (60 nA sense devices), reads ba and bb, and two unit MIMs a side
* from the bank to the load gates make that line the loop's dominant pole, as galtone_ota's do;
* they swap with the bank, as part of it. While the bank holds, the loop rests with the load gates
* where they were, and the OTA's shorted outputs stay near vcm (tune_cell bench).
XCM ba bb vcm fb vbn vdd vss galtone_tune_cmfb
XCM1 ba g sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XCM2 ba g sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XCM3 bb g sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XCM4 bb g sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23

* BANK CONNECTION
* sw1: bank A to op, B to on; sw2 crossed. Minimum gates keep the OTA's own nodes light: at the
* swap their capacitance shares charge with the bank and adds to its fixed part (below).
XTB1 op ba sw1 sw1b vdd vss galtone_tune_tg
XTB2 on bb sw1 sw1b vdd vss galtone_tune_tg
XTB3 op bb sw2 sw2b vdd vss galtone_tune_tg
XTB4 on ba sw2 sw2b vdd vss galtone_tune_tg
* OTA outputs shorted while the bank holds and during reset
XTO op on intb int vdd vss galtone_tune_tg
* bank short and the half unit's middle, W 1 / 2: 2.5 pF clears through about 5 kOhm in a tenth
* of the 400 ns reset
XMRn ba sh bb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRp ba shb bb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTH ba bh sh shb vdd vss galtone_tune_tg

* REPLICA BANK
* Integrator time constant (floating C between outputs): C dV/dt = Gm vin / 2, so tau = 2 C / Gm,
* as K = Gm / 2 in the sections. The filter's own: every section's w0 is K / sqrt(C1 C2) on the
* placement around f0 = 100 kHz, so its time constant is 1 / (2 pi f0) = 1.59 us at the trim code
* (14 at tt), 2 x 10.6 pF / 13.3 uS. The replica: K 3.33 uS (6.66 uS / 2), and 2.33 pF (40.2
* units of 57.9 fF at code 14) give 0.70 us; the filter's 1.59 us would need 5.3 pF, over the
* 3.9 pF of MIM left in the IP, so the replica runs at 0.44 of the filter's time constant and a
* is 9.25 in place of 4 (output about 9 Vt at N = 128).
* The code step is one unit (1, 2, 4, 8, 16 units for cap0-cap4), against a fixed part of 26.67
* steps (the filter's 0.64 / 0.024). A trial at code c must weigh the filter's C at c - 1/2, so
* that the search rounds: the replica's fixed part is 26.17 units, which holds 22 fixed units,
* half a unit (two units in series) and 3.7 units of parasitics: the OTA side's 140 fF, which the
* swap at mid-window counts twice, the bank side's 40 fF differential and the comparator's inputs.
* Each unit is its own instance (m would copy one draw); the fixed units and bits 1-4 are
* antiparallel halves, so that A and B see the same bottom plates.
XBF01 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF02 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF03 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF04 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF05 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF06 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF07 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF08 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF09 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF10 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF11 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF12 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF13 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF14 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF15 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF16 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF17 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF18 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF19 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF20 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF21 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF22 bb ba sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBF23 ba bb sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
* half unit, in every trial
XBH1 ba bh sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XBH2 bb bh sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
* cap0: one unit
XB0A ba b0a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XS0 ba bb b0a b0b cap0 c0b vdd vss galtone_capswitch
* cap1: one unit a side
XB1A ba b1a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB1B bb b1b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XS1 ba bb b1a b1b cap1 c1b vdd vss galtone_capswitch
* cap2: two units a side
XB2A1 ba b2a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB2A2 ba b2a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB2B1 bb b2b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB2B2 bb b2b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XS2 ba bb b2a b2b cap2 c2b vdd vss galtone_capswitch
* cap3: four units a side
XB3A1 ba b3a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB3A2 ba b3a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB3A3 ba b3a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB3A4 ba b3a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB3B1 bb b3b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB3B2 bb b3b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB3B3 bb b3b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB3B4 bb b3b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XS3 ba bb b3a b3b cap3 c3b vdd vss galtone_capswitch
* cap4: eight units a side
XB4A1 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4A2 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4A3 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4A4 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4A5 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4A6 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4A7 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4A8 ba b4a sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B1 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B2 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B3 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B4 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B5 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B6 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B7 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XB4B8 bb b4b sky130_fd_pr__cap_mim_m3_1 w=5.23 l=5.23
XS4 ba bb b4a b4b cap4 c4b vdd vss galtone_capswitch

* wire loads
* bank nodes: wiring and the units' bottom plates, about 1% of the bank a side
Cwba ba vss 30f
Cwbb bb vss 30f
Cwop op vss 2f
Cwon on vss 2f
.ends

* Common-mode feedback of the replica bank: galtone_cmfb with its tails at L 8 (0.6 of their
* current, 36 nA a sense device), so the loop crosses at 0.6 of the filter cell's gm over the same
* Miller capacitors. Bank above vcm raises vcmfb, so the OTA's loads source less.
.subckt galtone_tune_cmfb outp outn vcm vcmfb vbn vdd vss
XM1 sense outp sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 vcmfb vcm sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 sense outn sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 vcmfb vcm sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7 sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 vcmfb sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cws sense vss 1f
Cwa sa vss 1f
Cwb sb vss 1f
.ends

* Replica OTA: galtone_ota at half scale, one finger of each device; its common-mode Miller
* capacitors sit on the bank (galtone_tune). XM1 on inp drains into outn, so outp follows inp.
.subckt galtone_tune_ota inp inn outp outn vcmfb vbn vdd vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 ad=1.55 as=1.55 pd=11.28 ps=11.28
XM4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=4 ad=1.55 as=1.55 pd=11.28 ps=11.28
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwt tail vss 1f
.ends

* Comparator gain stage: NMOS pair in weak inversion (W/L 8 at 0.29 uA a side, gm/ID near 25) on
* xhigh-po loads of 630 kOhm; the 0.18 V drop sets a gain near 5 and leaves the outputs near vdd,
* and the load with 20 fF sets a 15 ns pole. Tail 0.6 of a galtone_ota tail finger.
.subckt galtone_tune_amp inp inn outp outn nb vdd vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 vdd outn vss sky130_fd_pr__res_xhigh_po_0p35 l=170
XR2 vdd outp vss sky130_fd_pr__res_xhigh_po_0p35 l=170
Cwt tail vss 1f
Cwp outp vss 2f
Cwn outn vss 2f
.ends

* Minimum transmission gate
.subckt galtone_tune_tg a b on off vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp a off b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* Minimum inverter
.subckt galtone_tune_inv in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* Two-input NOR, out a b
.subckt galtone_tune_nor2 out a b vdd vss
XMna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.84 ps=3.84
XMpb out b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.84 ps=3.84
.ends

* Delay step: an L 2 inverter into the next one's gate and 4 fF of MOS gate
.subckt galtone_tune_slow in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc vss out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
