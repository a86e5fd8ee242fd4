* ============================================================================
* supplies.spice    bench supplies, bias currents and their defaults
* ============================================================================
* The bias currents come from bias_values.spice, which every testbench
* reads.

.include benches/bias_values.spice

* supplies and bias currents start at this fraction of their value and
* reach it after supply_ramp (the startup testbench ramps them from zero)
.param supply_start = 1
.param supply_ramp  = 1u

* ---------------------------------------------------------------- supplies
* vdig feeds the bench's own standard cells, so vdd carries the pixel and
* the bias generator's lines of pFET gates only
vdd     vdd   0  pwl(0 {vdd*supply_start}   {supply_ramp} {vdd})
vddp    vddp  0  pwl(0 {vdd*supply_start}   {supply_ramp} {vdd})
vdig    vdig  0  pwl(0 {vdd*supply_start}   {supply_ramp} {vdd})

* ---------------------------------------------------------------- bias currents
ipr     vddp  ipr    pwl(0 {ipr*supply_start} {supply_ramp} {ipr})
isf     vddp  isf    pwl(0 {isf*supply_start} {supply_ramp} {isf})
idiff   vddp  idiff  pwl(0 {idiff*supply_start} {supply_ramp} {idiff})
ion     vddp  ion    pwl(0 {ion*supply_start} {supply_ramp} {ion})
ioff    vddp  ioff   pwl(0 {ioff*supply_start} {supply_ramp} {ioff})
irefr   vddp  irefr  pwl(0 {irefr*supply_start} {supply_ramp} {irefr})
imirr   vddp  imirr  pwl(0 {imirr*supply_start} {supply_ramp} {imirr})
ibase   vddp  ibase  pwl(0 {ibase*supply_start} {supply_ramp} {ibase})
ibuf    vddp  ibuf   pwl(0 {ibuf*supply_start} {supply_ramp} {ibuf})
