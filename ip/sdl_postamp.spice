* sdl_postamp

.subckt sdl_postamp IN OUT REF NB PB VDD VSS

* LOOP 1 LEVEL SHIFT
* IN rests at an NMOS gate-source voltage, so no device gated by IN has room for source
* degeneration. A multi-tanh doublet keeps its tails at vr1 minus one gate-source voltage and
* stays linear to about 110 mV without a resistor drop.
XL1A1 da1 IN tail1a VSS sky130_fd_pr__nfet_01v8 W=37 L=0.5 ad=10.73 as=10.73 pd=74.58 ps=74.58 ; 3.7 times XL1B1, sets the doublet offset
XL1B1 sense1 vr1 tail1a VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide for a low gate-source voltage, tails near 0.13 V
XL1A2 da1 IN tail1b VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror image of XL1B1
XL1B2 sense1 vr1 tail1b VSS sky130_fd_pr__nfet_01v8 W=37 L=0.5 ad=10.73 as=10.73 pd=74.58 ps=74.58 ; mirror image of XL1A1
XL1SA tail1a NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.55 uA tail
XL1SB tail1b NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XL1SA
XL1PA da1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2.6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches the tail current, so cm1 carries only its own feed
XL1PB sense1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2.6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL1PA
XR1LA da1 cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=401 ; 400 kohm, equals XR1LB in parallel with F above the F corner
XR1LB sense1 cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; 500 kohm, gain about 2 from IN
XL1C cm1 cm1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same current density as a gain stage, cm1 near setp1
XL1PC cm1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.29 uA feed for XL1C

* LOOP 1 THRESHOLD CONTROL
* ctl1 sets a current in XV1C that lifts vr1 through XV1RV and XV1D. vr1 is the doublet's
* reference, so the threshold moves about 0.3 V/V (falling with ctl1) and E sees only a gate.
XV1RC VDD source1 VSS sky130_fd_pr__res_high_po w=0.35 l=2005 ; 2 Mohm degeneration, sets the control slope
XV1C vr1 ctl1 source1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; control device, off above about 0.9 V of ctl1
XV1P vr1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA keeps vr1 defined when XV1C is off
XV1RV vr1 diode1 VSS sky130_fd_pr__res_high_po w=0.35 l=601 ; 600 kohm, sets the vr1 range
XV1D diode1 diode1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; diode, vr1 near 0.6 V at the middle of the range
XV1F vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, filters the noise of the control path above 110 kHz

* LOOP 1 GAIN STAGES
* Each gain stage is an NMOS input with a PMOS source and an NMOS diode (gain = W ratio,
* set-point = an NMOS gate-source voltage). Two devices in the stack fit 1.62 V, where a
* starved inverter with a PMOS input does not. G1a is three units in parallel for matching.
XG1A1P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.29 uA unit, long for current matching
XG1A1N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 15 um2 over three units, 0.9 mV sigma
XG1A1D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gain 2.5 by W ratio
XG1A2P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2 of G1a
XG1A2N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit 2 of G1a
XG1A2D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2 of G1a
XG1A3P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 3 of G1a
XG1A3N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit 3 of G1a
XG1A3D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 3 of G1a
* G1a carries no low clamp because its input swings 220 mV at 200 nA and the clamp would
* then draw microamperes. Its output falls to about 30 mV instead.
XG1BP n1b PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG1BN n1b n1a VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit, same density as G1a
XG1BD n1b n1b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode
XG1BC VDD vclamp n1b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; low clamp about 130 mV under the set-point
XG1CP gout1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG1CN gout1 n1b VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit, same density as G1a
XG1CD gout1 gout1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode
XG1CC VDD vclamp gout1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; low clamp about 130 mV under the set-point

* LOOP 1 REPLICA
XR1AP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of G1a, beside it in layout
XR1AN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; copy of XG1A1N
XR1AD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XG1A1D
XR1BP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2 of the replica
XR1BN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit 2 of the replica
XR1BD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2 of the replica
XR1CP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 3 of the replica
XR1CN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit 3 of the replica
XR1CD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 3 of the replica

* LOOP 1 FILTER
* The 2 Mohm resistor is split in four so that sense1 sees a quarter of its substrate
* capacitance.
XF1A sense1 filt1a VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; 500 kohm segment
XF1B filt1a filt1b VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF1C filt1b filt1c VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF1D filt1c filt1 VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF1 filt1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, F corner 40 kHz

* LOOP 1 OTA
XO1T otail1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.14 uA tail, about 1.5 uS and 14 mV/us on E
XO1A omirror1 setp1 otail1 VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, 200 um2 for 0.6 mV pair sigma
XO1B ctl1 filt1 otail1 VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XO1A
XO1M omirror1 omirror1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long mirror, low gm so its mismatch refers small
XO1N ctl1 omirror1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO1M

* LOOP 1 CAPACITOR
XE1A ctl1 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; 2.5 pF unit of E, 10 pF in all
XE1B ctl1 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; unit of E
XE1C ctl1 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; unit of E
XE1D ctl1 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; unit of E

* LOOP 2 LEVEL SHIFT
* gout1 swings from about 0.37 to 0.56 V, so this pair is PMOS with resistive degeneration.
XL2A da2 gout1 source2a VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small, it loads gout1
XL2B sense2 vr2 source2b VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XL2A
XR2D source2a source2b VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 120 kohm, linear over the limited gout1 swing
XL2TA source2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.35 uA tail
XL2TB source2b PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL2TA
XL2SA da2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks a little less than the tail
XL2SB sense2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XL2SA
XR2LA da2 cm2 VSS sky130_fd_pr__res_high_po w=0.35 l=401 ; equals XR2LB in parallel with F
XR2LB sense2 cm2 VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; 500 kohm, gain about 1 from gout1
XL2C cm2 cm2 VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; cm2 near setp2
XL2PC cm2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.14 uA feed for XL2C

* LOOP 2 THRESHOLD CONTROL
XV2RC VDD source2 VSS sky130_fd_pr__res_high_po w=0.35 l=801 ; 800 kohm, steeper than loop 1 because XL2A has less gain
XV2C vr2 ctl2 source2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; control device
XV2P vr2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA keeps vr2 defined
XV2RV vr2 diode2 VSS sky130_fd_pr__res_high_po w=0.35 l=301 ; 300 kohm, vr2 range
XV2D diode2 diode2 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; low density, vr2 near 0.47 V
XV2F vr2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, as XV1F

* LOOP 2 GAIN STAGES
XG2AP n2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG2AN n2a sense2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit
XG2AD n2a n2a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode
XG2AC VDD vclamp n2a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit clamp
XG2BP gout2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG2BN gout2 n2a VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit
XG2BD gout2 gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode
XG2BC VDD vclamp gout2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit clamp

* LOOP 2 REPLICA
XR2P setp2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half unit, 0.14 uA
XR2N setp2 setp2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; half of the unit input
XR2D setp2 setp2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of the unit diode
XR2C VDD vclamp setp2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clamp as in G2a

* LOOP 2 FILTER
XF2A sense2 filt2a VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; 500 kohm segment
XF2B filt2a filt2b VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF2C filt2b filt2c VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF2D filt2c filt2 VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF2 filt2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF

* LOOP 2 OTA
XO2T otail2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=7 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.25 uA tail, more gm for the lower LS2 gain
XO2A omirror2 setp2 otail2 VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as XO1A
XO2B ctl2 filt2 otail2 VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XO2A
XO2M omirror2 omirror2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XO1M
XO2N ctl2 omirror2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO2M

* LOOP 2 CAPACITOR
XE2A ctl2 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; 2.5 pF unit of E
XE2B ctl2 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; unit of E
XE2C ctl2 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; unit of E
XE2D ctl2 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; unit of E

* OUTPUT STAGE
* The last stage has no diode. XON1 pulls down from gout2 and XOP1, XOP2 pull up through a
* mirror fed from n2a, one stage earlier and of opposite phase. At rest the pull-down is twice
* the pull-up, so swing sits low in the dark and the inverters draw no current.
XOX mirror n2a VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 ; quarter of a unit input
XOD mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror diode
XOP1 swing mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XOD
XOP2 swing mirror VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XOD, pull-up ratio 2
XON1 swing gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit input, 0.2 uA at rest
XI1P drive swing VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small inverter on the slow node
XI1N drive swing VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XI2P OUT drive VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the comparator and its wire
XI2N OUT drive VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of XI2P for equal edges

* OUTPUT REPLICA
XR3P REF PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA
XR3N REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; unit input density, REF at the XON1 threshold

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

* WIRE LOADS
Cwire_sense1 sense1 VSS 10f
Cwire_da1 da1 VSS 3f
Cwire_vr1 vr1 VSS 3f
Cwire_n1a n1a VSS 3f
Cwire_n1b n1b VSS 3f
Cwire_gout1 gout1 VSS 10f
Cwire_setp1 setp1 VSS 5f
Cwire_sense2 sense2 VSS 10f
Cwire_da2 da2 VSS 3f
Cwire_vr2 vr2 VSS 3f
Cwire_n2a n2a VSS 3f
Cwire_gout2 gout2 VSS 3f
Cwire_setp2 setp2 VSS 5f
Cwire_mirror mirror VSS 2f
Cwire_swing swing VSS 2f
Cwire_drive drive VSS 2f
Cwire_out OUT VSS 5f
Cwire_ref REF VSS 5f

.ends sdl_postamp
