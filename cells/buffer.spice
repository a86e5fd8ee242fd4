* ============================================================================
* buffer.spice    5T OTA low-pass follower
* ============================================================================
* Thick devices: 0.5 um of diffusion beyond the gate (ad = as = 0.5 w,
* pd = ps = 2 (w + 0.5)). vfb is the inverting input, tied to vsf in the
* pixel and opened only by the loop-gain testbench.

.subckt buffer vamp vsf vfb vb_sf vdd vss

* ---------------------------------------------------------------- input pair
* Long thick-oxide devices for low leakage and matching at 1 to 150 pA
* each. Their slope factor near 2 sets the cut-off with the load below.
xin     mir   vamp  tail  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xfb     vsf   vfb   tail  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------- load mirror
xld     mir   mir   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xlo     vsf   mir   vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------- tail
* same W and L as its bias diode, so it carries I_sf
xtail   tail  vb_sf vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------- load
* 1 pF in all at vsf with the change amplifier's C1 (480 fF), which keeps
* the cut-off above 300 Hz at 300 pA for a slope factor near 2
xcl     vsf   vss   sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends buffer
