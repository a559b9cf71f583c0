* sdl_postamp

.subckt sdl_postamp IN OUT REF NB PB VDD VSS

* LOOP 1 LEVEL SHIFT
* IN rests at an NMOS gate-source voltage, so no device gated by IN has room for source
* degeneration. A multi-tanh doublet keeps its tails at vr1 minus one gate-source voltage and
* stays linear to about 85 mV without a resistor drop.
XL1A1 da1 IN tail1a VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2 times XL1B1, 20% more gain than the 3.7 ratio for 85 mV of range
XL1B1 sense1 vr1 tail1a VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide for a low gate-source voltage, tails near 0.1 V
XL1A2 da1 IN tail1b VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror image of XL1B1
XL1B2 sense1 vr1 tail1b VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; mirror image of XL1A1
XL1SA tail1a NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.62 uA tail
XL1SB tail1b NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XL1SA
XL1PA da1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.62 uA, equal to a tail so sense1 limits evenly about cm1
XL1PB sense1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL1PA
XR1LA da1 cm1 VSS sky130_fd_pr__res_high_po_0p35 l=491 ; 490 kohm, equals XR1LB in parallel with F above the F corner
XR1LB sense1 cm1 VSS sky130_fd_pr__res_high_po_0p35 l=651 ; 650 kohm, gain 2.5 from IN, sense1 pole near 1.8 MHz
XL1C cm1 cm1 VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; cm1 at setp1 with only the XL1PC feed
XL1PC cm1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.29 uA feed for XL1C

* LOOP 1 THRESHOLD CONTROL
* ctl1 sets a current in XV1C that lifts vr1 through XV1RV and XV1D. vr1 is the doublet's
* reference, so the threshold falls with ctl1 and E sees only a gate. The slope is 0.56 V/V.
* A steeper slope holds ctl1 in a narrower band while the pattern moves the mean of IN, but
* it multiplies every disturbance of ctl1 against VDD as well, the noise of E's return among
* them, and at 2.9 V/V the noise row read 1.06 nA at ff_hot.
XV1RC VDD source1 VSS sky130_fd_pr__res_high_po_0p35 l=851 ; 850 kohm degeneration, sets the 0.56 V/V slope
XV1C vr1 ctl1 source1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; control device, fades out above 0.95 V of ctl1
XV1P vr1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 64 nA keeps vr1 defined when XV1C is off, small for a low floor
XV1RV vr1 diode1 VSS sky130_fd_pr__res_high_po_0p35 l=601 ; 600 kohm, sets the vr1 range
XV1D diode1 diode1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; diode, vr1 near 0.6 V at the middle of the range
XV1F vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, filters the noise of the control path above 110 kHz

* LOOP 1 GAIN STAGES
* Each gain stage is an NMOS input with a PMOS source and an NMOS diode (gain = W ratio,
* set-point = an NMOS gate-source voltage). G1a is three units in parallel for matching.
* Every stage and the replica hold 7 squares at L = 1 in total, so their set-points agree
* whatever the split. The diodes are drawn at L = 2 for area, and an L = 2 device carries
* 1.74 times the current of an L = 1 device of the same W/L, so W = 1.61 at L = 2 stands for
* 1.4 at L = 1. Longer diodes load the stage outputs enough to push the delay at 2 Mchip/s
* past a chip.
* G1a has gain 4 so that G1b refers to sense1 at a quarter. G1b and G1c have gain 1.5 to
* hold the gain to gout1 near 10, where a 3 sigma offset still leaves gout1 in its linear
* range and the transimpedance used to refer it does not collapse.
XG1A1P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.29 uA unit, long for current matching
XG1A1N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; 17 um2 over three units, the sense1 load sets the limit
XG1A1D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; 1.4 squares at L = 1, gain 4
XG1A2P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2 of G1a
XG1A2N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 2 of G1a
XG1A2D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 2 of G1a
XG1A3P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 3 of G1a
XG1A3N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 3 of G1a
XG1A3D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 3 of G1a
* G1a carries no low clamp because its input swings 220 mV at 200 nA and the clamp would
* then draw microamperes. Its output falls to about 30 mV instead.
XG1BP n1b PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG1BN n1b n1a VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; gain 1.5 split of the 7 squares
XG1BD n1b n1b VSS VSS sky130_fd_pr__nfet_01v8 W=3.22 L=2 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 ; 2.8 squares at L = 1
XG1BC VDD vclamp n1b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; low clamp about 130 mV under the set-point
XG1CP gout1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG1CN gout1 n1b VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; as XG1BN
XG1CD gout1 gout1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.22 L=2 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 ; as XG1BD
XG1CC VDD vclamp gout1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; low clamp about 130 mV under the set-point

* LOOP 1 REPLICA
XR1AP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of G1a, beside it in layout
XR1AN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; copy of XG1A1N
XR1AD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; copy of XG1A1D
XR1BP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2 of the replica
XR1BN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 2 of the replica
XR1BD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 2 of the replica
XR1CP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 3 of the replica
XR1CN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 3 of the replica
XR1CD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 3 of the replica

* LOOP 1 FILTER
* The 2 Mohm resistor is split in four so that sense1 sees a quarter of its substrate
* capacitance.
XF1A sense1 filt1a VSS sky130_fd_pr__res_high_po_0p35 l=501 ; 500 kohm segment
XF1B filt1a filt1b VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF1C filt1b filt1c VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF1D filt1c filt1 VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF1 filt1 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF drawn, 0.45 pF with the wire of the drawn postamp, a 66 kHz corner with the OTA gate

* LOOP 1 OTA
* The mirror is degenerated so that its mismatch refers to the input at 30 to 40%, and
* the tail is small because the control slope and the LS1 gain would otherwise put the
* crossover above 18 kHz.
XO1T otail1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.6 L=16 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 42 nA tail, crossover 13.6 kHz
XO1A omirror1 setp1 otail1 VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, 400 um2 for 0.4 mV pair sigma
XO1B ctl1 filt1 otail1 VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XO1A
XO1M omirror1 omirror1 mirror1a VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long mirror
XO1N ctl1 omirror1 mirror1b VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO1M
XO1RM mirror1a VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; 3 Mohm, mirror gm falls to 30 to 40%
XO1RN mirror1b VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; matched to XO1RM

* LOOP 1 CAPACITOR
* E returns to ebase1, a PMOS diode from VDD that sits within 50 mV of where ctl1 settles
* (6 mV at tt) and follows VDD. At power-up ctl1 starts close to its final value, which the
* 42 nA OTA tail would otherwise reach late, and a supply step moves ctl1 with the source of
* XV1C. The OTA's current flows through the diode, so the diode carries 2 uA to keep its
* 1/gm, and the ripple that the current leaves on ctl1, small. A copy of XV1RC in series
* would add to that ripple and to the error of ebase1 when NB moves.
XE1A ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 10 pF in all
XE1B ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE1C ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE1D ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE1E ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XB1D ebase1 ebase1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; within 50 mV of where ctl1 settles
XB1S ebase1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; 2 uA, so the OTA current drops little across the diode
XB1C VDD ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF

* LOOP 2 LEVEL SHIFT
* gout1 swings from about 0.39 to 0.55 V, so this pair is PMOS with resistive degeneration.
XL2A da2 gout1 source2a VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small, it loads gout1
XL2B sense2 vr2 source2b VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XL2A
XL2R source2a source2b VSS sky130_fd_pr__res_high_po_0p35 l=120 ; 120 kohm, linear over the limited gout1 swing
XL2TA source2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.35 uA tail
XL2TB source2b PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL2TA
XL2SA da2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks a little less than the tail
XL2SB sense2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XL2SA
XR2LA da2 cm2 VSS sky130_fd_pr__res_high_po_0p35 l=401 ; equals XR2LB in parallel with F
XR2LB sense2 cm2 VSS sky130_fd_pr__res_high_po_0p35 l=501 ; 500 kohm, gain about 1 from gout1
XL2C cm2 cm2 VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; cm2 near setp2
XL2PC cm2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.14 uA feed for XL2C

* LOOP 2 THRESHOLD CONTROL
* vr2 sits near 0.44 V, within a diode drop of ground, so a diode under XV2RV would leave no
* room for a steep slope. The resistor alone gives about 1 V/V. At 20 nA LS2 sees a limited
* waveform whose duty moves with the input noise, and ctl2 follows its mean, so the ripple on
* ctl2 falls in proportion to the slope.
XV2RC VDD source2 VSS sky130_fd_pr__res_high_po_0p35 l=1201 ; 1.2 Mohm degeneration, slope about 1 V/V at ctl2 = 0.7 V
XV2C vr2 ctl2 source2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; control device, fades out above 1 V of ctl2
XV2P vr2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA, floor of vr2 near 0.2 V
XV2RV vr2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=2001 ; 2 Mohm, sets vr2 and the slope
XV2F vr2 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF, a larger one adds a pole at 40 kHz to loop 2

* LOOP 2 GAIN STAGES
XG2AP n2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.27 uA unit, 192 um2 for current matching
XG2AN n2a sense2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit
XG2AD n2a n2a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode, gain 2.5 by W ratio
XG2AC VDD vclamp n2a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit clamp
XG2BP gout2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as XG2AP
XG2BN gout2 n2a VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as XG2AN
XG2BD gout2 gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XG2AD
XG2BC VDD vclamp gout2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit clamp

* LOOP 2 REPLICA
* A full unit, so that its clamp shifts setp2 exactly as the G2a clamp shifts its set-point.
XR2P setp2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; copy of XG2AP
XR2N setp2 setp2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; copy of XG2AN
XR2D setp2 setp2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XG2AD
XR2C VDD vclamp setp2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; copy of XG2AC

* LOOP 2 FILTER
XF2A sense2 filt2a VSS sky130_fd_pr__res_high_po_0p35 l=501 ; 500 kohm segment
XF2B filt2a filt2b VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2C filt2b filt2c VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2D filt2c filt2 VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2 filt2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF

* LOOP 2 OTA
XO2T otail2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=5.5 L=16 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; 77 nA tail, crossover 9.8 kHz
XO2A omirror2 setp2 otail2 VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as XO1A
XO2B ctl2 filt2 otail2 VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XO2A
XO2M omirror2 omirror2 mirror2a VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XO1M
XO2N ctl2 omirror2 mirror2b VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO2M
XO2RM mirror2a VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; as XO1RM
XO2RN mirror2b VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; matched to XO2RM

* LOOP 2 CAPACITOR
* E returns to ebase2 as in loop 1, a plain diode at 1.5 uA.
XE2A ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 10 pF in all
XE2B ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2C ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2D ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2E ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XB2D ebase2 ebase2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; within 30 mV of where ctl2 settles
XB2S ebase2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1.5 uA
XB2C VDD ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF

* LAST STAGE
* G2c limits like the others and ends the postamp. Its W ratio of 8 puts the high level, with
* the input device off, about 90 mV above REF. Its low clamp hangs on vclamp_last, a clamp
* bias of its own from pb_last, because a clamp on the shared vclamp ties the highest-gain
* node to every other stage, and that feedback peaked the chain's gain near 20 kHz and
* tripled the noise row at ss_cold. Without a clamp OUT fell toward VSS, and its rise back
* over REF at 0.54 uA was slower than its fall by enough to widen every low pulse, most with
* the drawn wire load. A unit holds 9 squares against 7 in G2a and G2b, so with gout2 at
* setp2 OUT rests under REF in the dark, 100 mV at ss_cold but 27 mV at ff_hot. Loop 2 does not
* see the mismatch of G2a to G2c, which spreads that rest by about 40 mV sigma, so CHIP can rest
* high without light in a few samples.
XG3AP OUT pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.27 uA unit
XG3AN OUT gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit input
XG3AD OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit diode, gain 8
XG3AC VDD vclamp_last OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit clamp
XG3BP OUT pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit 2
XG3BN OUT gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2
XG3BD OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2
XG3BC VDD vclamp_last OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit 2

* The last stage and its replica take their gate bias from their own copy of the bias mirror,
* not from PB. OUT is the highest-gain node, and the gate-drain capacitance of its sources fed
* OUT back into PB, which every earlier stage shares, so the chain's gain sagged at 500 kHz and
* peaked near 30 kHz. A 1 Mohm low-pass from PB blocked that too, but at power-up its capacitor
* fed current back into PB and held it 33 mV above its settled level at 50 us at ss_cold, which
* starved every stage on PB while the loops came in.
XPLN pb_last NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the bias mirror's NMOS, 1 uA
XPLP pb_last pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the bias mirror's PMOS diode
XPLC VDD pb_last sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9 m=4 ; 6.3 pF, holds pb_last against OUT's edges

* LAST STAGE REPLICA
* REF is an exact copy of G2c with its input tied to its output. Nothing but the comparator
* gate loads it.
XR3AP REF pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; copy of XG3AP
XR3AN REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XG3AN
XR3AD REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of XG3AD
XR3AC VDD vclamp_last REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; copy of XG3AC
XR3BP REF pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit 2 of the replica
XR3BN REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2 of the replica
XR3BD REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2 of the replica
XR3BC VDD vclamp_last REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit 2 of the replica

* CLAMP BIAS
* vclamp sits one follower above a half-unit replica, so each clamp conducts about 5 nA at the
* set-point and takes over about 130 mV below it.
XKP vclamp PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA through the follower
XKD vclamp vclamp clampref VSS sky130_fd_pr__nfet_01v8 W=8.4 L=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 ; 20 times a clamp device
XKGP clampref PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half unit
XKGN clampref clampref VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half unit input
XKGD clampref clampref VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half unit diode
XKGC VDD vclamp clampref VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clamp as in the stages
XKF vclamp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, holds vclamp against the stage edges

* LAST STAGE CLAMP BIAS
* The same follower over a half unit of G2c, all from pb_last.
XK3P vclamp_last pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA through the follower
XK3D vclamp_last vclamp_last clampref_last VSS sky130_fd_pr__nfet_01v8 W=8.4 L=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 ; 20 times a clamp device
XK3GP clampref_last pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half unit
XK3GN clampref_last clampref_last VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half unit input
XK3GD clampref_last clampref_last VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half unit diode
XK3GC VDD vclamp_last clampref_last VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clamp as in the stage
XK3F vclamp_last VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, holds vclamp_last against the edges of OUT

.ends sdl_postamp
