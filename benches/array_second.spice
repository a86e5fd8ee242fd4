* ============================================================================
* array_second.spice    second group of array pixels, lit apart
* ============================================================================
* Included after array_setup.spice by a deck that sets rest_second and
* drives light_second (one volt for each nanoampere).

xrest_second light_second arst_in vb_pr vb_cas vb_sf vb_diff vb_rst vb_on
+            vb_off vb_refr vb_mirr vdd_array vdig 0 array_rest m={rest_second}
