* sdl_comparator

.subckt sdl_comparator INP INN OUT NB PB VDD VSS

* TAIL
* Eight equal units, so that the hysteresis unit below sets the trip points by its ratio alone.
* W = 2 um carries about 0.2 uA at PB, not the 0.125 uA of its W/L, because of narrow-width effects.
XMT1 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 tail pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The pair sits in its own well tied to tail. Without the body effect its gate-source voltage is
* about 0.15 V lower, which keeps the tail saturated with REF up to 0.5 V at ss, 0 C, 1.62 V.
XM1 left INP tail tail sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 first INN tail tail sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
XM3 left left VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 first left VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HYSTERESIS
* One tail unit is steered to the side that holds the present decision, so the pair trips at
* a current ratio of 9 to 7. With the pair in weak inversion that is about 30 mV of hysteresis.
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
* The comparator makes its own PMOS bias from NB, behind a low-pass, and leaves PB unused.
* Its tail follows OUT, and through the tail devices' gate-drain capacitance OUT reached
* the shared bias lines. From PB it closed a loop around the whole chain, and a 25 kHz
* low-pass was not enough once the last stage's clamp held OUT in its linear range in the
* dark (10 deg less loop margin at ss_cold). Taken straight from NB it doubled the ripple
* of the loop controls at 20 nA, because each loop capacitor returns to a node that NB sets.
XRNB NB nb_local VSS sky130_fd_pr__res_high_po_0p35 l=1077 ; 1 Mohm
XCNB nb_local VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2 ; 2 pF, 80 kHz
XBS pb_local nb_local VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the bias block's PB branch, 1 uA
XBD pb_local pb_local VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of its PB diode, so pb_local sits at PB
XCPB VDD pb_local sky130_fd_pr__cap_mim_m3_1 w=56 l=56 ; 6.3 pF, holds pb_local against the tail's edges

* WIRE LOADS
Ctail tail VSS 5f
Cleft left VSS 2f
Cfirst first VSS 2f
Chyst hyst VSS 1f
Cdecide decide VSS 3f

.ends sdl_comparator
