* sdl_comparator

.subckt sdl_comparator INP INN OUT NB PB VDD VSS

* TAIL
* Eight units of the hysteresis source's size, so the trip points follow their count alone.
* Narrow-width effects make each carry about 0.2 uA rather than the 0.125 uA of its W/L.
XMT1 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The pair's well is tied to tail, which lowers its gate-source voltage by about 0.15 V and
* keeps the tail saturated with REF up to 0.5 V at ss, 0 C, 1.62 V.
XM1 left INP tail tail sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 first INN tail tail sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
XM3 left left VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 first left VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HYSTERESIS
* A ninth tail unit is steered to the side that holds the decision, so the pair trips at a
* current ratio of 9 to 7, about 30 mV in weak inversion.
XMH hyst pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSL left decide hyst VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSR first OUT hyst VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND STAGE
XMP decide pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 uA pull-up
XMN decide first VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for a low trip point and a light load on first

* OUTPUT INVERTER
XM11 OUT decide VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 OUT decide VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOCAL BIAS
* The tail follows INP, which the gate-drain capacitance of the tail devices couples into their
* gate line, so the comparator makes its own PMOS bias and leaves PB unused. NB reaches that
* bias through a low-pass, because NB also sets the nodes to which the postamp's loop
* capacitors return.
XRNB NB nb_local VSS sky130_fd_pr__res_high_po_0p35 l=1077 ; 1 Mohm
XCNB nb_local VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 80 kHz
XBS pb_local nb_local VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PB branch copy, 1 uA
XBD pb_local pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; PB diode copy, at PB
XCPB VDD pb_local sky130_fd_pr__cap_mim_m3_1 w=56 l=56 ; 6.3 pF against tail edges

* WIRE LOADS
Ctail tail VSS 5f
Cleft left VSS 2f
Cfirst first VSS 2f
Chyst hyst VSS 1f
Cdecide decide VSS 3f

.ends sdl_comparator
