* ============================================================================
* array_multiplier.spice    lets m reach every device of an array instance
* ============================================================================
* ngspice hands an instance's m down only into subcircuits that the deck
* also calls with an m of their own. Any other subcircuit silently drops m
* when it has parameters (every kit device) and stops the run when it has
* none. So every subcircuit below array_rest is called with m = 1 once,
* inside array_rest or here on ground, and a new device type in the pixel
* must be added here. The schematic pixel (signoff sim --schematic) is a
* hierarchy of blocks that no line calls with m, so ngspice stops on it;
* the array testbenches run on the extracted pixel.
xarm_nfet    0 0 0 0 sky130_fd_pr__nfet_01v8      w=2  l=2
+            ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xarm_pfet    0 0 0 0 sky130_fd_pr__pfet_01v8      w=2  l=2
+            ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xarm_lvt     0 0 0 0 sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.5
+            ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xarm_hvt     0 0 0 0 sky130_fd_pr__pfet_01v8_hvt  w=1  l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xarm_nthick  0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4
+            ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xarm_pthick  0 0 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1  l=4
+            ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xarm_mim     0 0     sky130_fd_pr__cap_mim_m3_1   w=5.4 l=5.4 m=1
xarm_diode   0 0     sky130_fd_pr__model__parasitic__diode_ps2dn area=9 perim=12 m=1
xarm_or2     0 0 0 0 0 0 0 sky130_fd_sc_hd__or2_1 m=1
xarm_buf     0 0 0 0 0 0   sky130_fd_sc_hd__buf_1 m=1

