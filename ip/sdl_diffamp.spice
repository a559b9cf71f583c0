.subckt sdl_diffamp INP INN OUT NB PB VDD VSS

* COUPLING
* The NMOS and PMOS gates of each inverter are coupled and biased apart, so the PMOS source
* node can sit 0.4 V below VDD and ride the +0.32 V of common mode that the 2 uA row brings.
XC1P INP pmos_gate_p sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC1N INP nmos_gate_p sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2P INN pmos_gate_n sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XC2N INN nmos_gate_n sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* PUSH-PULL PAIR
* Both inverters share XM5 and XM6, so the diodes carry the difference of the two starving
* currents and common mode is rejected while both stay saturated.
XM1 side_p pmos_gate_p source_top source_top sky130_fd_pr__pfet_01v8 W=96 L=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XM2 side_p nmos_gate_p source_bottom VSS sky130_fd_pr__nfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM3 side_n pmos_gate_n source_top source_top sky130_fd_pr__pfet_01v8 W=96 L=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XM4 side_n nmos_gate_n source_bottom VSS sky130_fd_pr__nfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM5 source_top source_gate VDD VDD sky130_fd_pr__pfet_01v8 W=76.8 L=8 ad=22.272 as=22.272 pd=154.18 ps=154.18
XM6 source_bottom sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=38.4 L=4 ad=11.136 as=11.136 pd=77.38 ps=77.38
XM7 side_p side_p degen_p VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 side_n side_n degen_n VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Degeneration takes the diode and mirror noise down by about three.
XR7 degen_p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150
XR8 degen_n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150

* SINGLE-ENDED CONVERSION
XR9 degen_out VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150
XR10 degen_mirror VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150
XM9 OUT side_p degen_out VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 mirror side_n degen_mirror VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 VDD degen_d VSS sky130_fd_pr__res_high_po w=0.35 l=300
XR3 VDD degen_o VSS sky130_fd_pr__res_high_po w=0.35 l=300
XM11 mirror mirror degen_d VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 OUT mirror degen_o VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT LOAD
XM13 ref ref VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM14 ref PB VDD VDD sky130_fd_pr__pfet_01v8 W=5.6 L=2 ad=1.624 as=1.624 pd=11.78 ps=11.78
XR1 OUT ref VSS sky130_fd_pr__res_high_po w=0.35 l=182
XC3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* PMOS GATE BIAS
* Copies of the pair's PMOS at its density, sources one poly drop below VDD, set the PMOS
* gates so that source_top rests that drop below VDD.
XR4 VDD bias_top VSS sky130_fd_pr__res_high_po w=0.35 l=1800
XM15 pmos_bias_p pmos_gate_p bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM16 pmos_bias_p pmos_bias_p bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM17 pmos_bias_p sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 pmos_bias_p pmos_resistor_gate pmos_gate_p VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 pmos_bias_n pmos_gate_n bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM20 pmos_bias_n pmos_bias_n bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM21 pmos_bias_n sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22 pmos_bias_n pmos_resistor_gate pmos_gate_n VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM23 pmos_threshold pmos_threshold bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM24 pmos_threshold pmos_threshold bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM25 pmos_resistor_gate pmos_resistor_gate pmos_threshold VSS sky130_fd_pr__nfet_01v8 W=25 L=5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM26 pmos_threshold sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM39 pmos_resistor_gate source_gate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS GATE BIAS
* The poly drop lifts source_bottom enough that XM6 stays saturated at -0.32 V of common mode.
XR5 bias_bottom VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XM27 nmos_bias_p nmos_gate_p bias_bottom VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM28 nmos_bias_p nmos_bias_p bias_bottom VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM29 nmos_bias_p source_gate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM30 nmos_bias_p nmos_resistor_gate nmos_gate_p VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM31 nmos_bias_n nmos_gate_n bias_bottom VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM32 nmos_bias_n nmos_bias_n bias_bottom VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM33 nmos_bias_n source_gate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM34 nmos_bias_n nmos_resistor_gate nmos_gate_n VSS sky130_fd_pr__nfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM35 nmos_threshold nmos_threshold bias_bottom VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM36 nmos_threshold nmos_threshold bias_bottom VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Four times wider than the PMOS-side replica to fit under VDD at ss_cold.
XM37 nmos_resistor_gate nmos_resistor_gate nmos_threshold VSS sky130_fd_pr__nfet_01v8 W=100 L=5 ad=29 as=29 pd=200.58 ps=200.58
XM38 nmos_resistor_gate source_gate VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BETA MULTIPLIER
XM40 sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM41 source_gate sink_gate beta_source VSS sky130_fd_pr__nfet_01v8 W=64 L=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XR6 beta_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=290
XM42 sink_gate source_gate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM43 source_gate source_gate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
XM44 start PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM45 start sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM46 source_gate start sink_gate VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sdl_diffamp
