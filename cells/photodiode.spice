* ============================================================================
* photodiode.spice    deep n-well photodiode junction
* ============================================================================

.subckt photodiode pd vss

* ---------------------------------------------------------------- junction
* 3 x 3 um is the photo-marker minimum; the 12 um perimeter sets the dark
* current at 70 C, so the device is kept square and small.
xpd     vss pd sky130_fd_pr__model__parasitic__diode_ps2dn area=9 perim=12
.ends photodiode
