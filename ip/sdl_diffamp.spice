.subckt sdl_diffamp INP INN OUT NB PB VDD VSS

* COUPLING
XC1 INP couple_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, kT/C share of the noise budget
XC2 INN couple_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; matches XC1

* INPUT PAIR
* The signal goes through one NMOS pair with a tail instead of two inverters. The tail rejects the
* diffusion tail before any gain, the pair stays odd for the one-sided swing of the lit TIA, and only
* four devices add noise within the current budget. The gates sit at the bias-inverter threshold,
* which leaves about 0.15 V on the tail and keeps the three-device stack inside 1.62 V.
XM1 mirror couple_p tail VSS sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; weak inversion at 1.45 uA, area for flicker
XM2 OUT couple_n tail VSS sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; matches XM1
XM3 tail tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; 12 times XM20, 2.9 uA at tt

* MIRROR
XR2 VDD degen_d VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, cuts the mirror noise to a few nV
XR3 VDD degen_o VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; matches XR2
XM4 mirror mirror degen_d VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; short L puts the mirror pole at 9.5 MHz, clear of OUT
XM5 OUT mirror degen_o VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches XM4

* OUTPUT LOAD
* OUT rests at ref, the Vgs of a diode at the NB density, which is where the postamp input expects it.
* The poly load keeps the 0.22 V swing linear.
XM6 ref ref VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; 0.77 uA at the NB density
XM7 ref PB VDD VDD sky130_fd_pr__pfet_01v8 W=5.6 L=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 ; 0.77 uA from PB, stiff enough for the signal current
XR1 OUT ref VSS sky130_fd_pr__res_high_po w=0.35 l=170 ; 170 kohm, sets the gain near 7
XC3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 ; 0.2 pF, with the 50 fF load puts the pole at 2.2 MHz

* BIAS INVERTER P
* The inverter has unity gain. The active resistor then sees equal and opposite swings at its ends
* and does not rectify the signal into a shift of the coupling node.
XM8 bias_p couple_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong inversion lifts the threshold for tail headroom
XM9 bias_p bias_p VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XM8 for a gain of 1
XM10 bias_p PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 170 nA, sets how fast XC1 charges at power-up
XM11 bias_p resistor_gate couple_p VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; active resistor, 1/50 of the replica

* BIAS INVERTER N
XM12 bias_n couple_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XM8
XM13 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XM9
XM14 bias_n PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XM10
XM15 bias_n resistor_gate couple_n VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XM11

* RESISTOR REPLICA
* XM18 carries the whole current of a copy of the bias inverter. Its source then sits at the threshold
* of XM8 and XM9, and each active resistor runs at 1/50 of the replica current density.
XM16 threshold threshold VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of XM8 with input tied to output
XM17 threshold threshold VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of XM9
XM18 resistor_gate resistor_gate threshold VSS sky130_fd_pr__nfet_01v8 W=25 L=5 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; sets the coupling corner near 5 kHz
XM19 resistor_gate PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XM10

* TAIL BIAS
* The tail current follows kT/q over the poly sheet resistance and holds the gain (pair gm times XR1)
* over corners. A tail copied from NB let the gain run from 5.6 at ff_hot to 8.2 at ss_cold.
XM20 tail_gate tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.25 uA, weak inversion like the pair
XM21 beta_drain tail_gate beta_source VSS sky130_fd_pr__nfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 8 times XM20, ln 8 of n kT/q across XR4
XR4 beta_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=290 ; 290 kohm, 0.25 uA at tt
XM22 tail_gate beta_drain VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long L for supply rejection, area for matching
XM23 beta_drain beta_drain VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XM22

* START-UP
* XM26 pulls the mirror gate down while tail_gate is low, and XM25 turns it off once the cell runs.
XM24 start PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 30 nA pull-up
XM25 start tail_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks far more than XM24 at 0.5 V
XM26 beta_drain start tail_gate VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off with start near VSS

.ends sdl_diffamp
