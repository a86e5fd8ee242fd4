dac_check    test-current DAC leakage, gain and steps
* ============================================================================
* dac_check.sp    test-current DAC static checks
* ============================================================================

.include benches/bias_values.spice

* ---------------------------------------------------------------- supplies
vsup   vddp   0     {vdd}
vidd   vddp   vdac  0
Ibase  vddp   ibm   {ibase}
vibase ibm    ibase 0
vpd    pd     0     0.45

* ---------------------------------------------------------------- inputs
* Each bit source takes bit k of the code voltage. One dc sweep then walks
* the codes through the real input buffers.
vcode  code   0     0
vten   ten    0     0
bin0   in0    0     v = {vdd}*(floor(v(code)+0.5)       - 2*floor((v(code)+0.5)/2))
bin1   in1    0     v = {vdd}*(floor((v(code)+0.5)/2)   - 2*floor((v(code)+0.5)/4))
bin2   in2    0     v = {vdd}*(floor((v(code)+0.5)/4)   - 2*floor((v(code)+0.5)/8))
bin3   in3    0     v = {vdd}*(floor((v(code)+0.5)/8)   - 2*floor((v(code)+0.5)/16))
bin4   in4    0     v = {vdd}*(floor((v(code)+0.5)/16)  - 2*floor((v(code)+0.5)/32))
bin5   in5    0     v = {vdd}*(floor((v(code)+0.5)/32)  - 2*floor((v(code)+0.5)/64))
bin6   in6    0     v = {vdd}*(floor((v(code)+0.5)/64)  - 2*floor((v(code)+0.5)/128))
bin7   in7    0     v = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))

xb0    in0    0 0 vddp vddp b0      sky130_fd_sc_hd__buf_1
xb1    in1    0 0 vddp vddp b1      sky130_fd_sc_hd__buf_1
xb2    in2    0 0 vddp vddp b2      sky130_fd_sc_hd__buf_1
xb3    in3    0 0 vddp vddp b3      sky130_fd_sc_hd__buf_1
xb4    in4    0 0 vddp vddp b4      sky130_fd_sc_hd__buf_1
xb5    in5    0 0 vddp vddp b5      sky130_fd_sc_hd__buf_1
xb6    in6    0 0 vddp vddp b6      sky130_fd_sc_hd__buf_1
xb7    in7    0 0 vddp vddp b7      sky130_fd_sc_hd__buf_1
xten   ten    0 0 vddp vddp test_en sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- DAC
xdac   b0 b1 b2 b3 b4 b5 b6 b7 test_en ibase pd vdac 0 dac

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- test_en low
* All bits are set, to hang every unit on sum behind the open switch.
alter vcode dc = 255
dc vpd 0.35 0.55 0.1
let ipd = -i(vpd)
let iddp = i(vidd)
wrdata dac_off.txt ipd iddp

* ---------------------------------------------------------------- test_en high
* codes 0 to 64 at pd = 0.35, 0.45 and 0.55 V
let high = v(vddp)[0]
alter vten dc = high
dc vcode 0 64 1 vpd 0.35 0.55 0.1
let code = v(code)
let pdv = v(pd)
let ipd = -i(vpd)
let ibase = i(vibase)
let iddp = i(vidd)
wrdata dac_on.txt code pdv ipd ibase iddp
.endc

.end
