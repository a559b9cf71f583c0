* sdl_diffamp

.subckt sdl_diffamp INP INN OUT NB PB HOLD_B VDD VSS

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
* gates so that source_top rests that drop below VDD. Each diode is current-limited by its
* own source device (DIODE LIMIT). When a PMOS gate rises more than about 25 mV, its copy
* starves and the bias output falls, so the NMOS active resistor turns on and pulls the gate
* back with a quarter of the sink current. A plain diode moved that output by only
* n kT/q ln 2, and the clipped lit TIA pumped the gate up through a resistor that conducted
* nanoamperes in that direction.
XR4 VDD bias_top VSS sky130_fd_pr__res_high_po w=0.35 l=1500
XM15 pmos_bias_p pmos_gate_p bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM16 pmos_bias_p pmos_bias_p diode_p diode_p sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM17 pmos_bias_p sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 pmos_bias_p pmos_resistor_gate pmos_gate_p VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the limited diode raises the inverter gain to about 2.4
XM19 pmos_bias_n pmos_gate_n bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM20 pmos_bias_n pmos_bias_n diode_n diode_n sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM21 pmos_bias_n sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22 pmos_bias_n pmos_resistor_gate pmos_gate_n VSS sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM23 pmos_threshold pmos_threshold bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM24 pmos_threshold pmos_threshold diode_threshold diode_threshold sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM25 pmos_resistor_gate pmos_resistor_gate pmos_threshold VSS sky130_fd_pr__nfet_01v8 W=40 L=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; keeps the coupling corner under 8 kHz at ff_cold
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

* DIODE LIMIT
* Each limit is 0.75 of the copy's sink current, so a copy diode carries its half at rest
* in the triode region of its limit device. The replica diode XM24 gets the same limit to
* keep pmos_threshold on the bias outputs.
XM47 diode_p limit_gate bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM48 diode_n limit_gate bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM49 diode_threshold limit_gate bias_top bias_top sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM50 limit_gate limit_gate bias_top bias_top sky130_fd_pr__pfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM51 limit_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/8 of XM40, 0.75 of XM17

* POWER-UP SETTLING
* XC4 holds settle near VDD after a fast supply ramp, and XM52 discharges it in 35 to 75 us.
* Until HOLD_B trips, the switches tie every coupling node to its bias inverter output, so
* the gates reach their bias before the active resistors take over. The coupling nodes
* otherwise start 0.3 to 0.6 V off and need several coupling time constants (up to 80 us).
* A supply ramp much slower than 40 us leaves settle low, and the coupling nodes then
* follow the ramp.
XC4 VDD settle sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XM52 settle sink_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 40 nA at tt, none once settle is at VSS
XM53 HOLD_B settle VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, trips near 0.5 V
XM54 HOLD_B settle VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM55 pmos_gate_p window pmos_bias_p VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM56 pmos_gate_n window pmos_bias_n VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM57 nmos_gate_p HOLD_B nmos_bias_p VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM58 nmos_gate_n HOLD_B nmos_bias_n VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The NMOS-side switches are transmission gates because at ss_cold a lone PMOS switch
* is barely on at 0.96 V.
XM60 window HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM61 window HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM62 nmos_gate_p window nmos_bias_p VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM63 nmos_gate_n window nmos_bias_n VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
