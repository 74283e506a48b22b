* ==============================================================================
* natif_int1_open.spice          First integrator with its OTA loops opened
* ==============================================================================
* The drawn natif_int1 with the summing nodes cut before the OTA's inputs and
* cmfb cut at the OTA, for the benches that open each loop.

.subckt natif_int1_open inp inn lpp lpn outp outn vicm vocm por vbp vbpc vbnc vbn vbref
+ p1 p1b p2 p2b p1e p2e vdd vss sump sumn cmfb ota_inn ota_inp ota_cmfb
xarray inp inn lpp lpn outp outn sump sumn vicm por p1 p1b p2 p2b p1e p2e vdd vss natif_array1
xota   ota_inp ota_inn outp outn ota_cmfb vbp vbpc vbnc vbn vdd vss natif_ota
xcmfb  outp outn cmfb vocm vbref por p1 p1b p2 p2b vdd vss natif_cmfb
.ends natif_int1_open
