* Shared by the small-signal benches: the receiver in the dark at its settled point

.include $ROOT/ip/sdl_receiver.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 100meg
Cbias vdd ibias 2p

* DETECTOR
Iph_lit pd_lit 0 0
Iph_dark pd_dark 0 0
Cgrid_lit pd_lit 0 149f
Cgrid_dark pd_dark 0 149f

Xdut pd_lit pd_dark ibias chip vdd 0 sdl_receiver
Xload chip 0 0 vdd vdd chip_load sky130_fd_sc_hd__inv_1
Cwire chip 0 10f


* OPERATING POINT
* A 1 Tohm shunt on every node, a thousandth of the OTA outputs' own resistance, gives the
* solver a path at the loops' high-impedance nodes, where a plain start failed under mismatch.
.option rshunt=1e12 itl1=500
