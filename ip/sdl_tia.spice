* sdl_tia

.subckt sdl_tia IN OUT NB VDD VSS

* GAIN STAGE
* Only one PMOS Vsg and the sink stack between the rails, so at ss_cold (1.62 V)
* the sink still has about 0.5 V across it at rest.
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; six times XM2 at one Vsg, sets the open-loop gain
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode load, 0.7 uA at rest
XM3 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; four bias diodes wide, 4.7 uA at the raised drain

* FEEDBACK
XRF OUT IN VSS sky130_fd_pr__res_high_po w=0.35 l=269.6 ; 270 kohm nominal, sets gain and noise
XCF OUT IN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, keeps the loop first-order with margin once XM2 cuts off

.ends sdl_tia
