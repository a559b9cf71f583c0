* sdl_tia

.subckt sdl_tia IN OUT NB PB HOLD_B VDD VSS

* GAIN STAGE
* Only one PMOS Vsg and the sink stack between the rails, so at ss_cold (1.62 V)
* the sink still has about 0.5 V across it at rest.
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; six times XM2 at one Vsg, sets the open-loop gain
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode load, 0.7 uA at rest
XM3 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; four bias diodes wide, 4.7 uA at the raised drain

* FEEDBACK
XRF OUT IN VSS sky130_fd_pr__res_high_po w=0.35 l=269.6 ; 270 kohm nominal, sets gain and noise
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, keeps the loop first-order with margin once XM2 cuts off

* AMBIENT CANCELLER
XRC VDD canceller_source VSS sky130_fd_pr__res_high_po_0p35 l=51 ; 50 kohm, flattens the canceller's transconductance above 0.2 uA
XMC IN ambient canceller_source VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 4 uA at ss_cold with its gate above 0.3 V
XCA VDD ambient sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; 10 pF, starts at VDD so the canceller starts off

* AMBIENT OTA
* The OTA senses the DC current in R_f as OUT against IN. Its OUT side pulls ambient up through
* a mirror eight times stronger than the one through which its IN side pulls it down. A signal
* that swings the OTA past its linear range then settles with R_f's current near zero at its
* minimum, not at its mean, so the diode load never has to take reverse current. With DC light
* about 90 mV stays on R_f, and in the dark the canceller rests off.
XOA side_in IN ota_tail VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOB side_out OUT ota_tail VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; also pulls ambient up when IN leaves the pair's range
* Each diode loses its switched part within the power-up window, so the mirrors then pass 16
* times the current.
XOD1 side_in side_in VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOE1 slow_in side_in VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; rest of the diode after the window
XOK1 side_in HOLD_B slow_in VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON1 ambient side_in VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter, then a 64th
XOD2 side_out side_out VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOE2 slow_out side_out VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XOK2 side_out HOLD_B slow_out VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2 up side_out VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice, then an eighth
XOPD up up VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPU ambient up VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AMBIENT OTA TAILS
* Slow, 13 nA in two segments, sets a crossover under 1 kHz with 10 pF. The fast tail is
* switched on for the power-up window, and near rest it is limited by headroom, not by PB.
XOS1 ota_tail PB slow1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOS2 slow1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOW ota_tail HOLD_B fast VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on during the power-up window
XOF fast PB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; up to 4 uA

.ends sdl_tia
