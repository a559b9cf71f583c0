* Shared by the chip benches: detector, supply, bias source and CHIP load
* The chip decks take reltol 1e-3. They start from a discharged supply and need no operating
* point, and against 1e-4 the chain at tt gave the same chips in two thirds of the CPU time.
* Decks that score chip errors alone take a largest step of 30 ns, those that measure pulse
* widths 20 ns. At 30 ns, with its noise in a B source, chips20n at tt gave the same chips,
* glitches and settle_us in half the CPU time, but pwd_pct of chips200n moved from 4.80% to 5.32%.

.include $ROOT/ip/sdl_receiver.spice

* DETECTOR
* Both grids carry the diffusion tail, the light through a 1 us low-pass scaled by one.
Rtail tx tail 1k
Ctail tail 0 1n
Glit pd_lit 0 tx 0 {ipp}
Glit_tail pd_lit 0 tail 0 {ipp}
Gdark_tail pd_dark 0 tail 0 {ipp}
Cgrid_lit pd_lit 0 149f
Cgrid_dark pd_dark 0 149f
Dgrid_lit 0 pd_lit grid
Dgrid_dark 0 pd_dark grid
.model grid d is=1e-15 cjo=0
.ic v(tail)=0.5

* BACKGROUND
* A direct background reaches the lit grid twice, once directly and once through its tail.
* A deck sets its level at power-up, a drift from power-up, and a change within 10 us at 200 us.
Iback_lit pd_lit 0 PWL(0 {2 * background} 200u {2 * (background + 200u * drift)}
+ 210u {2 * (background + change + 210u * drift)} 1m {2 * (background + change + 1m * drift)})
Iback_dark pd_dark 0 PWL(0 {background} 200u {background + 200u * drift}
+ 210u {background + change + 210u * drift} 1m {background + change + 1m * drift})

* SUPPLY AND BIAS
* The bench current ramps with the supply that feeds it. A deck sets vstep for a supply
* step of 1 us edges at 200 us, back at 300 us.
Vdd vdd 0 PWL(0 0 10u {vdd} 200u {vdd} 201u {vdd + vstep} 300u {vdd + vstep} 301u {vdd})
Ibias vdd ibias PWL(0 0 10u 1u)
Rbias vdd ibias 100meg
Cbias vdd ibias 2p

Xdut pd_lit pd_dark ibias chip vdd 0 sdl_receiver

* CHIP LOAD
Vload vload 0 PWL(0 0 10u {vdd} 200u {vdd} 201u {vdd + vstep} 300u {vdd + vstep} 301u {vdd})
Xload chip 0 0 vload vload chip_load sky130_fd_sc_hd__inv_1
Cwire chip 0 10f
