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
XR1LA da1 cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=491 ; 490 kohm, equals XR1LB in parallel with F above the F corner
XR1LB sense1 cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=651 ; 650 kohm, gain 2.5 from IN, sense1 pole near 1.8 MHz

* LOOP 1 LEVEL SHIFT COMMON NODE
* A copy of G1a with its input tied to its output, so sense1 rests at the G1a threshold.
XC1SP highc1 pgatec1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC1P cm1 cm1 highc1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC1N cm1 cm1 lowc1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC1SN lowc1 ngatec1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XC1D cm1 cm1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1RP pgatec1 pstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XC1CP pgatec1 highc1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC1RN ngatec1 nstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XC1CN ngatec1 lowc1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LOOP 1 THRESHOLD CONTROL
* ctl1 sets a current in XV1C that lifts vr1 through XV1RV and XV1D. vr1 is the doublet's
* reference, so the threshold falls with ctl1 and E sees only a gate. The slope is 0.56 V/V
* rather than 0.3 because the pattern moves the mean of IN at 200 nA and loop 1 follows it, so
* a steeper slope keeps ctl1 in a narrower band. It also centres ctl1 near 0.65 V, which is
* close to the OTA mirror and keeps its systematic offset small.
XV1RC VDD source1 VSS sky130_fd_pr__res_high_po w=0.35 l=851 ; 850 kohm degeneration, sets the 0.56 V/V slope
XV1C vr1 ctl1 source1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; control device, fades out above 0.95 V of ctl1
XV1P vr1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 64 nA keeps vr1 defined when XV1C is off, small for a low floor
XV1RV vr1 diode1 VSS sky130_fd_pr__res_high_po w=0.35 l=601 ; 600 kohm, sets the vr1 range
XV1D diode1 diode1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; diode, vr1 near 0.6 V at the middle of the range
XV1F vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, filters the noise of the control path above 110 kHz

* STARVING BIAS
* The starving gates hang on pstarve and nstarve, not on PB and NB. Their 3 Mohm feeds carry
* stage signal back, and on PB and NB it reached the TIA and the level shifts (stability at tt
* read loop margins of -13 and -17 degrees).
XSPN pstarve NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPD pstarve pstarve VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPF VDD pstarve sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XSNP nstarve PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSND nstarve nstarve VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=6 ad=0.725 as=0.725 pd=5.58 ps=5.58
XSNF nstarve VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LOOP 1 GAIN STAGES
* Current-starved push-pull inverters with an NMOS diode load. A starved stage with fixed
* branch currents has no gain, so each starving gate is fed through 3 Mohm and tied to its own
* drain by 1 pF. Above about 50 kHz each starving device then acts as a diode and the stage
* gains about 3, while PB and NB still set the current at DC.
XG1ASP high1a pgate1a VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1AP n1a sense1 high1a VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1AN n1a sense1 low1a VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG1ASN low1a ngate1a VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XG1AD n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG1ARP pgate1a pstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG1ACP pgate1a high1a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XG1ARN ngate1a nstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG1ACN ngate1a low1a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

XG1BSP high1b pgate1b VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1BP n1b n1a high1b VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1BN n1b n1a low1b VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG1BSN low1b ngate1b VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XG1BD n1b n1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG1BRP pgate1b pstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG1BCP pgate1b high1b sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XG1BRN ngate1b nstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG1BCN ngate1b low1b sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

XG1CSP high1c pgate1c VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1CP gout1 n1b high1c VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1CN gout1 n1b low1c VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG1CSN low1c ngate1c VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XG1CD gout1 gout1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG1CRP pgate1c pstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG1CCP pgate1c high1c sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XG1CRN ngate1c nstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG1CCN ngate1c low1c sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LOOP 1 REPLICA
* The gate networks carry no DC current and are left out of the replicas.
XR1SP highr1 pstarve VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1P setp1 setp1 highr1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1N setp1 setp1 lowr1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR1SN lowr1 nstarve VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR1D setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LOOP 1 FILTER
* The 2 Mohm resistor is split in four so that sense1 sees a quarter of its substrate
* capacitance.
XF1A sense1 filt1a VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; 500 kohm segment
XF1B filt1a filt1b VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF1C filt1b filt1c VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF1D filt1c filt1 VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF1 filt1 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF, with the OTA gate the corner is 66 kHz

* LOOP 1 OTA
* The mirror is degenerated so that its mismatch refers to the input at 30 to 40%, and
* the tail is small because the steep control slope and the LS1 gain of 2.5 would otherwise
* put the crossover above 18 kHz.
XO1T otail1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=6.4 L=16 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; about four times the old 42 nA, so E slews from VDD faster
XO1A omirror1 setp1 osource1a VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, 400 um2 for 0.4 mV pair sigma
XO1B ctl1 filt1 osource1b VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XO1A
XO1SA osource1a otail1 VSS sky130_fd_pr__res_high_po w=0.35 l=1001
XO1SB osource1b otail1 VSS sky130_fd_pr__res_high_po w=0.35 l=1001
XO1M omirror1 omirror1 mirror1a VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long mirror
XO1N ctl1 omirror1 mirror1b VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO1M
XO1RM mirror1a VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3001 ; 3 Mohm, mirror gm falls to 30 to 40%
XO1RN mirror1b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3001 ; matched to XO1RM

* LOOP 1 CAPACITOR
* XV1C refers to.
XE1A ctl1 VDD sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 ; 1.65 pF
XE1B ctl1 VDD sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 ; 1.65 pF
XE1C ctl1 VDD sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3 ; 2.2 pF, 10 pF in all, every unit to VDD as XV1C refers to VDD
XE1D ctl1 VDD sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3 ; 2.2 pF, 10 pF in all, every unit to VDD as XV1C refers to VDD
XE1E ctl1 VDD sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3 ; 2.2 pF, 10 pF in all, every unit to VDD as XV1C refers to VDD

* LOOP 2 LEVEL SHIFT
* PMOS pair with resistive degeneration, since gout1 falls close to VSS when G1c limits.
XL2A da2 gout1 source2a VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small, it loads gout1
XL2B sense2 vr2 source2b VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XL2A
XL2R source2a source2b VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 120 kohm, linear over the limited gout1 swing
XL2TA source2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.35 uA tail
XL2TB source2b PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL2TA
XL2SA da2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks a little less than the tail
XL2SB sense2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XL2SA
XR2LA da2 cm2 VSS sky130_fd_pr__res_high_po w=0.35 l=401 ; equals XR2LB in parallel with F
XR2LB sense2 cm2 VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; 500 kohm, gain about 1 from gout1

* LOOP 2 LEVEL SHIFT COMMON NODE
* A copy of G2a, as for loop 1.
XC2SP highc2 pgatec2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC2P cm2 cm2 highc2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2N cm2 cm2 lowc2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC2SN lowc2 ngatec2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XC2D cm2 cm2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2RP pgatec2 pstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XC2CP pgatec2 highc2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2RN ngatec2 nstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XC2CN ngatec2 lowc2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LOOP 2 THRESHOLD CONTROL
* vr2 sits near 0.44 V, within a diode drop of ground, so a diode under XV2RV would leave no
* room for a steep slope. The resistor alone gives about 1 V/V. At 20 nA LS2 sees a limited
* waveform whose duty moves with the input noise, and ctl2 follows its mean, so the ripple on
* ctl2 falls in proportion to the slope.
XV2RC VDD source2 VSS sky130_fd_pr__res_high_po w=0.35 l=1201 ; 1.2 Mohm degeneration, slope about 1 V/V at ctl2 = 0.7 V
XV2C vr2 ctl2 source2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; control device, fades out above 1 V of ctl2
XV2P vr2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.1 uA, floor of vr2 near 0.2 V
XV2RV vr2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2001 ; 2 Mohm, sets vr2 and the slope
XV2F vr2 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF, a larger one adds a pole at 40 kHz to loop 2

* LOOP 2 GAIN STAGES
XG2ASP high2a pgate2a VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2AP gout2 sense2 high2a VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2AN gout2 sense2 low2a VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG2ASN low2a ngate2a VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XG2AD gout2 gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2ARP pgate2a pstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG2ACP pgate2a high2a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XG2ARN ngate2a nstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG2ACN ngate2a low2a sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

XG2BSP high2b pgate2b VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2BP OUT gout2 high2b VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2BN OUT gout2 low2b VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG2BSN low2b ngate2b VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XG2BD OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2BRP pgate2b pstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG2BCP pgate2b high2b sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XG2BRN ngate2b nstarve VSS sky130_fd_pr__res_high_po w=0.35 l=3001
XG2BCN ngate2b low2b sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* LOOP 2 REPLICA
XR2SP highr2 pstarve VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2P setp2 setp2 highr2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR2N setp2 setp2 lowr2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2SN lowr2 nstarve VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR2D setp2 setp2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT REPLICA
XR3SP highr3 pstarve VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3P REF REF highr3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR3N REF REF lowr3 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR3SN lowr3 nstarve VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=6.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR3D REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LOOP 2 FILTER
XF2A sense2 filt2a VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; 500 kohm segment
XF2B filt2a filt2b VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF2C filt2b filt2c VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF2D filt2c filt2 VSS sky130_fd_pr__res_high_po w=0.35 l=501 ; segment
XF2 filt2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF

* LOOP 2 OTA
XO2T otail2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=16 ad=4.640 as=4.640 pd=32.58 ps=32.58 ; about three times the old 77 nA, for slew
XO2A omirror2 setp2 osource2a VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as XO1A
XO2B ctl2 filt2 osource2b VDD sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XO2A
XO2SA osource2a otail2 VSS sky130_fd_pr__res_high_po w=0.35 l=551
XO2SB osource2b otail2 VSS sky130_fd_pr__res_high_po w=0.35 l=551
XO2M omirror2 omirror2 mirror2a VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XO1M
XO2N ctl2 omirror2 mirror2b VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO2M
XO2RM mirror2a VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3001 ; as XO1RM
XO2RN mirror2b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3001 ; matched to XO2RM

* LOOP 2 CAPACITOR
XE2A ctl2 VDD sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 ; 1.65 pF
XE2B ctl2 VDD sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 ; 1.65 pF
XE2C ctl2 VDD sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3 ; 2.2 pF, 10 pF in all, every unit to VDD as XV1C refers to VDD
XE2D ctl2 VDD sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3 ; 2.2 pF, 10 pF in all, every unit to VDD as XV1C refers to VDD
XE2E ctl2 VDD sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3 ; 2.2 pF, 10 pF in all, every unit to VDD as XV1C refers to VDD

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
Cwire_gout2 gout2 VSS 3f
Cwire_setp2 setp2 VSS 5f
Cwire_out OUT VSS 5f
Cwire_ref REF VSS 5f

.ends sdl_postamp
