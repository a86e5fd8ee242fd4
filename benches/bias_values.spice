* ============================================================================
* bias_values.spice    bench bias currents, held for every testbench
* ============================================================================
* I_on and I_off were set once at tt for 5% thresholds at 100 pA and are
* held at every corner.

.param iph   = 100p
.param isf   = 300p
.param ipr   = 20n
.param idiff = 5n
.param ion   = 3.65n
.param ioff  = 4.6n
.param irefr = 68p
.param imirr = 1n
.param ibase = 10n
.param ibuf  = 1u
