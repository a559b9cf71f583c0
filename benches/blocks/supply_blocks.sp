supply_blocks: supply current of each block in the dark at the operating point
.option num_threads=1
.include $ROOT/ip/sdl_receiver.spice

* The blocks are wired as in sdl_receiver, each from its own supply source.
Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Vtia_lit vdd vdd_lit 0
Vtia_dark vdd vdd_dark 0
Vdiff vdd vdd_diff 0
Vpost vdd vdd_post 0
Vcomp vdd vdd_comp 0
Vsource vdd vdd_source 0
Ibias vdd_source ibias 1u
Rbias vdd_source ibias 100meg

Cgrid_lit pd_lit 0 149f
Cgrid_dark pd_dark 0 149f
Xbias ibias nb pb vdd_bias 0 sdl_bias
Xtia_lit pd_lit lit nb pb hold_b vdd_lit 0 sdl_tia
Xtia_dark pd_dark dark nb pb hold_b vdd_dark 0 sdl_tia
Xdiff lit dark diff nb pb hold_b vdd_diff 0 sdl_diffamp
Xpost diff post outb nb pb vdd_post 0 sdl_postamp
Xcomp post outb chip nb pb vdd_comp 0 sdl_comparator
Xload chip 0 0 vdd vdd chip_load sky130_fd_sc_hd__inv_1

.control
op
let bias_ua = i(vbias) * 1e6 + i(vsource) * 1e6
let tia_ua = (i(vtia_lit) + i(vtia_dark)) * 1e6
let diffamp_ua = i(vdiff) * 1e6
let postamp_ua = i(vpost) * 1e6
let comparator_ua = i(vcomp) * 1e6
let blocks_ua = bias_ua + tia_ua + diffamp_ua + postamp_ua + comparator_ua
echo "bias_ua = $&bias_ua"
echo "tia_ua = $&tia_ua"
echo "diffamp_ua = $&diffamp_ua"
echo "postamp_ua = $&postamp_ua"
echo "comparator_ua = $&comparator_ua"
echo "blocks_ua = $&blocks_ua"
.endc
.end
