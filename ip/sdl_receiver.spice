* sdl_receiver

.subckt sdl_receiver PD_LIT PD_DARK IBIAS CHIP VDD VSS

Xbias IBIAS nb pb VDD VSS sdl_bias
Xtia_lit PD_LIT lit nb pb hold_b VDD VSS sdl_tia
Xtia_dark PD_DARK dark nb pb hold_b VDD VSS sdl_tia
Xdiff lit dark diff nb pb hold_b VDD VSS sdl_diffamp
Xpost diff post outb nb pb VDD VSS sdl_postamp
Xcomp post outb CHIP nb pb VDD VSS sdl_comparator

* ESTIMATED WIRE LOADS
Cpd_lit PD_LIT VSS 10f ; pad to TIA, beside the detector's own 149 fF
Cpd_dark PD_DARK VSS 10f
Clit lit VSS 15f
Cdark dark VSS 15f
Cdiff diff VSS 20f
Cpost post VSS 15f
Coutb outb VSS 15f
Cnb nb VSS 60f ; runs to every block
Cpb pb VSS 60f

.ends sdl_receiver
