* ============================================================================
* change_amp.spice    capacitor-feedback change amplifier
* ============================================================================
* Thin devices: 0.29 um of diffusion beyond the gate (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)). vfg is the floating input node and vfb the
* gate of the amplifier; the pixel ties them, the loop-gain testbench
* opens them.

.subckt change_amp vsf vdiff vfg vfb rst_ca vb_diff vb_rst vdd vss

* ---------------------------------------------------------------- capacitors
* C1/C2 = 8 from nine equal 60 fF units. C2 of 60 fF keeps the drift of
* vdiff from leakage on vfg within 25 mV in 20 ms at 70 C. The floating
* node vfg is on every top plate (c0).
xc1a    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1b    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1c    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1d    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1e    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1f    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1g    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc1h    vfg   vsf   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
xc2     vfg   vdiff sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* ---------------------------------------------------------------- amplifier
* The comparators copy this device in W/L ratio, so its L is theirs.
xamp    vdiff vfb   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same W and L as its bias diode, so it carries I_diff. 13 um2 of gate,
* because its current error moves the reset level against the comparators;
* at 3.4 um2 it took the ON sigma to 0.34% (ramp, tt, 20 samples).
xload   vdiff vb_diff vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---------------------------------------------------------------- reset switch
* Minimum switch, in an isolated p-well tied to vb_rst, a replica of the
* reset level: vfg stays within millivolts of it, so the junction on vfg
* leaks almost nothing. A p-well on vdiff would forward-bias that junction
* by the whole OFF signal and, at 70 C, cancel a slow OFF ramp.
xrst    vfg   rst_ca vdiff vb_rst sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends change_amp
