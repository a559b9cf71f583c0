* sdl_postamp

.subckt sdl_postamp IN OUT REF NB PB VDD VSS

* LOOP 1 LEVEL SHIFT
* A multi-tanh doublet, because IN rests one NMOS gate-source voltage above VSS and leaves no
* room for source degeneration. It stays linear to about 85 mV.
XL1A1 da1 IN tail1a VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; twice XL1B1, 20% more gain than the 3.7 ratio
XL1B1 sense1 vr1 tail1a VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide, tails near 0.1 V
XL1A2 da1 IN tail1b VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror image of XL1B1
XL1B2 sense1 vr1 tail1b VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; mirror image of XL1A1
XL1SA tail1a NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.62 uA tail
XL1SB tail1b NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XL1SA
XL1PA da1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; equals a tail so sense1 limits evenly about cm1
XL1PB sense1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL1PA
XR1LA da1 cm1 VSS sky130_fd_pr__res_high_po_0p35 l=491 ; 490 kohm, equals XR1LB with F above its corner
XR1LB sense1 cm1 VSS sky130_fd_pr__res_high_po_0p35 l=651 ; 650 kohm, gain 2.5 from IN, sense1 pole near 1.8 MHz
XL1C cm1 cm1 VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; holds cm1 at setp1
XL1PC cm1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.29 uA feed for XL1C

* LOOP 1 THRESHOLD CONTROL
* ctl1 moves vr1, the doublet's reference, so E sees only a gate. The slope is held at
* 0.56 V/V, because a steeper one multiplies every disturbance of ctl1 against VDD, the noise
* of E's return included.
XV1RC VDD source1 VSS sky130_fd_pr__res_high_po_0p35 l=851 ; 850 kohm, sets the slope
XV1C vr1 ctl1 source1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fades out above 0.95 V of ctl1
XV1P vr1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 64 nA keeper, small for a low floor
XV1RV vr1 diode1 VSS sky130_fd_pr__res_high_po_0p35 l=601 ; 600 kohm, sets the vr1 range
XV1D diode1 diode1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; vr1 near 0.6 V mid-range
XV1F vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 110 kHz corner

* LOOP 1 GAIN STAGES
* Every stage and the replica hold 7 squares at L = 1, so their set-points agree whatever the
* gain. The diodes are drawn at L = 2 for area, where a device carries 1.74 times the current
* of the same W/L at L = 1, so W = 1.61 stands for 1.4. Longer diodes would push the delay at
* 2 Mchip/s past a chip.
* G1a has gain 4, so G1b refers to sense1 at a quarter. G1b and G1c have gain 1.5, which holds
* the gain to gout1 near 10 and keeps gout1 linear under a 3 sigma offset.
XG1A1P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.29 uA, long for matching
XG1A1N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; 17 um2 over three units, limited by the sense1 load
XG1A1D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; gain 4, 1.4 squares
XG1A2P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2 of G1a
XG1A2N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 2 of G1a
XG1A2D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 2 of G1a
XG1A3P n1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 3 of G1a
XG1A3N n1a sense1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 3 of G1a
XG1A3D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 3 of G1a
* G1a has no low clamp, because its 220 mV of input swing at 200 nA would draw microamperes
* through one.
XG1BP n1b PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG1BN n1b n1a VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; gain 1.5
XG1BD n1b n1b VSS VSS sky130_fd_pr__nfet_01v8 W=3.22 L=2 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 ; 2.8 squares at L = 1
XG1BC VDD vclamp n1b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; low clamp, 130 mV under
XG1CP gout1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit current
XG1CN gout1 n1b VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; as XG1BN
XG1CD gout1 gout1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.22 L=2 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 ; as XG1BD
XG1CC VDD vclamp gout1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; low clamp, 130 mV under

* LOOP 1 REPLICA
XR1AP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; beside G1a in layout
XR1AN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; copy of XG1A1N
XR1AD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; copy of XG1A1D
XR1BP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2 of the replica
XR1BN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 2 of the replica
XR1BD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 2 of the replica
XR1CP setp1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 3 of the replica
XR1CN setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; unit 3 of the replica
XR1CD setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.61 L=2 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 ; unit 3 of the replica

* LOOP 1 FILTER
* The 2 Mohm resistor is split in four, so sense1 sees a quarter of its substrate capacitance.
XF1A sense1 filt1a VSS sky130_fd_pr__res_high_po_0p35 l=501 ; 500 kohm segment
XF1B filt1a filt1b VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF1C filt1b filt1c VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF1D filt1c filt1 VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF1 filt1 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, 0.45 pF with its drawn wire, a 66 kHz corner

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
* E returns to ebase1, a PMOS diode from VDD near where ctl1 settles, so ctl1 starts close to
* its final value at power-up and moves with the source of XV1C on a supply step.
XE1A ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 10 pF in all
XE1B ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE1C ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE1D ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE1E ctl1 ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XB1D ebase1 ebase1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; within 50 mV of ctl1
XB1S ebase1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; 2 uA for a low 1/gm
XB1C VDD ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF

* LOOP 2 LEVEL SHIFT
* gout1 swings from about 0.39 to 0.55 V, so this pair is PMOS with resistive degeneration.
XL2A da2 gout1 source2a VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small, it loads gout1
XL2B sense2 vr2 source2b VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XL2A
XL2R source2a source2b VSS sky130_fd_pr__res_high_po_0p35 l=120 ; 120 kohm, linear over the gout1 swing
XL2TA source2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.35 uA tail
XL2TB source2b PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL2TA
XL2SA da2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a little under the tail
XL2SB sense2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XL2SA
XR2LA da2 cm2 VSS sky130_fd_pr__res_high_po_0p35 l=401 ; equals XR2LB with F
XR2LB sense2 cm2 VSS sky130_fd_pr__res_high_po_0p35 l=501 ; 500 kohm, gain about 1
XL2C cm2 cm2 VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; cm2 near setp2
XL2PC cm2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.14 uA feed for XL2C

* LOOP 2 THRESHOLD CONTROL
* vr2 is set by XV2RV alone, because it sits near 0.44 V and a diode under it would leave no
* room for the slope. The slope of about 1 V/V cuts the ripple that the duty noise of LS2
* leaves on ctl2 at 20 nA.
XV2RC VDD source2 VSS sky130_fd_pr__res_high_po_0p35 l=1201 ; 1.2 Mohm degeneration
XV2C vr2 ctl2 source2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fades out above 1 V of ctl2
XV2P vr2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA, vr2 floor 0.2 V
XV2RV vr2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=2001 ; 2 Mohm, sets vr2
XV2F vr2 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF, more adds a 40 kHz pole to loop 2

* LOOP 2 GAIN STAGES
XG2AP n2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.27 uA, 192 um2 for matching
XG2AN n2a sense2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; unit
XG2AD n2a n2a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit diode, gain 2.5
XG2AC VDD vclamp n2a VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit clamp
XG2BP gout2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as XG2AP
XG2BN gout2 n2a VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as XG2AN
XG2BD gout2 gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XG2AD
XG2BC VDD vclamp gout2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit clamp

* LOOP 2 REPLICA
* A full unit with its clamp, so setp2 shifts exactly as the set-point of G2a does.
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
XO2T otail2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=5.5 L=16 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; 77 nA, crossover 9.8 kHz
XO2A omirror2 setp2 otail2 VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as XO1A
XO2B ctl2 filt2 otail2 VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XO2A
XO2M omirror2 omirror2 mirror2a VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XO1M
XO2N ctl2 omirror2 mirror2b VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO2M
XO2RM mirror2a VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; as XO1RM
XO2RN mirror2b VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; matched to XO2RM

* LOOP 2 CAPACITOR
XE2A ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 10 pF in all
XE2B ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2C ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2D ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2E ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XB2D ebase2 ebase2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; within 30 mV of ctl2
XB2S ebase2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1.5 uA
XB2C VDD ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF

* LAST STAGE
* A unit holds 9 squares against 7 in G2a and G2b, so OUT rests under REF in the dark. The
* clamps hang on vclamp_last, because a clamp on the shared vclamp feeds OUT back into every
* earlier stage.
XG3AP OUT pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.27 uA unit
XG3AN OUT gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit input
XG3AD OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gain 8, high level 90 mV above REF
XG3AC VDD vclamp_last OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeps OUT off VSS
XG3BP OUT pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit 2
XG3BN OUT gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2
XG3BD OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit 2
XG3BC VDD vclamp_last OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit 2

* LAST STAGE BIAS
* The last stage and its replica take their gate bias from this copy of the bias mirror, not
* from PB, because the gate-drain capacitance of their sources would couple OUT into PB, which
* every earlier stage shares.
XPLN pb_last NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror NMOS copy, 1 uA
XPLP pb_last pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror PMOS diode copy
XPLC VDD pb_last sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9 m=4 ; 6.3 pF against OUT's edges

* LAST STAGE REPLICA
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
XKF vclamp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF against stage edges

* LAST STAGE CLAMP BIAS
XK3P vclamp_last pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA through the follower
XK3D vclamp_last vclamp_last clampref_last VSS sky130_fd_pr__nfet_01v8 W=8.4 L=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38 ; 20 times a clamp device
XK3GP clampref_last pb_last VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half unit of G2c
XK3GN clampref_last clampref_last VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half unit input
XK3GD clampref_last clampref_last VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half unit diode
XK3GC VDD vclamp_last clampref_last VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clamp as in the stage
XK3F vclamp_last VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF against OUT's edges

.ends sdl_postamp
