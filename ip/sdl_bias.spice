* sdl_bias

.subckt sdl_bias IBIAS NB PB VDD VSS

* NMOS reference, 1 uA
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 uA/sq, moderate inversion for matching
XRN IBIAS NB VSS sky130_fd_pr__res_high_po w=0.35 l=600 ; 560 kohm, with CN a 28 kHz pole on NB
XCN NB VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 ; 10 pF, filters the diode's and bench source's noise and supply steps

* PMOS reference, 1 uA
XMN1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN0
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.25 uA/sq
XCP VDD PB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds PB to VDD

.ends sdl_bias
