* sdl_comparator

.subckt sdl_comparator INP INN OUT NB PB VDD VSS

* INPUT PAIR
XMT tail PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 uA tail from PB
XM1 left INP tail VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide and short, so its low Vsg leaves the tail room with REF near an NMOS threshold at 1.62 V
XM2 right INN tail VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to XM1

* HYSTERESIS LOADS
XM3 left left VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load
XM4 right right VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load
XM5 right left VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; 1.5 times the diode, about 30 mV of hysteresis
XM6 left right VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; matched to XM5

* SINGLE-ENDED CONVERSION
XM7 mirror left VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies the left branch
XM9 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS mirror input
XM10 decide mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XM9
XM8 decide right VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies the right branch

* OUTPUT INVERTER
XM11 OUT decide VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a kit inverter and 10 fF
XM12 OUT decide VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sized with XM11 for equal edges

* WIRE LOADS
Cleft left VSS 2f
Cright right VSS 2f
Cdecide decide VSS 3f

.ends sdl_comparator
