* ============================================================================
* amp.spice    change amplifier and comparators, drawn as one cell
* ============================================================================
* The comparator devices are units of the change amplifier's device and are
* placed around it, so the two blocks are drawn together. vfg is the
* floating node and vfb the amplifier gate, joined one level up and opened
* only by the loop-gain testbench.

.subckt amp vsf vdiff vfg vfb on off rst_ca vb_diff vb_rst vb_on vb_off vdd vss
xchange_amp  vsf vdiff vfg vfb rst_ca vb_diff vb_rst vdd vss change_amp
xcomparators vdiff on off vb_on vb_off vdd vss             comparators
.ends amp
