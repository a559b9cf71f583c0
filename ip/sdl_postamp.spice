* sdl_postamp

.subckt sdl_postamp IN OUT OUTB NB PB VDD VSS

* LOOP 1 LEVEL SHIFT
* The source resistor carries only the signal, because each side has its own tail. IN rests
* one NMOS gate-source voltage above VSS and leaves no room for a DC drop at the sources.
XL1A sense1b IN tail1a VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for a low gate-source voltage
XL1B sense1 vr1 tail1b VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XL1A
XL1R tail1a tail1b VSS sky130_fd_pr__res_high_po_0p35 l=301 ; 300 kohm, linear over the 200 nA swing of IN
XL1SA tail1a NB VSS VSS sky130_fd_pr__nfet_01v8 W=3.6 L=4 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; 0.54 uA tail
XL1SB tail1b NB VSS VSS sky130_fd_pr__nfet_01v8 W=3.6 L=4 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; copy of XL1SA
XL1PA sense1b pload1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; up to 0.75 uA, past a tail at every corner
XL1PB sense1 pload1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; copy of XL1PA
XR1LA sense1b cm1 VSS sky130_fd_pr__res_high_po_0p35 l=1201 ; 1.2 Mohm, gain 3.2 to sense1 - sense1b beside F1
XR1LB sense1 cm1 VSS sky130_fd_pr__res_high_po_0p35 l=1201 ; matched to XR1LA

* LOOP 1 COMMON MODE
* cm1 is the mean of sense1 and sense1b. This pair holds it at setp1 through the PMOS sources,
* because a sources-to-tails mismatch of 2% would move it 10 mV through the loads.
XC1A VDD cm1 cmtail1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1B pload1 setp1 cmtail1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XC1A
XC1S cmtail1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 0.3 uA, so the pair is near balance with the sources at a tail
XC1D pload1 pload1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.8 L=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; half the tail at balance

* LOOP 1 THRESHOLD CONTROL
* ctl1 moves vr1, the reference of LS1, so E sees only a gate. The slope is held at
* 0.56 V/V, because a steeper one multiplies every disturbance of ctl1 against VDD, the noise
* of E's return included.
XV1RC VDD source1 VSS sky130_fd_pr__res_high_po_0p35 l=851 ; 850 kohm, sets the slope
XV1C vr1 ctl1 source1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fades out above 0.95 V of ctl1
XV1P vr1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 64 nA keeper, small for a low floor
XV1RV vr1 diode1 VSS sky130_fd_pr__res_high_po_0p35 l=601 ; 600 kohm, sets the vr1 range
XV1D diode1 diode1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; tracks the rest level of IN
XV1F vr1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 110 kHz corner

* LOOP 1 REPLICA
* A copy of G1a with its inputs tied to its outputs. It sets the common mode of sense1 and
* sense1b, and takes up what the sources and tails of LS1 differ by.
XR1T top_r1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XR11P setp1 setp1 top_r1 top_r1 sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR11N setp1 setp1 bottom_r1 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR11D setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR12P setp1 setp1 top_r1 top_r1 sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR12N setp1 setp1 bottom_r1 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR12D setp1 setp1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1S bottom_r1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* LOOP 1 GAIN PAIRS
* Each pair shares one starving device to each rail, so the shared nodes are virtual grounds
* for the difference and each side gains (gm_p + gm_n)/gm_d, about 2. The PMOS inputs sit in
* a well tied to the shared node, which buys headroom at ss_cold. G1a to G1c carry 4 um2
* diodes and G1a inputs at L 1, because their mismatch reaches the input through at most two
* pairs.
XG1AT top_g1a PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 0.6 uA for both sides
XG1A1P n1ab sense1 top_g1a top_g1a sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, weak inversion at ss_cold
XG1A1N n1ab sense1 bottom_g1a VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1A1D n1ab n1ab VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the common mode with 0.15 uA
XG1A2P n1a sense1b top_g1a top_g1a sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1A2N n1a sense1b bottom_g1a VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1A2D n1a n1a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1AS bottom_g1a NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 0.3 uA, half the PMOS, for a gain of about 2

XG1BT top_g1b PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XG1B1P n1bb n1a top_g1b top_g1b sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1B1N n1bb n1a bottom_g1b VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1B1D n1bb n1bb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1B2P n1b n1ab top_g1b top_g1b sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1B2N n1b n1ab bottom_g1b VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1B2D n1b n1b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1BS bottom_g1b NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

XG1CT top_g1c PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XG1C1P gout1b n1b top_g1c top_g1c sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1C1N gout1b n1b bottom_g1c VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1C1D gout1b gout1b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1C2P gout1 n1bb top_g1c top_g1c sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1C2N gout1 n1bb bottom_g1c VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1C2D gout1 gout1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1CS bottom_g1c NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* LOOP 1 FILTERS
* Each 3 Mohm resistor is split in four, so the sensed node sees a quarter of its substrate
* capacitance.
XF1A sense1 filt1a VSS sky130_fd_pr__res_high_po_0p35 l=751 ; 750 kohm segment
XF1B filt1a filt1b VSS sky130_fd_pr__res_high_po_0p35 l=751 ; segment
XF1C filt1b filt1c VSS sky130_fd_pr__res_high_po_0p35 l=751 ; segment
XF1D filt1c filt1 VSS sky130_fd_pr__res_high_po_0p35 l=751 ; segment
XF1 filt1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, about 1.2 pF with the OTA gate, a 44 kHz corner
XF1E sense1b filtb1a VSS sky130_fd_pr__res_high_po_0p35 l=751 ; matched to XF1A
XF1F filtb1a filtb1b VSS sky130_fd_pr__res_high_po_0p35 l=751 ; segment
XF1G filtb1b filtb1c VSS sky130_fd_pr__res_high_po_0p35 l=751 ; segment
XF1H filtb1c filt1n VSS sky130_fd_pr__res_high_po_0p35 l=751 ; segment
XF1N filt1n VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matched to XF1

* LOOP 1 OTA
* The mirror is degenerated so that its mismatch refers to the input at 30 to 40%. The
* pair's well is tied to otail1, which keeps its tail near saturation at ss_cold.
XO1T otail1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.1 L=16 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; 39 nA, crossover 10 to 15 kHz
XO1A omirror1 filt1n otail1 otail1 sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, 400 um2 for 0.4 mV pair sigma
XO1B ctl1 filt1 otail1 otail1 sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XO1A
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
XB1D ebase1 ebase1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; near where ctl1 settles
XB1S ebase1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=6.4 L=4 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; 1 uA, so the OTA current moves ebase1 little
XB1C VDD ebase1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=4 ; 4 pF against the edges that the drawn wire couples in

* LOOP 2 LEVEL SHIFT
* gout1 and gout1b rest near 0.58 V, so this pair is PMOS with resistive degeneration. Its
* tails come from the common-mode pair below.
XL2A sense2b gout1 source2a source2a sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small, since it loads gout1
XL2B sense2 gout1b source2b source2b sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XL2A
XL2R source2a source2b VSS sky130_fd_pr__res_high_po_0p35 l=101 ; 100 kohm, since gout1 limits ahead of LS2
XL2TA source2a pload2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.3 uA at balance, up to 0.6
XL2TB source2b pload2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XL2TA
XL2SA sense2b NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a few nA, so the trim takes a whole tail
XL2SB sense2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copy of XL2SA
XR2LA sense2b cm2 VSS sky130_fd_pr__res_high_po_0p35 l=301 ; 300 kohm, so a limited sense2 swings 90 mV, which keeps OTA2 out of slewing
XR2LB sense2 cm2 VSS sky130_fd_pr__res_high_po_0p35 l=301 ; matched to XR2LA

* LOOP 2 COMMON MODE
* As in loop 1, the pair sets the tails and the sinks are fixed, so the tails can always
* outrun the sinks and the trim. With the sinks set by this pair, a sample at ss_cold with
* the trim off held cm2 near VDD and OTA2 cut off.
XC2A VDD cm2 cmtail2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2B pload2 setp2 cmtail2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XC2A
XC2S cmtail2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; 0.3 uA
XC2D pload2 pload2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.8 L=4 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; half the tail at balance

* LOOP 2 TRIM
* ctl2 sets the current that XT2A takes from sense2b against the fixed copy XT2B on sense2.
* Between them they take LS2's whole tail, in weak inversion, so ctl2 moves little while loop 2
* follows the pattern. XT2B has a gate diode of its own, away from the E return.
XT2A sense2b ctl2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 uA with ctl2 at ebase2
XT2B sense2 trimref2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XT2A

* LOOP 2 REPLICA
XR2T top_r2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XR21P setp2 setp2 top_r2 top_r2 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR21N setp2 setp2 bottom_r2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR21D setp2 setp2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XR22P setp2 setp2 top_r2 top_r2 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR22N setp2 setp2 bottom_r2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR22D setp2 setp2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XR2S bottom_r2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* LOOP 2 GAIN PAIRS
XG2AT top_g2a PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XG2A1P n2ab sense2 top_g2a top_g2a sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2A1N n2ab sense2 bottom_g2a VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2A1D n2ab n2ab VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG2A2P n2a sense2b top_g2a top_g2a sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2A2N n2a sense2b bottom_g2a VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2A2D n2a n2a VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG2AS bottom_g2a NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

XG2BT top_g2b PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XG2B1P n2bb n2a top_g2b top_g2b sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2B1N n2bb n2a bottom_g2b VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2B1D n2bb n2bb VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG2B2P n2b n2ab top_g2b top_g2b sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2B2N n2b n2ab bottom_g2b VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2B2D n2b n2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG2BS bottom_g2b NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

XG2CT top_g2c PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XG2C1P gout2b n2b top_g2c top_g2c sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2C1N gout2b n2b bottom_g2c VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2C1D gout2b gout2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG2C2P gout2 n2bb top_g2c top_g2c sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2C2N gout2 n2bb bottom_g2c VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2C2D gout2 gout2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG2CS bottom_g2c NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* LOOP 2 FILTERS
XF2A sense2 filt2a VSS sky130_fd_pr__res_high_po_0p35 l=501 ; 500 kohm segment
XF2B filt2a filt2b VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2C filt2b filt2c VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2D filt2c filt2 VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2 filt2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, about 2.1 pF with the OTA gate and wire, a 38 kHz corner
XF2E sense2b filtb2a VSS sky130_fd_pr__res_high_po_0p35 l=501 ; matched to XF2A
XF2F filtb2a filtb2b VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2G filtb2b filtb2c VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2H filtb2c filt2n VSS sky130_fd_pr__res_high_po_0p35 l=501 ; segment
XF2N filt2n VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; matched to XF2

* LOOP 2 OTA
XO2T otail2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the least tail that the kit models at ss, so ctl2 follows the pattern and noise little
XO2A omirror2 filt2n otail2 otail2 sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as XO1A
XO2B ctl2 filt2 otail2 otail2 sky130_fd_pr__pfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matched to XO2A
XO2M omirror2 omirror2 mirror2a VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XO1M
XO2N ctl2 omirror2 mirror2b VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XO2M
XO2RM mirror2a VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; as XO1RM
XO2RN mirror2b VSS VSS sky130_fd_pr__res_high_po_0p35 l=3001 ; matched to XO2RM

* LOOP 2 CAPACITOR
* E returns to ebase2, a copy of the fixed trim device's gate, so ctl2 starts at a balanced
* trim and moves with VSS, as the trim devices do.
XE2A ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 10 pF in all
XE2B ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2C ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2D ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XE2E ctl2 ebase2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF
XB2D ebase2 ebase2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two copies of XT2B
XB2P ebase2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 0.6 uA, so OTA2's current moves ebase2 little
XB2C ebase2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=4 ; 4 pF, as XB1C
XB2E trimref2 trimref2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of XT2B
XB2Q trimref2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 0.15 uA, a narrow device carries about twice its share

* LAST PAIR
* Diodes four times wider than the other pairs' hold OUT and OUTB about 0.1 V lower, where
* the comparator's PMOS pair keeps its tail saturated at ss_cold.
XG3T top_g3 PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.8 L=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XG31P OUTB gout2 top_g3 top_g3 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG31N OUTB gout2 bottom_g3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG31D OUTB OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG32P OUT gout2b top_g3 top_g3 sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG32N OUT gout2b bottom_g3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG32D OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3S bottom_g3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends sdl_postamp
